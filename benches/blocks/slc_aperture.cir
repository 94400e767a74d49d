* slc_aperture: the sa_slicer's sampling instant, the width of its sampling window and the smallest
* input it resolves in time (a deck fragment), for the model's slc_aperture_s, slc_aperture_width_s and
* slc_sens_v (benches/characterise.py). The bench script puts the corner's models (.param vdd, .temp),
* the leaf cells, netlists/*.spice and channel/*.spice in front of it, and before this text the
* parameters vcm (the front end's output common mode with the line idle, fe_idle.cir) and vt0 (the
* slicer's trip point at trim index 0, slc_trim.cir), both measured at this corner by this bench.
*
* DUT and loads as in slc_trim.cir (the even slicer XSE at trim code 0, CKD from a clk_buf, the odd
* slicer XSO on CKDB, des2to8's pins), but the inputs come from PULSE sources behind 50 ohm with 10 ps
* edges: the front end's own output resistance and the slicers' input capacitance make the front end's
* pole (fe_step.cir fits it with these slicers as its load), so the slicer is driven stiffly here and
* the window measured is the slicer's own. CKD first rises at about 0.3 ns.
*
* Aperture. The input steps at time TS (the 50 % point of its edge) from vt0 - A to vt0 + B with
* A + B = 40 mV. If the slicer weighs its input by a window w(t), it decides 1 when the step comes
* before the instant where the window's share B / (A + B) has passed, so the TS at which the decision
* flips is that quantile of the window: B = 20 mV (A = 20 mV) gives its middle, the effective sampling
* instant, and B = 4 mV / 36 mV its 10 % and 90 % points. Each of the three is bisected on TS from
* CKD's rising VDD/2 crossing -150 ps (decision 1 expected) to +150 ps (decision 0 expected) down to
* 1 ps. One trial = one transient from the operating point to 0.95 ns, decision Q > QB at CKD's
* falling VDD/2 crossing; echoed as
*     trial aperture P TS DEC TCLK        (P = B / (A + B); TCLK = CKD's rising VDD/2 crossing)
*
* Sensitivity. Two CLK edges: the first decides a preset of 20 mV of the opposite sign (so Q holds
* the other value, the worst case for the output latch), the second the input vt0 + SIGN * AMP. The
* input is resolved in time when Q (SIGN +1) or QB (SIGN -1) has crossed VDD/2 upwards and the other
* downwards at CKD's second falling VDD/2 crossing, after which the precharge would erase an
* unresolved decision. Per sign: AMP = 10 mV must resolve; then AMP = 1 uV is tried, the floor of
* the search (the trip point vt0 is known to 0.5 uV); if it does not resolve, log10(AMP) is bisected
* between the two to 0.05 decade. Echoed as
*     trial sens SIGN AMP RES TFALL2
* ngspice's control language: `>` and `<` redirect output, so comparisons are written gt, lt, le.

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: vcm and vt0, put in front by the bench script (see above)

* ---- sources: supply, bench clock, the stepped inputs
VDD vdd_s 0 {vdd}
VCK cks 0 PULSE(0 {vdd} 0.2n 40p 40p 460p 1n)
RCK cks ckr 50
VP vp 0 PULSE({vcm} {vcm} 0.5n 10p 10p 1 2)
VN vn 0 PULSE({vcm} {vcm} 0.5n 10p 10p 1 2)
RP vp inp 50
RN vn inn 50
* carriers of the two parameters, so that the control section can read them (@VVCM[dc], @VVT0[dc])
VVCM vcm_n 0 {vcm}
RVCM vcm_n 0 1meg
VVT0 vt0_n 0 {vt0}
RVT0 vt0_n 0 1meg

* ---- DUT: the even slicer at trim code 0, with the bit's clock driver
XB ckr ckd vdd_s 0 clk_buf
XSE inp inn ckd 0 0 0 0 0 0 0 q qb vdd_s 0 sa_slicer

* ---- loads, as in grs_rx: the odd slicer on the same inputs, its clock inverter, des2to8's pins
XI ckd ckdb vdd_s 0 inv
XSO inp inn ckdb 0 0 0 0 0 0 0 qo qob vdd_s 0 sa_slicer
XLQ q qd vdd_s 0 inv
XLQO qo qod vdd_s 0 inv
CDES ckd 0 10f

* ---- analysis, measures and the searches
.options klu
.control
set num_threads=1
option noinit
let vsup = @vdd[dc]
let vh = vsup / 2
let vcm = @vvcm[dc]
let vt0 = @vvt0[dc]
let span = 40m
let count = 0
* the clock's crossings, once (every trial starts from the same operating point)
tran 5p 0.95n
meas tran tr1 when v(ckd)=$&vh rise=1
set tclkv = "$&tr1"
destroy all
setplot const
let tclk = $tclkv
echo "clock_rise_s = $&tclk"
compose ratios values 0.1 0.5 0.9
let ir = 0
while ir lt 3
  let p = ratios[ir]
  let lvl0 = vt0 - (1 - p) * span
  let lvl1 = vt0 + p * span
  let lo = tclk - 150p
  let hi = tclk + 150p
  let phase = 0
  while phase lt 3
    if phase eq 0
      let ts = lo
    end
    if phase eq 1
      let ts = hi
    end
    if phase eq 2
      let ts = (lo + hi) / 2
    end
    let td = ts - 5p
    let a1 = vcm + lvl0 / 2
    let a2 = vcm + lvl1 / 2
    alter @vp[pulse] = [ $&a1 $&a2 $&td 10p 10p 1 2 ]
    let a1 = vcm - lvl0 / 2
    let a2 = vcm - lvl1 / 2
    alter @vn[pulse] = [ $&a1 $&a2 $&td 10p 10p 1 2 ]
    tran 5p 0.95n
    meas tran tfall when v(ckd)=$&vh fall=1
    meas tran tr1 when v(ckd)=$&vh rise=1
    meas tran qf find v(q) at=$&tfall
    meas tran qbf find v(qb) at=$&tfall
    let dq = qf gt qbf
    set decv = "$&dq"
    set tcv = "$&tr1"
    destroy all
    setplot const
    let dec = $decv
    let count = count + 1
    echo "trial aperture $&p $&ts $&dec $tcv"
    if phase eq 2
      if dec
        let lo = ts
      else
        let hi = ts
      end
      if hi - lo le 1p
        let phase = 3
      end
    else
      let phase = phase + 1
    end
  end
  let ir = ir + 1
end
let is = 0
while is lt 2
  let sg = 1 - 2 * is
  let lga = -2
  let lo = -6
  let hi = -2
  let phase = 0
  while phase lt 3
    if phase eq 1
      let lga = lo
    end
    if phase eq 2
      let lga = (lo + hi) / 2
    end
    let amp = 10 ^ lga
    let a1 = vcm + (vt0 - sg * 20m) / 2
    let a2 = vcm + (vt0 + sg * amp) / 2
    alter @vp[pulse] = [ $&a1 $&a2 1n 10p 10p 1 2 ]
    let a1 = vcm - (vt0 - sg * 20m) / 2
    let a2 = vcm - (vt0 + sg * amp) / 2
    alter @vn[pulse] = [ $&a1 $&a2 1n 10p 10p 1 2 ]
    tran 5p 1.95n
    meas tran tfall2 when v(ckd)=$&vh fall=2
    meas tran qf find v(q) at=$&tfall2
    meas tran qbf find v(qb) at=$&tfall2
    let rq = (qf gt vh) * (qbf lt vh)
    if sg lt 0
      let rq = (qbf gt vh) * (qf lt vh)
    end
    set resv = "$&rq"
    set tfv = "$&tfall2"
    destroy all
    setplot const
    let res = $resv
    let count = count + 1
    echo "trial sens $&sg $&amp $&res $tfv"
    if phase eq 0
      let phase = 1
    else
      if phase eq 1
        let phase = 3
        if res eq 0
          let phase = 2
        end
      else
        if res
          let hi = lga
        else
          let lo = lga
        end
        if hi - lo le 0.05
          let phase = 3
        end
      end
    end
  end
  let is = is + 1
end
echo "aperture_trials = $&count"
rusage totcputime
.endc
