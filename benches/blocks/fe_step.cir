* fe_step: step response of the receiver front end grs_rx_fe at the pad (a deck fragment), for the
* model's fe_gain, fe_pole_hz and fe_delay_s (benches/characterise.py fits a delayed single pole to it
* by least squares). The bench script puts the corner's models (.param vdd, .temp), the leaf cells,
* netlists/*.spice and channel/*.spice in front of it and .end after it.
*
* Source: a line-like source, an EMF behind 50 ohm (the line's impedance) into the pad with the
* channel's 200 fF of pad and ESD; the EMF steps up at 0.3 ns and down at 1.3 ns with 20 ps linear
* edges (0-100 %), sharp enough to show the front end's own pole and delay; the fit takes the pad
* voltage itself as its input, so the edge's shape and the pad's RC do not enter the result.
* Two copies side by side, each with its own sources (no copy loads another):
*   copy S (the fit): EMF -20 mV -> +20 mV -> -20 mV, about +-10 mV at the pad: small signal;
*   copy L (a check of linearity): EMF -200 mV -> +200 mV -> -200 mV, about +-100 mV at the pad, the
*     line's own swing.
* Each front end: GRET to ground through the package return (5 mohm, 30 pH), supply {vdd}, OUTP/OUTN
* loaded by the even and odd sa_slicer as in netlists/grs_rx.spice (trim code 0), clocks held (even
* CLK high, odd low, behind 100 ohm), as in return_loss.cir: the fit is of the front end with its real
* load, without the slicers' clock kickback.
* Output fe_step.txt: time, then v(line), v(gret), v(outp), v(outn) of copy S, then the same of copy L;
* fe_ac.txt: an AC analysis of copy S about its operating point at t = 0 (the EMF's AC 1), frequency,
* then LINE - GRET and OUTP - OUTN, each complex: the check of the single pole in frequency.

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: supply, the two EMFs behind 50 ohm, the held slicer clocks
VDD vdd_f 0 {vdd}
VES es 0 DC -20m AC 1 PWL(0 -20m 0.29n -20m 0.31n 20m 1.29n 20m 1.31n -20m)
RES es line_s 50
VEL el 0 PWL(0 -200m 0.29n -200m 0.31n 200m 1.29n 200m 1.31n -200m)
REL el line_l 50
VCKE cke_s 0 {vdd}
RCKE cke_s cke 100
VCKO cko_s 0 0
RCKO cko_s cko 100

* ---- DUT: the two front ends with the channel's pad and the package return
CPADS line_s 0 200f
LRETS gret_s grets_m 30p
RRETS grets_m 0 5m
XFES line_s gret_s outp_s outn_s vdd_f 0 fe_wired
CPADL line_l 0 200f
LRETL gret_l gretl_m 30p
RRETL gretl_m 0 5m
XFEL line_l gret_l outp_l outn_l vdd_f 0 fe_wired

* ---- loads: the even and odd slicer on each front end
XSES outp_s outn_s cke 0 0 0 0 0 0 0 qes qebs vdd_f 0 sa_slicer
XSOS outp_s outn_s cko 0 0 0 0 0 0 0 qos qobs vdd_f 0 sa_slicer
XSEL outp_l outn_l cke 0 0 0 0 0 0 0 qel qebl vdd_f 0 sa_slicer
XSOL outp_l outn_l cko 0 0 0 0 0 0 0 qol qobl vdd_f 0 sa_slicer

* ---- analysis and measures
.options klu
.tran 1p 2.3n
.control
set num_threads=1
option noinit
unset wr_vecnames
run
wrdata fe_step.txt v(line_s) v(gret_s) v(outp_s) v(outn_s) v(line_l) v(gret_l) v(outp_l) v(outn_l)
* the same front end in small signal about its operating point at t = 0, for the check of the fit
* in frequency: (OUTP - OUTN) / (LINE - GRET) of copy S, 10 MHz to 20 GHz
ac dec 20 1e7 2e10
let hin = v(line_s) - v(gret_s)
let hout = v(outp_s) - v(outn_s)
wrdata fe_ac.txt hin hout
rusage totcputime
.endc
