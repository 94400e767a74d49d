Jiroa bench channel: the package channel model alone (model of the package)
* Bench `channel` of signoff/jiroa.toml; its post script is benches/channel_post.py.
* The model is bench-only (channel/pkg_channel.spice, written by channel/gen_channel.py); it is
* passive and the same at every corner, so the rows channel_loss, channel_impedance and
* channel_pulse_fft stand at the typical corner alone.
*
* Figures printed here (model of the package):
*   loss_1ghz_db   insertion loss of pkg_line_nopad (the line alone, no pads) between 50 ohm ports at
*                  1 GHz, a positive number of dB: -20 log10 |2 V(out) / V(source)|
*   z0_ohm         |sqrt(Zopen * Zshort)| of the line alone at 1 GHz, far end open and shorted
*   next_1ghz_db, fext_1ghz_db, through_1ghz_db   crosstalk from one neighbour and the victim's
*                  through on pkg_channel (pads included, every port at 50 ohm), for the datasheet
* Files written into the run folder, for benches/channel_post.py and benches/channel_plot.py:
*   channel_s21.txt    frequency, S21 of the VICTIM OF pkg_channel WITH ITS PADS (TV -> RV, every
*                      other port at 50 ohm), 0 Hz to 40 GHz in 10 MHz steps
*   channel_pulse.txt  time, v(sv) the source's open-circuit voltage, v(rv) the far-end pad: the
*                      same victim driven by one 500 ps UI with 30 ps edges through 50 ohm
*   channel_xt.txt     frequency, S21 of the line alone, NEXT and FEXT from aggressor A1 (0..40 GHz)
* The pulse check compares the ladder's transient with the inverse FFT of its own S21 (both of the
* victim with pads), so it covers the coupled ladder, its K elements and the pads as the lane uses them.

.include $ROOT/channel/pkg_channel.spice

* ---- 1: the line alone between 50 ohm ports (loss)
VL sl 0 dc 0 ac 1
RL1 sl li 50
XL li lo pkg_line_nopad
RL2 lo 0 50

* ---- 2: the line alone with its far end open, and shorted (impedance), driven by 1 V
VO zo_in 0 dc 0 ac 1
XO zo_in zo_out pkg_line_nopad
VS zs_in 0 dc 0 ac 1
XS zs_in 0 pkg_line_nopad

* ---- 3: pkg_channel, victim driven through 50 ohm by one 500 ps UI with 30 ps edges (50 % to 50 %:
*      115 ps to 615 ps), every other port at 50 ohm
VV sv 0 dc 0 ac 1 pwl(0 0 100p 0 130p 1 600p 1 630p 0)
RVS sv tv 50
RA1S ta1 0 50
RA2S ta2 0 50
RCKS tck 0 50
RA1L ra1 0 50
RVL rv 0 50
RA2L ra2 0 50
RCKL rck 0 50
XC ta1 tv ta2 tck ra1 rv ra2 rck pkg_channel

* ---- 4: pkg_channel, aggressor A1 driven through 50 ohm (crosstalk), every other port at 50 ohm
VX sx 0 dc 0 ac 1
RXS sx xa1 50
RXV xtv 0 50
RXA2 xta2 0 50
RXCK xtck 0 50
RXA1L xra1 0 50
RXVL xrv 0 50
RXA2L xra2 0 50
RXCKL xrck 0 50
XX xa1 xtv xta2 xtck xra1 xrv xra2 xrck pkg_channel

.control
set num_threads=1
option noinit
* figures at 1 GHz: computed fresh from this analysis's vectors (no .meas, nothing stale)
ac lin 1 1e9 1e9
let loss_1ghz_db = -db(2 * v(lo) / v(sl))
let zopen = -v(zo_in) / i(vo)
let zshort = -v(zs_in) / i(vs)
let z0_ohm = mag(sqrt(zopen * zshort))
let through_1ghz_db = db(2 * v(rv) / v(sv))
let next_1ghz_db = db(2 * v(xtv) / v(sx)) - through_1ghz_db
let fext_1ghz_db = db(2 * v(xrv) / v(sx)) - through_1ghz_db
print loss_1ghz_db
print z0_ohm
print through_1ghz_db
print next_1ghz_db
print fext_1ghz_db
* S-parameters on a uniform grid from 0 Hz, for the inverse FFT and the plot
ac lin 4001 0 40e9
let s21_pads = 2 * v(rv) / v(sv)
let s21_line = 2 * v(lo) / v(sl)
let next_a1 = 2 * v(xtv) / v(sx)
let fext_a1 = 2 * v(xrv) / v(sx)
set wr_singlescale
set wr_vecnames
wrdata channel_s21.txt s21_pads
wrdata channel_xt.txt s21_line next_a1 fext_a1
* the pulse: the same 2 ps step limit as the lane's transient
tran 2p 20n
wrdata channel_pulse.txt v(sv) v(rv)
.endc
.end
