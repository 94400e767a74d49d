* dly_cell: delay of both sampling phases at each of the 32 codes, and their skew (a deck fragment).
* The bench script (benches/jiroa_bench.py, bench blocks) puts the corner's model header (.param vdd,
* .temp), the leaf subcircuits, netlists/*.spice and channel/*.spice in front of this text and .end after
* it. Cells used: dly_cell, clk_buf, sa_slicer, inv, inv_x4, ckb_dummy (netlists/grs_rx.spice). The side
* check of ckb_dummy against des2to8's own CK pin is benches/blocks/des_pin.cir (the bench runs it next).
*
* Codes: one cell in one transient, its S4..S0 a binary counter of PULSE sources at {vdd} (50 ps
* edges, each pin through 1 kohm, a logic driver): code 0 from the start to t1 = 4.6 ns, then code k
* in slot k, from t1 + (k-1) tslot to t1 + k tslot, tslot = 4.5 ns. Why one cell stepped in time and not
* copies side by side: each kit transistor carries its own model in ngspice (about 0.8 MB), and what
* costs is the transistors times the simulated time (docs/notes/clk-dly-deck-cost.md); four copies of
* 8 codes each plus a duty copy and des2to8 took 11 CPU minutes and 2.2 GB a corner. A slot holds the
* cell's settling after a code change (the measured edge's preceding input falling edge at least xmin =
* 1.2 ns after it: at ss, sequential codes, 0.8 ns left up to 9 ps, 1.25 ns up to 3 ps, 1.75 ns under
* 1.2 ps, docs/notes/clk-dly-deck-cost.md), one measured cycle of each phase and the cell's delay, so
* that the measured edge has left the cell 50 ps before the next change. 4.5 ns (not 4) keeps xmin at
* ss, code 31 (the longest delay, 1.53 ns), whatever the phase of the inputs against the slots: with 4
* ns one phase's last edge came 0.83 ns after the change (a development run at ss).
*
* The cell, as netlists/grs_rx.spice and grs_rx_clk.spice use it:
* - IN and INB: the forwarded clock's two phases, 1 GHz, 0 to {vdd}, 40 ps edges, INB rising 500 ps
*   after IN (ideal sources), each behind 50 ohm into one clk_buf stage (a trunk driver of
*   grs_rx_clk), loaded by CTR = 39 fF: a quarter of the 130 fF trunk wire plus the three other
*   delay-cell inputs that each trunk driver serves (2.1 fF each), so IN has the trunk's edge rate.
* - OUT (CKD) loaded by the even sa_slicer's CLK and des2to8's CK pin; OUTB (CKDB) by the odd
*   sa_slicer's CLK and ckb_dummy, the load that grs_rx hangs on CKDB to match des2to8's pin. Here
*   des2to8's pin is stood in for by ckb_dummy too (des2to8 is some 580 transistors, more than the cell
*   and its loads); benches/blocks/des_pin.cir drives des2to8 itself and a ckb_dummy from two clk_buf
*   (whose output stage is the delay cell's) and prints the difference (des_pin_err_ps). The slicers see
*   INP 1.2 V, INN 1.1 V, each through 1 kohm, trim code 0.
*
* Figures (echoed, all in ps):
* - delay_code<k>_ps: from IN's rising VDD/2 crossing to OUT's rising VDD/2 crossing (the even
*   sampling edge), one cycle: the last of the slot whose OUT edge, up to dlt = 120 ps later than the
*   code before's, leaves 50 ps before the next change;
* - delayb_code<k>_ps: the same for INB to OUTB (the odd sampling edge);
* - delay_fall_code<k>_ps: IN falling to OUT falling (sets CKD's duty cycle, not a sampling instant);
* - skew_code<k>_ps: the odd sampling edge's deviation from half a period after the even one:
*   t(OUTB rising) - t(OUT rising) -+ 500 ps (the measured INB edge 500 ps after or before the IN edge),
*   positive = the odd sample late;
* - settle_low_pct, settle_high_pct (code 31, the slowest edges, the last period of its slot): the worst
*   distance from the low and from the high rail, in % of VDD, that any node of either chain (N1..N9,
*   OUT) keeps over one period;
* - settle_min_ps: the least time, over codes 1..31, from a code change to the falling (rising) input
*   edge before a measured rising (falling) edge.
* Pairing: an OUT edge is searched from IN's edge plus a lower bound, 200 ps for code 0 and the previous
*   code's delay less 150 ps after, so a delay beyond one period is still paired with its own input edge.
* Every measurement has its own vector, cleared before it is made: a failed `meas` is an ngspice error,
* the bench script stops on it, and no figure is ever read from a failed or an earlier measurement.
* An Error line is also printed when a delay is outside 0..2500 ps, when a measured edge comes after
* the next code change or with less settling than xmin, or when a node stays 15 % of VDD or more from a
* rail (an edge that does not complete).
* No duty run: a second run at code 31 with a 513 ps input high time (duty_skew_code31_ps, what the cell
* adds to a duty error of its inputs) was printed here and read by no figure; the model takes the
* cell on the trunks' own duty cycle from benches/blocks/dly_trunk.cir (docs/notes/ci-time-characterise.md;
* its last figures, with the runs that made them, are in cells/dly_cell.md).
* Cost: about 400 kit transistors (the cell's 180 and its loads and drivers) for 144.4 ns: 69 / 75 / 73 s
* of analysis at tt / ss / ff (cells/dly_cell.md). With the previous cell (220 devices) and the duty run the
* deck took 101 s of analysis at tt, 93 of them the codes (docs/notes/ci-time-characterise.md, where the
* CPU of each run is). The deck of four copies took 706 / 699 CPU s (tt / ss) and 2.2 GB.

* ---- parameters
* t1: code 1's slot starts; tslot: one code's slot; tedge: the S pins' edges
.param ctr=39f
.param t1=4.6n tslot=4.5n tedge=50p

* ---- supplies
VDL vdd_dl 0 {vdd}
VIP vip_dl 0 1.2
VIN vin_dl 0 1.1

* ---- sources: the two clock phases, each behind 50 ohm into a trunk driver (clk_buf) with its load
VCK cks 0 PULSE(0 {vdd} 0.2n 40p 40p 460p 1n)
RCK cks ckr 50
XBUF ckr in vdd_dl 0 clk_buf
CTR in 0 {ctr}
VCKB cksb 0 PULSE({vdd} 0 0.2n 40p 40p 460p 1n)
RCKB cksb ckrb 50
XBUFB ckrb inb vdd_dl 0 clk_buf
CTRB inb 0 {ctr}
* codes: S_b high in the slots of the codes with bit b set (from code 2^b's slot for 2^b slots, every
* 2^(b+1) slots; code 0 until t1)
VS0 s0_s 0 PULSE(0 {vdd} {t1-tedge/2} {tedge} {tedge} {tslot-tedge} {2*tslot})
VS1 s1_s 0 PULSE(0 {vdd} {t1+tslot-tedge/2} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
VS2 s2_s 0 PULSE(0 {vdd} {t1+3*tslot-tedge/2} {tedge} {tedge} {4*tslot-tedge} {8*tslot})
VS3 s3_s 0 PULSE(0 {vdd} {t1+7*tslot-tedge/2} {tedge} {tedge} {8*tslot-tedge} {16*tslot})
VS4 s4_s 0 PULSE(0 {vdd} {t1+15*tslot-tedge/2} {tedge} {tedge} {17*tslot} {34*tslot})
RS0 s0_s s0 1k
RS1 s1_s s1 1k
RS2 s2_s s2 1k
RS3 s3_s s3 1k
RS4 s4_s s4 1k

* ---- DUT
XDUT in inb s4 s3 s2 s1 s0 out outb vdd_dl 0 dly_cell

* ---- loads: the two slicers' CLK, des2to8's CK pin (ckb_dummy) on OUT, ckb_dummy on OUTB
RIP vip_dl inp 1k
RIN vin_dl inn 1k
XSE inp inn out 0 0 0 0 0 0 0 qe qeb vdd_dl 0 sa_slicer
XSO inp inn outb 0 0 0 0 0 0 0 qo qob vdd_dl 0 sa_slicer
XDS out vdd_dl 0 ckb_dummy
XDB outb vdd_dl 0 ckb_dummy

* ---- analysis
* Only the nodes that the measurements read are kept.
.save v(vdd_dl) v(in) v(inb) v(out) v(outb)
+ v(xdut.nt1) v(xdut.nt2) v(xdut.nt3) v(xdut.nt4) v(xdut.nt5) v(xdut.nt6) v(xdut.nt7) v(xdut.nt8)
+ v(xdut.nt9) v(xdut.nc1) v(xdut.nc2) v(xdut.nc3) v(xdut.nc4) v(xdut.nc5) v(xdut.nc6) v(xdut.nc7)
+ v(xdut.nc8) v(xdut.nc9)
* KLU; an 8 ps largest step, as the lane deck: the 32 codes' delays lie within 0.8 ps of a 3 ps step's
* (a 5 ps step's within 0.22 ps), the range within 0.2 ps and the largest step within 0.06 ps (tt, this
* deck run by hand without signoff's start-up file, $RUNS/steptest dly_cell_3, _5, _8; a 1 ps step moved
* a smaller deck's delays by under 0.07 ps: docs/notes/clk-dly-bench-memory.md). A 16 ps step moved the
* range by 1.0 ps and the largest step by 0.5 ps at tt (docs/notes/ci-time-characterise.md).
* Left as they are, the lane's other means (docs/notes/ci-time-blocks-decks.md): bypass = 1 took 30 %
* of the CPU off but moved the range by -0.58 ps and the largest step by +0.10 ps at tt (and with RELTOL
* 5e-4 the range still by -0.23 ps); RELTOL 3e-3 with it moved the range by -2.2 ps; the clock sources
* as B-sources without breakpoints (6 % fewer Newton iterations) moved the largest step at ss by +0.5 ps,
* 0.6 ps from a 3 ps step's (the deck as it is: 0.1 ps). Each point sits at the 8 ps step already.
.options klu
.tran 8p 144.4n
.control
set num_threads=1
run
rusage all
let vh = v(vdd_dl)[0] / 2
let t1 = 4.6e-9
let tslot = 4.5e-9
let tmg = 50e-12
let dlt = 120e-12
let xmin = 1.2e-9
let smin = 1
* code 0: the latest edges before t1 (IN rising after 3 ns); codes 1..31: in slot k the latest input
* edge whose output, up to dlt later than the code before's, leaves the cell 50 ps before the change
let dr = 0
let drb = 0
let dfl = 0
let k = 0
while k < 32
  set kc = "$&k"
  if k < 0.5
    let ts = 0
    let dl = t1 - tmg
    let lbr = 200e-12
    let lbf = 200e-12
    let pr = 700e-12
    let pf = 700e-12
  else
    let ts = t1 + (k - 1) * tslot
    let dl = ts + tslot - tmg
    let lbr = (dr - 150) * 1e-12
    let lbf = (dfl - 150) * 1e-12
    let pr = dr * 1e-12
    let prb = drb * 1e-12
    let pf = dfl * 1e-12
  end
  if k < 0.5
    let prb = pr
  end
  unlet ti tb tf to tob tof
  let b = dl - pr - dlt - 1e-9
  meas tran ti when v(in)=$&vh rise=1 td=$&b
  let b = dl - prb - dlt - 1e-9
  meas tran tb when v(inb)=$&vh rise=1 td=$&b
  let b = dl - pf - dlt - 1e-9
  meas tran tf when v(in)=$&vh fall=1 td=$&b
  let wo = ti + lbr
  meas tran to when v(out)=$&vh rise=1 td=$&wo
  let wo = tb + lbr
  meas tran tob when v(outb)=$&vh rise=1 td=$&wo
  let wo = tf + lbf
  meas tran tof when v(out)=$&vh fall=1 td=$&wo
  let dr = (to - ti) * 1e12
  let drb = (tob - tb) * 1e12
  let dfl = (tof - tf) * 1e12
  if tb > ti
    let sk = (tob - to) * 1e12 - 500
  else
    let sk = (tob - to) * 1e12 + 500
  end
  if k > 0.5
    let xs = min(min(ti, tb), tf) - 500e-12 - ts
    let smin = min(smin, xs)
    if xs < xmin
      echo "Error: code $kc: a measured edge comes only $&xs s after the code change (settling needs $&xmin)"
    end
  end
  if to > dl or tob > dl or tof > dl
    echo "Error: code $kc: a measured edge comes after the next code change (the slot is too short)"
  end
  if dr <= 0 or dr >= 2500 or drb <= 0 or drb >= 2500 or dfl <= 0 or dfl >= 2500
    echo "Error: code $kc: a delay outside 0..2500 ps"
  end
  echo "delay_code{$kc}_ps = $&dr"
  echo "delayb_code{$kc}_ps = $&drb"
  echo "delay_fall_code{$kc}_ps = $&dfl"
  echo "skew_code{$kc}_ps = $&sk"
  let k = k + 1
end
let smin = smin * 1e12
echo "settle_min_ps = $&smin"
* settling at code 31: each node's swing over the last period of its slot
let tq = t1 + 31 * tslot - 1.5e-9
let tr = tq + 1e-9
let lo = 0
let hi = 0
foreach nd xdut.nt1 xdut.nt2 xdut.nt3 xdut.nt4 xdut.nt5 xdut.nt6 xdut.nt7 xdut.nt8 xdut.nt9 xdut.nc1 xdut.nc2 xdut.nc3 xdut.nc4 xdut.nc5 xdut.nc6 xdut.nc7 xdut.nc8 xdut.nc9 out outb
  unlet vmin vmax
  meas tran vmin min v($nd) from=$&tq to=$&tr
  meas tran vmax max v($nd) from=$&tq to=$&tr
  let lo = max(lo, vmin / v(vdd_dl)[0] * 100)
  let hi = max(hi, (v(vdd_dl)[0] - vmax) / v(vdd_dl)[0] * 100)
end
echo "settle_low_pct = $&lo"
echo "settle_high_pct = $&hi"
if lo >= 15 or hi >= 15
  echo "Error: at code 31 a node of the delay cell stays 15 % of VDD or more from a rail"
end
rusage all
.endc
