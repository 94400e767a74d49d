* slc_trim: the trim of both sa_slicers of a bit (the even on CKD, the odd on CKDB) at every one of the
* 127 signed trim indices, at the front end's output common mode and 0.15 V below and above it, and the
* front end's gain that refers the trim to the receiver pad (a deck fragment), for the model's slc_offset_v and slc_trim_v and for the
* rows trim_range and trim_step (benches/characterise.py: slicer, trim_figures). The bench script puts the
* corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and channel/*.spice in front of it,
* and before this text the parameter vcm: the front end's output common mode with the line idle, measured
* at this corner by fe_idle.cir.
*
* Gain (echoed `fe_dc_gain = G`): the front end's DC differential gain from the receiver pad to its
* outputs, G = d(v(outp) - v(outn)) / d(v(pad) - v(gret)), from two operating points of the front end
* (fe_wired, as netlists/grs_rx.spice has it, outputs unloaded: a slicer's input draws no DC current) with
* +-20 uA injected into an idle pad: the pad's DC path is the front end's termination, GRET reaches ground
* through the package return (5 mohm, 30 pH, as fe_idle.cir). The trim is a static shift of the trip
* point, so the DC gain is the one that refers it to the pad. The front end is not in the slicers' path:
* the slicers' inputs come from bench sources (below), so their common mode can be moved by +-0.15 V.
*
* Slicers, as in netlists/grs_rx.spice: XSE (even) on CKD and XSO (odd) on CKDB. In grs_rx the two are
* the outputs of the delay cell's two identical chains (cells/dly_cell.md: its last stage is clk_buf's
* devices), so here each slicer has its own clk_buf, both from one 1 GHz bench clock with 40 ps edges
* behind 50 ohm: the two clocks are alike and in phase, so that one transient of 0.8 ns serves both
* slicers (in grs_rx CKDB lies half a period later). CKD carries 10 fF for des2to8's CK pin and CKDB 10 fF
* for ckb_dummy, its match; each Q is loaded by des2to8's input inverter (an inv). Each slicer has its own inputs: INP = cm + vd/2 and INN = cm - vd/2
* from DC sources, each behind 1.2 kohm (the front end's load resistors, cells/grs_rx_fe.md), so that both
* are searched on the same transients, each with its own vd. Trim pins from DC levels behind 1 kohm (the
* logic's outputs), both slicers at the same index. Each transient holds two slicers, each searched at
* its own common mode, in two passes of every index: pass 0 the even slicer at vcm and the odd at
* vcm + 0.15 V, pass 1 the even at vcm - 0.15 V and the odd at vcm. So both are searched at vcm, the even
* below it (where the reach is smallest) and the odd above it (where the steps are largest); the two
* slicers are the same circuit on the same clock driver here, so the two combinations not run (the even
* above, the odd below) would repeat these. Three passes of both would cost 1.5 times the CPU.
*
* One trial = one transient from the operating point (both clocks low: precharged, no decision held, so no
* memory of an earlier decision) to 0.8 ns with both slicers: each evaluates on its clock's first rise
* (about 0.15..0.2 ns) and its decision is Q > QB at its clock's first falling VDD/2 crossing (when the
* precharge begins; a decision not made by then never reaches Q). Largest time step 20 ps (5 ps moved the
* trips by 0.15 mV at most, the bracket's width, at tt: the cost of the 762 or more trials halves). Each
* slicer's trial is echoed as
*     trial trimXC S VD DEC TREAD
* (X = e or o the slicer, C = 0, 1, 2 the common mode vcm - 0.15, vcm, vcm + 0.15 V: e0, e1, o1 and o2 are
* run; S the signed index, VD
* the differential input in V, DEC 1 when Q > QB, TREAD the crossing at which the decision was read, s);
* benches/characterise.py takes each index's trip point as the middle of the narrowest bracket of a 0 and
* a 1 and checks that every trial below it gave 0 and every one above gave 1.
*
* Search, per pass and per index in the order 0, +1 .. +63, -1 .. -63 (signed index s: TRIM6 = 1 for
* s > 0, magnitude |s| on TRIM5..TRIM0; docs/interfaces.md), each slicer its own: index 0 bisects -16..+16
* mV down to a bracket of 0.5 uV at vcm (the reference of the sensitivity search in slc_aperture.cir) and
* of 0.05 mV at the other two; every other index starts from the trip point predicted by its neighbour and
* the last step, +-0.15 mV around it (+-0.6 mV for index +1, whose step is a guess of 2.5 mV; -1 takes
* +1's step mirrored), bisects to a bracket of at most 0.15 mV (so the middle is within 0.075 mV, 0.015 mV
* at the pad: two trials), then tests an end of the bracket that no trial has confirmed, and moves the
* bracket by its own width when the trip point lies outside it. A transient serves both slicers; one
* slicer's search that has ended repeats its last input while the other's goes on.
* ngspice's control language: `>` and `<` redirect output, so comparisons are written gt, lt, le; a
* vector made by `let` after an analysis belongs to that analysis's plot, so each trial's result goes
* through a string variable before `destroy all` and `setplot const`.

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: vcm, put in front by the bench script (see above)

* ---- sources: supply, bench clock, inputs, trim levels
VDD vdd_s 0 {vdd}
VCK cks 0 PULSE(0 {vdd} 50p 40p 40p 460p 1n)
RCK cks ckr 50
VPE vpe 0 {vcm}
VNE vne 0 {vcm}
RPE vpe inpe 1.2k
RNE vne inne 1.2k
VPO vpo 0 {vcm}
VNO vno 0 {vcm}
RPO vpo inpo 1.2k
RNO vno inno 1.2k
VT6 t6s 0 0
VT5 t5s 0 0
VT4 t4s 0 0
VT3 t3s 0 0
VT2 t2s 0 0
VT1 t1s 0 0
VT0 t0s 0 0
RT6 t6s t6 1k
RT5 t5s t5 1k
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k

* ---- the two slicers, each with its clock driver
XB ckr ckd vdd_s 0 clk_buf
XBO ckr ckdb vdd_s 0 clk_buf
XSE inpe inne ckd t6 t5 t4 t3 t2 t1 t0 q qb vdd_s 0 sa_slicer
XSO inpo inno ckdb t6 t5 t4 t3 t2 t1 t0 qo qob vdd_s 0 sa_slicer

* ---- loads, as in grs_rx: des2to8's pins (and ckb_dummy's stand-in on CKDB)
XLQ q qd vdd_s 0 inv
XLQO qo qod vdd_s 0 inv
CDES ckd 0 10f
CDESO ckdb 0 10f

* ---- the front end for its gain (not on the slicers' inputs)
IINJ 0 fpad dc 0
CFPAD fpad 0 200f
LFRET fgret fgret_m 30p
RFRET fgret_m 0 5m
XFE fpad fgret fop fon vdd_s 0 fe_wired

* ---- analysis, measures and the search
.options klu
.control
set num_threads=1
option noinit
let vcm0 = @vpe[dc]
let vsup = @vdd[dc]
let vh = vsup / 2
* the front end's gain: two operating points, +-20 uA into the pad
alter iinj dc = 20u
op
let dpad1 = v(fpad) - v(fgret)
let dout1 = v(fop) - v(fon)
set g1v = "$&dpad1 $&dout1"
destroy all
setplot const
alter iinj dc = -20u
op
let dpad2 = v(fpad) - v(fgret)
let dout2 = v(fop) - v(fon)
set g2v = "$&dpad2 $&dout2"
destroy all
setplot const
echo "fe_dc_points = $g1v $g2v"
alter iinj dc = 0
let count = 0
let p = 0
while p lt 2
  * pass 0: the even slicer at vcm, the odd at vcm + 0.15 V; pass 1: the even at vcm - 0.15 V, the odd at vcm
  let ce = 1 - p
  let co = 2 - p
  let cme = vcm0 + (ce - 1) * 0.15
  let cmo = vcm0 + (co - 1) * 0.15
  let k = 0
  let preve = 0
  let prevo = 0
  let stepe = 0
  let stepo = 0
  let trip0e = 0
  let trip0o = 0
  let tripp1e = 0
  let tripp1o = 0
  while k le 126
    * the signed index of this pass: 0, then +1..+63, then -1..-63
    let s = k
    if k gt 63
      let s = 63 - k
    end
    let mag = abs(s)
    let pos = s gt 0
    let b5 = floor(mag / 32)
    let b4 = floor(mag / 16) - 2 * b5
    let b3 = floor(mag / 8) - 2 * floor(mag / 16)
    let b2 = floor(mag / 4) - 2 * floor(mag / 8)
    let b1 = floor(mag / 2) - 2 * floor(mag / 4)
    let b0 = mag - 2 * floor(mag / 2)
    let x = pos * vsup
    alter vt6 dc = $&x
    let x = b5 * vsup
    alter vt5 dc = $&x
    let x = b4 * vsup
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
      let loe = -16m
      let hie = 16m
      let loo = -16m
      let hio = 16m
      let tole = 50u
      let tolo = 50u
      if ce eq 1
        let tole = 0.5u
      end
      if co eq 1
        let tolo = 0.5u
      end
    else
      if k eq 64
        let preve = trip0e
        let prevo = trip0o
        let stepe = trip0e - tripp1e
        let stepo = trip0o - tripp1o
      end
      if k eq 1
        let stepe = 2.5m
        let stepo = 2.5m
      end
      let half = 0.15m
      if k eq 1
        let half = 0.6m
      end
      let loe = preve + stepe - half
      let hie = preve + stepe + half
      let loo = prevo + stepo - half
      let hio = prevo + stepo + half
      let tole = 0.15m
      let tolo = 0.15m
    end
    let movee = hie - loe
    let moveo = hio - loo
    let seen0e = 0
    let seen1e = 0
    let seen0o = 0
    let seen1o = 0
    let phe = 0
    let pho = 0
    let vde = 0
    let vdo = 0
    let busy = 2
    while busy gt 0
      if phe eq 0
        let vde = (loe + hie) / 2
      end
      if phe eq 1
        let vde = loe
      end
      if phe eq 2
        let vde = hie
      end
      if pho eq 0
        let vdo = (loo + hio) / 2
      end
      if pho eq 1
        let vdo = loo
      end
      if pho eq 2
        let vdo = hio
      end
      let x = cme + vde / 2
      alter vpe dc = $&x
      let x = cme - vde / 2
      alter vne dc = $&x
      let x = cmo + vdo / 2
      alter vpo dc = $&x
      let x = cmo - vdo / 2
      alter vno dc = $&x
      tran 20p 0.8n
      meas tran tre when v(ckd)=$&vh fall=1
      meas tran tro when v(ckdb)=$&vh fall=1
      meas tran qef find v(q) at=$&tre
      meas tran qbef find v(qb) at=$&tre
      meas tran qof find v(qo) at=$&tro
      meas tran qbof find v(qob) at=$&tro
      let dq = qef gt qbef
      set decev = "$&dq"
      let dq = qof gt qbof
      set decov = "$&dq"
      set trev = "$&tre"
      set trov = "$&tro"
      destroy all
      setplot const
      let dece = $decev
      let deco = $decov
      let count = count + 1
      * the even slicer's search
      if phe lt 3
        echo "trial trime$&ce $&s $&vde $&dece $trev"
        if phe eq 0
          if dece
            let hie = vde
            let seen1e = 1
          else
            let loe = vde
            let seen0e = 1
          end
          if hie - loe le tole
            let phe = 1
            if seen0e
              let phe = 2
              if seen1e
                let phe = 3
              end
            end
          end
        else
          if phe eq 1
            if dece
              let hie = loe
              let loe = loe - movee
              let phe = 0
            else
              let seen0e = 1
              let phe = 2
              if seen1e
                let phe = 3
              end
            end
          else
            if dece
              let seen1e = 1
              let phe = 3
            else
              let loe = hie
              let hie = hie + movee
              let phe = 0
            end
          end
        end
      end
      * the odd slicer's search
      if pho lt 3
        echo "trial trimo$&co $&s $&vdo $&deco $trov"
        if pho eq 0
          if deco
            let hio = vdo
            let seen1o = 1
          else
            let loo = vdo
            let seen0o = 1
          end
          if hio - loo le tolo
            let pho = 1
            if seen0o
              let pho = 2
              if seen1o
                let pho = 3
              end
            end
          end
        else
          if pho eq 1
            if deco
              let hio = loo
              let loo = loo - moveo
              let pho = 0
            else
              let seen0o = 1
              let pho = 2
              if seen1o
                let pho = 3
              end
            end
          else
            if deco
              let seen1o = 1
              let pho = 3
            else
              let loo = hio
              let hio = hio + moveo
              let pho = 0
            end
          end
        end
      end
      let busy = (phe lt 3) + (pho lt 3)
    end
    let tripe = (loe + hie) / 2
    let tripo = (loo + hio) / 2
    if k eq 0
      let trip0e = tripe
      let trip0o = tripo
    end
    if k eq 1
      let tripp1e = tripe
      let tripp1o = tripo
    end
    if k gt 1
      if k ne 64
        let stepe = tripe - preve
        let stepo = tripo - prevo
      end
    end
    let preve = tripe
    let prevo = tripo
    let k = k + 1
  end
  let p = p + 1
end
echo "trim_trials = $&count"
rusage totcputime
.endc
