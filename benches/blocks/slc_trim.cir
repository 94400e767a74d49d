* slc_trim: trip point of the sa_slicer at each of its 31 signed trim indices (a deck fragment), for the
* model's slc_offset_v and slc_trim_v (benches/characterise.py). The bench script puts the corner's
* models (.param vdd, .temp), the leaf cells, netlists/*.spice and channel/*.spice in front of it, and
* before this text the parameter vcm: the front end's output common mode with the line idle, measured
* at this corner by fe_idle.cir.
*
* DUT and loads, as in netlists/grs_rx.spice: the even slicer XSE (the one searched) and the odd slicer
* XSO on the same inputs INP/INN; XSE's CLK is CKD, XSO's CLK is CKD inverted by an inv (CKDB), as the
* bit's delay cell and inverter give them; CKD also carries 10 fF for des2to8's CK pin; Q is loaded by
* des2to8's input inverter (an inv). CKD is driven by a clk_buf (the delay cell's last stage is
* clk_buf's devices, cells/dly_cell.md) from a 1 GHz bench clock with 40 ps edges behind 50 ohm, so
* CKD has the delay cell's edge; CKD first rises at about 0.15..0.2 ns.
* Inputs: INP = vcm + vd/2 and INN = vcm - vd/2 from DC sources, each behind 1.2 kohm (the front end's
* load resistors, cells/grs_rx_fe.md). Trim pins TRIM4..TRIM0 of XSE from DC levels behind 1 kohm (the
* logic's outputs); XSO's at code 0.
*
* One trial = one transient from the operating point (CLK low: precharged, no decision held, so no
* memory of an earlier decision) to 0.75 ns: one CLK rising edge. The decision is Q > QB at CKD's falling
* VDD/2 crossing (when precharge begins; a decision not made by then never reaches Q). Each trial is
* echoed as
*     trial trim S VD DEC TFALL
* (signed index S, differential input VD in V, DEC 1 when Q > QB, TFALL the CKD falling crossing in s);
* benches/characterise.py takes each index's trip point as the middle of the narrowest bracket of a 0
* and a 1 and checks that every trial below it gave 0 and every one above gave 1.
*
* Search, per index in the order 0, +1 .. +15, -1 .. -15 (signed index s: TRIM4 = 1 for s > 0,
* magnitude |s|; docs/interfaces.md): index 0 bisects -16..+16 mV down to a bracket of 0.5 uV (the
* reference of the sensitivity search in slc_aperture.cir); every other index starts from the trip point
* predicted by its neighbour and the last step, +-0.19 mV around it (+-0.75 mV for index +1, whose step
* is a guess of 3.5 mV; -1 takes +1's step mirrored), bisects to a bracket of at most 0.1 mV (so the
* middle is within 0.05 mV: two trials), then tests an end of the bracket that no trial has confirmed,
* and moves the bracket by its own width when the trip point lies outside it. The prediction misses by
* at most 0.14 mV at tt (the steps change smoothly), so most indices take two trials; the +-0.75 mV
* window of before took four (136 trials at tt against 90; docs/notes/ci-time-characterise.md).
* ngspice's control language: `>` and `<` redirect output, so comparisons are written gt, lt, le; a
* vector made by `let` after an analysis belongs to that analysis's plot, so each trial's result goes
* through a string variable before `destroy all` and `setplot const`.

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: vcm, put in front by the bench script (see above)

* ---- sources: supply, bench clock, inputs, trim levels
VDD vdd_s 0 {vdd}
VCK cks 0 PULSE(0 {vdd} 50p 40p 40p 460p 1n)
RCK cks ckr 50
VP vp 0 {vcm}
VN vn 0 {vcm}
RP vp inp 1.2k
RN vn inn 1.2k
VT4 t4s 0 0
VT3 t3s 0 0
VT2 t2s 0 0
VT1 t1s 0 0
VT0 t0s 0 0
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k

* ---- DUT: the even slicer, with the bit's clock driver
XB ckr ckd vdd_s 0 clk_buf
XSE inp inn ckd t4 t3 t2 t1 t0 q qb vdd_s 0 sa_slicer

* ---- loads, as in grs_rx: the odd slicer on the same inputs, its clock inverter, des2to8's pins
XI ckd ckdb vdd_s 0 inv
XSO inp inn ckdb 0 0 0 0 0 0 0 qo qob vdd_s 0 sa_slicer
XLQ q qd vdd_s 0 inv
XLQO qo qod vdd_s 0 inv
CDES ckd 0 10f

* ---- analysis, measures and the search
.options klu
.control
set num_threads=1
option noinit
let vcm = @vp[dc]
let vsup = @vdd[dc]
let vh = vsup / 2
let count = 0
let k = 0
let prev = 0
let prevstep = 0
let trip0 = 0
let tripp1 = 0
while k le 30
  * the signed index of this pass: 0, then +1..+15, then -1..-15
  let s = k
  if k gt 15
    let s = 15 - k
  end
  let mag = abs(s)
  let pos = s gt 0
  let b3 = floor(mag / 8)
  let b2 = floor(mag / 4) - 2 * b3
  let b1 = floor(mag / 2) - 4 * b3 - 2 * b2
  let b0 = mag - 8 * b3 - 4 * b2 - 2 * b1
  let x = pos * vsup
  alter vt4 dc = $&x
  let x = b3 * vsup
  alter vt3 dc = $&x
  let x = b2 * vsup
  alter vt2 dc = $&x
  let x = b1 * vsup
  alter vt1 dc = $&x
  let x = b0 * vsup
  alter vt0 dc = $&x
  if k eq 0
    let lo = -16m
    let hi = 16m
    let tol = 0.5u
  else
    if k eq 16
      let prev = trip0
      let prevstep = trip0 - tripp1
    end
    if k eq 1
      let prevstep = 3.5m
    end
    let half = 0.19m
    if k eq 1
      let half = 0.75m
    end
    let lo = prev + prevstep - half
    let hi = prev + prevstep + half
    let tol = 0.1m
  end
  let move = hi - lo
  let seen0 = 0
  let seen1 = 0
  let phase = 0
  while phase lt 3
    if phase eq 0
      let vd = (lo + hi) / 2
    end
    if phase eq 1
      let vd = lo
    end
    if phase eq 2
      let vd = hi
    end
    let x = vcm + vd / 2
    alter vp dc = $&x
    let x = vcm - vd / 2
    alter vn dc = $&x
    tran 5p 0.75n
    meas tran tfall when v(ckd)=$&vh fall=1
    meas tran qf find v(q) at=$&tfall
    meas tran qbf find v(qb) at=$&tfall
    let dq = qf gt qbf
    set decv = "$&dq"
    set tfv = "$&tfall"
    destroy all
    setplot const
    let dec = $decv
    let count = count + 1
    echo "trial trim $&s $&vd $&dec $tfv"
    if phase eq 0
      if dec
        let hi = vd
        let seen1 = 1
      else
        let lo = vd
        let seen0 = 1
      end
      if hi - lo le tol
        let phase = 1
        if seen0
          let phase = 2
          if seen1
            let phase = 3
          end
        end
      end
    else
      if phase eq 1
        if dec
          let hi = lo
          let lo = lo - move
          let phase = 0
        else
          let seen0 = 1
          let phase = 2
          if seen1
            let phase = 3
          end
        end
      else
        if dec
          let seen1 = 1
          let phase = 3
        else
          let lo = hi
          let hi = hi + move
          let phase = 0
        end
      end
    end
  end
  let trip = (lo + hi) / 2
  if k eq 0
    let trip0 = trip
  end
  if k eq 1
    let tripp1 = trip
  end
  if k gt 1
    if k ne 16
      let prevstep = trip - prev
    end
  end
  let prev = trip
  let k = k + 1
end
echo "trim_trials = $&count"
rusage totcputime
.endc
