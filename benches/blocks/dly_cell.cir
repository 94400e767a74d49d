* dly_cell: delay of both sampling phases at each of the 32 codes, and their skew (a deck fragment).
* The bench script (benches/jiroa_bench.py, bench blocks) puts the corner's model header (.param vdd,
* .temp), the leaf subcircuits, netlists/*.spice and channel/*.spice in front of this text and .end after
* it. Cells used: dly_cell, clk_buf, sa_slicer, inv, inv_x4, dff_r (des2to8), ckb_dummy (netlists/grs_rx.spice).
*
* Codes: 4 copies of the set-up side by side in one transient; copy i steps through the codes
* i, i+4, ..., i+28, one code every 6 ns (slot m of each copy from 6m ns; S4..S0 are PWL
* levels through 1 kohm with 50 ps edges, changed at the slot's start). Why 4 copies and not 32: each
* transistor instance of the kit carries its own model in ngspice (about 0.8 MB), and 32 whole copies
* took 11 GB; stepping the codes in time in a few copies costs about the same simulation and a fifth
* of the memory. A code change carries the switched capacitors' state over, so each code gets two clock
* periods to settle before its two measured ones (the rising IN edges after 6m + 2 ns), the slot
* is long enough for the last measured edge to leave the cell before the next change, and the bench
* fails when the two measured periods disagree. The copies share only ideal sources.
*
* Each copy, as netlists/grs_rx.spice and grs_rx_clk.spice use the cell:
* - IN and INB: the forwarded clock's two phases, 1 GHz, 0 to {vdd}, 40 ps edges, INB rising 500 ps
*   after IN (ideal sources), each behind 50 ohm into one clk_buf stage (a trunk driver of
*   grs_rx_clk), loaded by CTR = 45 fF: a quarter of the 130 fF trunk wire plus the three other
*   delay-cell inputs that each trunk driver serves (4.3 fF each), so IN has the trunk's edge rate.
* - OUT (CKD) loaded by the even sa_slicer's CLK and des2to8's CK pin; OUTB (CKDB) by the odd
*   sa_slicer's CLK and ckb_dummy, the load that grs_rx hangs on CKDB to match des2to8's pin. In the
*   copies des2to8's pin is stood in for by ckb_dummy too (des2to8 is some 450 instances); a side
*   check at every run drives des2to8 itself and a ckb_dummy from two clk_buf (whose output stage is
*   the delay cell's) and prints the difference (des_pin_err_ps). The slicers see INP 1.2 V, INN 1.1 V,
*   each through 1 kohm, trim code 0.
*
* Figures (echoed, all in ps):
* - delay_code<k>_ps: from IN's rising VDD/2 crossing to OUT's rising VDD/2 crossing (the even
*   sampling edge), the mean over the slot's two measured periods;
* - delayb_code<k>_ps: the same for INB to OUTB (the odd sampling edge);
* - delay_fall_code<k>_ps: IN falling to OUT falling (sets CKD's duty cycle, not a sampling instant);
* - skew_code<k>_ps: the odd sampling edge's deviation from half a period after the even one:
*   t(OUTB rising) - t(OUT rising) - 500 ps, the OUTB edge being the one that INB's rising edge 500 ps
*   after IN's makes; positive = the odd sample late. Mean over the same two periods.
* - duty_skew_code31_ps: copy XDTY (code 31, IN high 513 ps, so INB rises 513 ps after IN): how much the
*   cell adds to that spacing (t(OUTB rising) - t(OUT rising) - t(INB rising) + t(IN rising)); 0 for a
*   cell whose delay does not depend on the duty cycle of its input (this one's does at high codes:
*   docs/notes/clk-dly-duty-memory.md);
* - des_pin_err_ps: the delay that des2to8's CK pin adds to a clk_buf output, minus what ckb_dummy adds.
* - settle_low_pct, settle_high_pct (code 31, the slowest edges): the worst distance from the low and
*   from the high rail, in % of VDD, that any node of either chain (N1..N9, OUT) keeps over one settled
*   period (under 10 % at tt and ff; at ss the last loaded A node N7 keeps 10.3 %: cells/dly_cell.md).
* Pairing: an OUT edge is searched from IN's edge plus a lower bound, 200 ps for the first code of a
*   copy and the copy's previous code's delay less 150 ps after, so a delay beyond one period is still
*   paired with its own input edge.
* Every measurement has its own vector, cleared before it is made: a failed `meas` is an ngspice error,
* the bench script stops on it, and no figure is ever read from a failed or an earlier measurement.
* An Error line is also printed when the two periods of a code differ by more than 1 ps (not settled),
* when a delay is outside 0..2500 ps, when |des_pin_err_ps| > 1.5, or when a node stays 15 % of VDD or
* more from a rail (an edge that does not complete).

* ---- parameters and supplies
.param ctr=45f
VDL vdd_dl 0 {vdd}
VIP vip_dl 0 1.2
VIN vin_dl 0 1.1

* ---- one copy: the two clock phases, the cell, its loads
.subckt dly_one in inb out outb sb4 sb3 sb2 sb1 sb0 vip vin vdd hw=460p
VCK cks 0 PULSE(0 {vdd} 0.2n 40p 40p {hw} 1n)
RCK cks ckr 50
XBUF ckr in vdd 0 clk_buf
CTR in 0 {ctr}
VCKB cksb 0 PULSE({vdd} 0 0.2n 40p 40p {hw} 1n)
RCKB cksb ckrb 50
XBUFB ckrb inb vdd 0 clk_buf
CTRB inb 0 {ctr}
RS4 sb4 s4 1k
RS3 sb3 s3 1k
RS2 sb2 s2 1k
RS1 sb1 s1 1k
RS0 sb0 s0 1k
XDUT in inb s4 s3 s2 s1 s0 out outb vdd 0 dly_cell
RIP vip inp 1k
RIN vin inn 1k
XSE inp inn out 0 0 0 0 0 qe qeb vdd 0 sa_slicer
XSO inp inn outb 0 0 0 0 0 qo qob vdd 0 sa_slicer
XDS out vdd 0 ckb_dummy
XDB outb vdd 0 ckb_dummy
.ends dly_one

* ---- code sources: copy i holds code i + 4m in slot m (S4..S0 as PWL levels, 50 ps edges)
VS0_4 sv0_4 0 PWL(0 {0*vdd} 23.975n {0*vdd} 24.025n {1*vdd})
VS0_3 sv0_3 0 PWL(0 {0*vdd} 11.975n {0*vdd} 12.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 35.975n {0*vdd} 36.025n {1*vdd})
VS0_2 sv0_2 0 PWL(0 {0*vdd} 5.975n {0*vdd} 6.025n {1*vdd} 11.975n {1*vdd} 12.025n {0*vdd} 17.975n {0*vdd} 18.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 29.975n {0*vdd} 30.025n {1*vdd} 35.975n {1*vdd} 36.025n {0*vdd} 41.975n {0*vdd} 42.025n {1*vdd})
VS0_1 sv0_1 0 PWL(0 {0*vdd})
VS0_0 sv0_0 0 PWL(0 {0*vdd})
VS1_4 sv1_4 0 PWL(0 {0*vdd} 23.975n {0*vdd} 24.025n {1*vdd})
VS1_3 sv1_3 0 PWL(0 {0*vdd} 11.975n {0*vdd} 12.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 35.975n {0*vdd} 36.025n {1*vdd})
VS1_2 sv1_2 0 PWL(0 {0*vdd} 5.975n {0*vdd} 6.025n {1*vdd} 11.975n {1*vdd} 12.025n {0*vdd} 17.975n {0*vdd} 18.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 29.975n {0*vdd} 30.025n {1*vdd} 35.975n {1*vdd} 36.025n {0*vdd} 41.975n {0*vdd} 42.025n {1*vdd})
VS1_1 sv1_1 0 PWL(0 {0*vdd})
VS1_0 sv1_0 0 PWL(0 {1*vdd})
VS2_4 sv2_4 0 PWL(0 {0*vdd} 23.975n {0*vdd} 24.025n {1*vdd})
VS2_3 sv2_3 0 PWL(0 {0*vdd} 11.975n {0*vdd} 12.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 35.975n {0*vdd} 36.025n {1*vdd})
VS2_2 sv2_2 0 PWL(0 {0*vdd} 5.975n {0*vdd} 6.025n {1*vdd} 11.975n {1*vdd} 12.025n {0*vdd} 17.975n {0*vdd} 18.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 29.975n {0*vdd} 30.025n {1*vdd} 35.975n {1*vdd} 36.025n {0*vdd} 41.975n {0*vdd} 42.025n {1*vdd})
VS2_1 sv2_1 0 PWL(0 {1*vdd})
VS2_0 sv2_0 0 PWL(0 {0*vdd})
VS3_4 sv3_4 0 PWL(0 {0*vdd} 23.975n {0*vdd} 24.025n {1*vdd})
VS3_3 sv3_3 0 PWL(0 {0*vdd} 11.975n {0*vdd} 12.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 35.975n {0*vdd} 36.025n {1*vdd})
VS3_2 sv3_2 0 PWL(0 {0*vdd} 5.975n {0*vdd} 6.025n {1*vdd} 11.975n {1*vdd} 12.025n {0*vdd} 17.975n {0*vdd} 18.025n {1*vdd} 23.975n {1*vdd} 24.025n {0*vdd} 29.975n {0*vdd} 30.025n {1*vdd} 35.975n {1*vdd} 36.025n {0*vdd} 41.975n {0*vdd} 42.025n {1*vdd})
VS3_1 sv3_1 0 PWL(0 {1*vdd})
VS3_0 sv3_0 0 PWL(0 {1*vdd})

* ---- the copies
* XDTY: code 31 held, the two phases with a 513 ps / 487 ps duty (the clock pad's own duty at tt in
* benches/blocks/clock_path.cir): how much the cell adds to the 13 ps by which INB's rising edge comes
* late (duty_skew_code31_ps)
XC0 in0 inb0 out0 outb0 sv0_4 sv0_3 sv0_2 sv0_1 sv0_0 vip_dl vin_dl vdd_dl dly_one
XC1 in1 inb1 out1 outb1 sv1_4 sv1_3 sv1_2 sv1_1 sv1_0 vip_dl vin_dl vdd_dl dly_one
XC2 in2 inb2 out2 outb2 sv2_4 sv2_3 sv2_2 sv2_1 sv2_0 vip_dl vin_dl vdd_dl dly_one
XC3 in3 inb3 out3 outb3 sv3_4 sv3_3 sv3_2 sv3_1 sv3_0 vip_dl vin_dl vdd_dl dly_one
VSHI s_hi 0 {vdd}
XDTY ind inbd outd outbd s_hi s_hi s_hi s_hi s_hi vip_dl vin_dl vdd_dl dly_one hw=473p

* ---- side check: des2to8's CK pin against its stand-in ckb_dummy, each on a clk_buf output (the delay
* cell's output stage) from its own copy of the IN source
.subckt pin_chk out vdd
VCK cks 0 PULSE(0 {vdd} 0.2n 40p 40p 460p 1n)
RCK cks ckr 50
XBUF ckr out vdd 0 clk_buf
.ends pin_chk
XPR pinr vdd_dl pin_chk
XDES 0 0 pinr q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_dl 0 des2to8
XPS pins vdd_dl pin_chk
XDSS pins vdd_dl 0 ckb_dummy

* ---- analysis
* Only the nodes that the measurements read are kept.
.save v(vdd_dl) v(pinr) v(pins) v(ind) v(inbd) v(outd) v(outbd) v(in0) v(inb0) v(out0) v(outb0)
+ v(in1) v(inb1) v(out1) v(outb1) v(in2) v(inb2) v(out2) v(outb2) v(in3) v(inb3) v(out3) v(outb3)
+ v(xc3.xdut.nt1) v(xc3.xdut.nt2) v(xc3.xdut.nt3) v(xc3.xdut.nt4) v(xc3.xdut.nt5) v(xc3.xdut.nt6)
+ v(xc3.xdut.nt7) v(xc3.xdut.nt8) v(xc3.xdut.nt9) v(xc3.xdut.nc1) v(xc3.xdut.nc2) v(xc3.xdut.nc3)
+ v(xc3.xdut.nc4) v(xc3.xdut.nc5) v(xc3.xdut.nc6) v(xc3.xdut.nc7) v(xc3.xdut.nc8) v(xc3.xdut.nc9)
* KLU: the copies make a block-diagonal matrix that KLU factors several times faster than Sparse.
.options klu
.tran 5p 48n
.control
set num_threads=1
run
rusage totcputime
let vh = v(vdd_dl)[0] / 2
let i = 0
while i < 4
  set c = "$&i"
  let lbr = 200p
  let lbf = 200p
  let m = 0
  while m < 8
    let code = i + 4 * m
    set k = "$&code"
    let ts = (6 * m + 2) * 1n
    unlet ti1 ti2 to1 to2 tb1 tb2 tob1 tob2 tf1 tf2 tof1 tof2
    meas tran ti1 when v(in$c)=$&vh rise=1 td=$&ts
    meas tran ti2 when v(in$c)=$&vh rise=1 td=$&ti1+500p
    meas tran to1 when v(out$c)=$&vh rise=1 td=$&ti1+$&lbr
    meas tran to2 when v(out$c)=$&vh rise=1 td=$&ti2+$&lbr
    meas tran tb1 when v(inb$c)=$&vh rise=1 td=$&ti1
    meas tran tb2 when v(inb$c)=$&vh rise=1 td=$&ti2
    meas tran tob1 when v(outb$c)=$&vh rise=1 td=$&tb1+$&lbr
    meas tran tob2 when v(outb$c)=$&vh rise=1 td=$&tb2+$&lbr
    meas tran tf1 when v(in$c)=$&vh fall=1 td=$&ti1
    meas tran tf2 when v(in$c)=$&vh fall=1 td=$&ti2
    meas tran tof1 when v(out$c)=$&vh fall=1 td=$&tf1+$&lbf
    meas tran tof2 when v(out$c)=$&vh fall=1 td=$&tf2+$&lbf
    let d1 = (to1 - ti1) * 1e12
    let d2 = (to2 - ti2) * 1e12
    let db1 = (tob1 - tb1) * 1e12
    let db2 = (tob2 - tb2) * 1e12
    let df1 = (tof1 - tf1) * 1e12
    let df2 = (tof2 - tf2) * 1e12
    let dr = (d1 + d2) / 2
    let drb = (db1 + db2) / 2
    let dfl = (df1 + df2) / 2
    let sk = ((tob1 - to1) + (tob2 - to2)) / 2 * 1e12 - 500
    if abs(d2 - d1) > 1 or abs(db2 - db1) > 1 or abs(df2 - df1) > 1
      echo "Error: code $k: its two measured periods differ by more than 1 ps (not settled)"
    end
    if dr <= 0 or dr >= 2500 or drb <= 0 or drb >= 2500 or dfl <= 0 or dfl >= 2500
      echo "Error: code $k: a delay outside 0..2500 ps"
    end
    echo "delay_code{$k}_ps = $&dr"
    echo "delayb_code{$k}_ps = $&drb"
    echo "delay_fall_code{$k}_ps = $&dfl"
    echo "skew_code{$k}_ps = $&sk"
    let lbr = (dr - 150) * 1e-12
    let lbf = (dfl - 150) * 1e-12
    let m = m + 1
  end
  let i = i + 1
end
* the duty copy: the odd edge's spacing from the even one, less the inputs' own spacing
unlet ti1 tb1 to1 tob1
meas tran ti1 when v(ind)=$&vh rise=1 td=44n
meas tran tb1 when v(inbd)=$&vh rise=1 td=$&ti1
meas tran to1 when v(outd)=$&vh rise=1 td=$&ti1+800p
meas tran tob1 when v(outbd)=$&vh rise=1 td=$&tb1+800p
let dsk = ((tob1 - to1) - (tb1 - ti1)) * 1e12
let dsp = (tb1 - ti1) * 1e12
echo "duty_input_spacing_ps = $&dsp"
echo "duty_skew_code31_ps = $&dsk"
* side check: des2to8's CK pin against ckb_dummy on the same driver
unlet pr ps
meas tran pr when v(pinr)=$&vh rise=3
meas tran ps when v(pins)=$&vh rise=3
let de = (pr - ps) * 1e12
echo "des_pin_err_ps = $&de"
if abs(de) > 1.5
  echo "Error: des2to8's CK pin and its stand-in differ by more than 1.5 ps"
end
* settling at code 31 (copy 3, last slot): each node's swing over one period
let lo = 0
let hi = 0
foreach nd xc3.xdut.nt1 xc3.xdut.nt2 xc3.xdut.nt3 xc3.xdut.nt4 xc3.xdut.nt5 xc3.xdut.nt6 xc3.xdut.nt7 xc3.xdut.nt8 xc3.xdut.nt9 xc3.xdut.nc1 xc3.xdut.nc2 xc3.xdut.nc3 xc3.xdut.nc4 xc3.xdut.nc5 xc3.xdut.nc6 xc3.xdut.nc7 xc3.xdut.nc8 xc3.xdut.nc9 out3 outb3
  unlet vmin vmax
  meas tran vmin min v($nd) from=46.8n to=47.8n
  meas tran vmax max v($nd) from=46.8n to=47.8n
  let lo = max(lo, vmin / v(vdd_dl)[0] * 100)
  let hi = max(hi, (v(vdd_dl)[0] - vmax) / v(vdd_dl)[0] * 100)
end
echo "settle_low_pct = $&lo"
echo "settle_high_pct = $&hi"
if lo >= 15 or hi >= 15
  echo "Error: at code 31 a node of the delay cell stays 15 % of VDD or more from a rail"
end
rusage totcputime
.endc
