* return_loss: pad impedance of the receiver front end grs_rx_fe (a deck fragment).
* The bench script puts the corner's model header (.param vdd, .temp), the leaf subcircuits and
* netlists/*.spice in front of this text and .end after it.
*
* DUT: grs_rx_fe with GRET tied to ground through the package return (5 mOhm, 30 pH), supply {vdd},
* the channel's 200 fF of pad and ESD at LINE, and its real load: the even and odd sa_slicer on
* OUTP/OUTN as in netlists/grs_rx.spice (trim codes 0). A small-signal analysis has no clock edges,
* so the clocks sit still: the even slicer's CLK high (evaluating), the odd one's low (reset), each
* through 100 ohm from a DC level, so both input states load the outputs.
* A 1 A AC current goes into the pad, so the pad voltage is the pad impedance Z = V(LINE) / 1 A.
* .ac from 1 MHz to 1 GHz, 40 points per decade.
* Output rx_zin.txt (wrdata of one complex vector): columns frequency (Hz), Re Z (ohm), Im Z (ohm).

VDD vdd_rl 0 {vdd}
VSSR vss_rl 0 0
IPAD 0 line_rl dc 0 ac 1
CPAD line_rl vss_rl 200f
LRET gret_rl gret_m 30p
RRET gret_m vss_rl 5m
XFE line_rl gret_rl outp_rl outn_rl vdd_rl vss_rl fe_wired

VCKE cke_s 0 {vdd}
RCKE cke_s cke_rl 100
VCKO cko_s 0 0
RCKO cko_s cko_rl 100
XSE outp_rl outn_rl cke_rl vss_rl vss_rl vss_rl vss_rl vss_rl vss_rl vss_rl qe_rl qeb_rl vdd_rl vss_rl sa_slicer
XSO outp_rl outn_rl cko_rl vss_rl vss_rl vss_rl vss_rl vss_rl vss_rl vss_rl qo_rl qob_rl vdd_rl vss_rl sa_slicer

.control
set num_threads=1
unset wr_vecnames
op
ac dec 40 1e6 1e9
let zin = v(line_rl)
wrdata rx_zin.txt zin
.endc
