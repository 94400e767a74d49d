* clock_path_full: the receiver's clock path from the forwarded clock's pad to one bit's sampling clocks,
* at all 32 delay codes in one transient, with the cell in place (a deck fragment, like
* benches/blocks/dly_cell.cir: the bench script puts the corner's model header (.param vdd, .temp), the
* leaf subcircuits, netlists/*.spice and channel/*.spice in front of it and .end after it).
* No bench runs it: it is the reference of the two decks that the characterisation runs instead,
* benches/blocks/clock_path.cir (the path up to the trunks, a few cycles) and dly_trunk.cir (the cell on
* the trunks' edges, stepped through its codes), and is run once by hand at each corner against them
* (`python3 benches/characterise.py --check-clock-path` under signoff's variables;
* docs/notes/ci-time-characterise.md has the comparison at tt, ss and ff).
*
* What it holds, as benches/jiroa_bench.py's lane holds it:
* - the clock lane's transmitter, grs_tx_drv with E tied high and O low behind 200 ohm (its serialiser
*   would send 0x55), clocked by the bench phases CKQ/CKQB (1 GHz, 40 ps edges, each behind 50 ohm; CKQ
*   rises at 0.77 ns, a quarter period after the lane's CKI), on the transmitter die's rails of pkg_pdn;
* - the clock line: pkg_line_nopad (the uncoupled line of pkg_channel) with its 200 fF pad at each end;
* - grs_rx_clk on the receiver die's rails, its two trunks CK and CKB each loaded by the 16 bits' delay
*   cells: one dly_cell in transistors (XD, its IN on CK and INB on CKB) and the other 15 bits' cells as
*   one capacitor of 15 cell inputs on each trunk (COB, COBB: dly_cin = 2.1 fF, the cell's input at tt,
*   cells/dly_cell.md, as the lane deck has it); XD's CKD and CKDB loaded as grs_rx loads them: the even
*   and the odd sa_slicer's CLK, and on CKD des2to8's CK pin (stood in for by ckb_dummy, which
*   benches/blocks/des_pin.cir checks against des2to8 itself at every run), on CKDB ckb_dummy; the
*   slicers see 1.2 V / 1.1 V through 1 kohm (their CLK load, not their decisions, matters).
* The data side of the timing (a data lane into its front end, data_fe_delay_ps) is its own deck,
* benches/blocks/data_fe.cir: beside the clock path it ran through all 32 codes, idle or not, and made
* this deck 1.4 to 2 times as costly for two figures (docs/notes/clk-dly-deck-cost.md).
* Codes: XD's S4..S0 are a binary counter of PULSE sources at {vdd}, 50 ps edges, each pin
*   through 1 kohm (a logic driver): code 0 from the start to t1 = 9.5 ns, then code k in slot k, from
*   t1 + (k-1) tslot to t1 + k tslot, tslot = 4.5 ns. A slot is the cell's settling after a code change
*   (the measured edge's preceding trunk falling edge at least xmin = 1.2 ns after it; at ss, sequential
*   codes: 0.8 ns left up to 9 ps, 1.25 ns up to 3 ps, 1.75 ns under 1.2 ps, docs/notes/clk-dly-deck-cost.md),
*   one measured cycle of each phase, and the cell's delay, so that the measured edge has left the cell
*   50 ps before the next change; 4.5 ns (not 4) keeps xmin at ss, code 31, whatever the phase of the
*   trunks against the slots.
*
* Figures (echoed, ps unless said):
* - ckd_delay_code<k>_ps: from the clock pad's rising crossing (v(rck) - v(gret) through the mean of its
*   levels, (max + min) / 2 over four settled periods) to the rising VDD/2 crossing of CKD (the even
*   slicer's clock) at code k;
* - ckdb_delay_code<k>_ps: from the clock pad's falling crossing to CKDB's rising VDD/2 crossing (the odd
*   slicer's clock) at the same code;
* - ckdb_minus_ckd_code<k>_ps: their difference: how much later than its own pad edge the odd sample
*   comes than the even one (the pad's rising and falling edges are launched by the transmitter's two
*   pumps, as the data's even and odd bits are; the sampling clocks' spacing less 500 ps is
*   clk_pad_high_ps - 500 + ckdb_minus_ckd);
* - dead_code<k> = 1 instead of those three: at code k CKD or CKDB gave no rising VDD/2 crossing in the
*   measured cycle (its window: from 150 ps before to 600 ps after the previous measured code's delay);
*   no delay is printed for a dead code;
* - clk_pad_high_ps: the clock pad's high time (falling minus rising crossing), 500 for an even duty;
* - clk_fe_delay_ps: pad rising crossing to the clock front end's output (in grs_rx_clk: OUTP - OUTN
*   rising through 1 uV, as data_fe.cir measures the data front end: docs/notes/clk-meas-zero-crossing.md);
*   clk_fe_delay_fall_ps the same for the falling edges (the bench compares both with data_fe.cir's:
*   clk_data_fe_delay_diff_ps, grs_rx_clk's dummy slicers);
* - amp_ck_delay_ps, amp_ckb_delay_ps: pad rising (falling) crossing to clk_amp's CK (CKB) rising
*   VDD/2 crossing (nodes xrxc.cka, xrxc.ckab); trunk_ck_delay_ps, trunk_ckb_delay_ps: the same to the
*   trunks CK and CKB (the delay cells' IN and INB);
* - clk_path_power_mw: grs_rx_clk's supply power (shared by the 16 bits), 5..9 ns;
*   dly_power_codes_0_15_mw and dly_power_codes_16_31_mw: the delay cell's mean supply power over the
*   slots of codes 0..15 (5.5 ns to 0.5 ns before code 16) and 16..31 (0.5 ns after the change to code 16
*   to 0.5 ns before the end): 71 whole periods each, settling included;
* - settle_min_ps: the least time, over the measured codes, from a code change to the trunk's falling
*   edge before a measured rising edge.
* The clock-path figures and code 0 are the mean over 3 settled cycles (pad crossings after 5, 6 and
* 7 ns, as the deck of 16 cells had them); codes 1..31 one cycle each, the last one of its slot that
* leaves the cell 50 ps before the next change with a delay up to dlt = 120 ps more than the code
* before's (the latest, so the longest settled). Pairing: a CKD (CKDB) edge is searched from its pad edge
* plus the previous measured code's delay less 150 ps (code 0: 500 ps), so delays of several periods are
* paired with their own pad edge.
* Every edge is first shown to exist (the node's level where its window starts and its extremes over
* the window, measurements that cannot fail) before its time is measured, so no `meas` fails: ngspice
* prints an Error line for a failed one and the bench stops on it. The deck prints an Error line (and
* the bench fails) when a clock-path cycle is missing, when a code's edge exists but comes after its
* deadline (the slot too short, not a dead code), or when the settling is under xmin.
* Cost: about 680 kit transistors (dly_cell 220, its loads 202, grs_rx_clk 185, the clock lane's
* driver 76) for 149.5 ns: ngspice's analysis time 503 s at ss and 351 s at ff, 464 CPU s at tt with
* data_fe.cir, 0.56 GB (the blocks bench, runs hcost/blocks_{tt,ss,ff} of the work folder, on a machine shared
* with other runs; 354 s at ss alone, run hcost/cpnd_ss). The deck of 16 cells took 809 / 970
* CPU s (tt / ss) and 5.8 GB.

* ---- parameters
* t1: code 1's slot starts; tslot: one code's slot; tedge: the S pins' edges
.param t1=9.5n tslot=4.5n tedge=50p
.param dly_cin=2.1f
*
* ---- supplies: board source, shared package supply and ground (pkg_pdn)
VSUP vin 0 {vdd}
XPDN vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn
* 0 V ammeters from the receiver die's rails: the clock path, the delay cell, its loads
VICR vdd_rx crx_vdd 0
VIDL vdd_rx dl_vdd 0
VILD vdd_rx ld_vdd 0
*
* ---- bench clock phases (as the lane): CKQ rises (50 %) at 0.77 ns, a quarter period after the lane's CKI
VCKQP ckq_s 0 PULSE(0 {vdd} 0.75n 40p 40p 460p 1n)
RCKQP ckq_s ckq 50
VCKQN ckqb_s 0 PULSE({vdd} 0 0.75n 40p 40p 460p 1n)
RCKQN ckqb_s ckqb 50
*
* ---- codes: S_b high in the slots of the codes with bit b set: from code 2^b's slot for 2^b slots,
* every 2^(b+1) slots (code 0 until t1); each pin through 1 kohm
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
* slicer inputs
VIP vip_s 0 1.2
VIN vin_s 0 1.1
*
* ---- transmitter: the clock lane (E high, O low, on CKQ/CKQB)
RCE ce vdd_tx 200
RCO co vss_tx 200
* IDLE (the logic's tx_idle) low as in mission, behind 1 kohm to the logic's ground
RIDLE txidle 0 1k
XTXC ce co ckq ckqb txidle tck vdd_tx vss_tx grs_tx_drv
*
* ---- line: pkg_channel's uncoupled line with its pads (200 fF of pad and ESD at each end)
XLC tck rck pkg_line_nopad
CPTC tck 0 200f
CPRC rck 0 200f
*
* ---- DUT: the clock path and one bit's delay cell
XRXC rck gret ck ckb ck250 ck125 crx_vdd vss_rx grs_rx_clk
XD ck ckb s4 s3 s2 s1 s0 ckd ckdb dl_vdd vss_rx dly_cell
*
* ---- loads: the other 15 bits' delay-cell inputs on each trunk (their first inverter's gate), and XD's
* CKD and CKDB as grs_rx loads them
COB ck vss_rx {15*dly_cin}
COBB ckb vss_rx {15*dly_cin}
RIP vip_s inp 1k
RIN vin_s inn 1k
XSE inp inn ckd vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx qe qeb ld_vdd vss_rx sa_slicer
XSO inp inn ckdb vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx qo qob ld_vdd vss_rx sa_slicer
XDS ckd ld_vdd vss_rx ckb_dummy
XDB ckdb ld_vdd vss_rx ckb_dummy
*
* ---- analysis: only the nodes that the measurements read are kept; KLU (the matrix is a set of
* loosely coupled blocks); an 8 ps largest step, as the lane deck: against a 5 ps step it moved the
* pad, front-end, amplifier and trunk delays by under 0.31 ps and the codes' CKD delays by under 1.4 ps,
* in 27 % less analysis time (tt, this deck run by hand without signoff's start-up file, $RUNS/steptest
* cpnow_5 and cpnow_8; an earlier 2 ps step moved the 16-cell deck's delays by under 0.5 ps:
* benches/characterise.md)
.save v(ck) v(ckb) v(xrxc.cka) v(xrxc.ckab) v(rck) v(gret) v(xrxc.outp) v(xrxc.outn) v(vdd_rx) v(vss_rx)
+ i(vicr) i(vidl) v(ckd) v(ckdb)
.options klu
.tran 8p 149.5n
.control
set num_threads=1
run
rusage all
let vh = v(vdd_rx)[0] / 2
let vck = v(rck) - v(gret)
let vfc = v(xrxc.outp) - v(xrxc.outn)
let t1 = 9.5e-9
let tslot = 4.5e-9
let tmg = 50e-12
let dlt = 120e-12
let xmin = 1.2e-9
let tend = t1 + 31 * tslot + 0.5e-9
* pad levels: the mean of the settled high and low levels, (max + min) / 2 over four periods
meas tran ckmax max vck from=4n to=8n
meas tran ckmin min vck from=4n to=8n
let cklv = (ckmax + ckmin) / 2
* ---- the clock path and code 0: 3 cycles, pad rising crossings after 5, 6, 7 ns (each measure of
* these is a crossing of a running clock; one that fails is an Error line of ngspice)
let sfc = 0
let sfcf = 0
let shi = 0
let sa = 0
let sab = 0
let st = 0
let stb = 0
let sd = 0
let sdb = 0
let ndead = 0
let j = 0
while j < 3
  let tf = (5 + j) * 1e-9
  unlet tpr tpf yc ycf ya yb yt yu
  meas tran tpr when vck=$&cklv rise=1 td=$&tf
  meas tran tpf when vck=$&cklv fall=1 td=$&tpr
  meas tran yc when vfc=1e-6 rise=1 td=$&tpr
  meas tran ycf when vfc=1e-6 fall=1 td=$&tpf
  meas tran ya when v(xrxc.cka)=$&vh rise=1 td=$&tpr
  meas tran yb when v(xrxc.ckab)=$&vh rise=1 td=$&tpf
  meas tran yt when v(ck)=$&vh rise=1 td=$&tpr
  meas tran yu when v(ckb)=$&vh rise=1 td=$&tpf
  let sfc = sfc + yc - tpr
  let sfcf = sfcf + ycf - tpf
  let shi = shi + tpf - tpr
  let sa = sa + ya - tpr
  let sab = sab + yb - tpf
  let st = st + yt - tpr
  let stb = stb + yu - tpf
  * code 0's edges: CKD from the pad's rising crossing, CKDB from its falling one, each searched from
  * 500 ps after it over 1.5 ns (code 0 is at least 600 ps at every corner)
  let p = 0
  while p < 2
    if p < 0.5
      set ph = ckd
      let t0 = tpr
    else
      set ph = ckdb
      let t0 = tpf
    end
    let wa = t0 + 500e-12
    let wb = t0 + 2000e-12
    let found = 0
    unlet va vmx vmn tdn tup
    meas tran va find v($ph) at=$&wa
    meas tran vmx max v($ph) from=$&wa to=$&wb
    meas tran vmn min v($ph) from=$&wa to=$&wb
    if va < vh and vmx > vh
      meas tran tup when v($ph)=$&vh rise=1 td=$&wa
      let found = 1
    end
    if va >= vh and vmn < vh
      meas tran tdn when v($ph)=$&vh fall=1 td=$&wa
      meas tran vmx max v($ph) from=$&tdn to=$&wb
      if vmx > vh
        meas tran tup when v($ph)=$&vh rise=1 td=$&tdn
        let found = 1
      end
    end
    if found < 0.5
      let ndead = ndead + 1
    else
      if p < 0.5
        let sd = sd + tup - t0
      else
        let sdb = sdb + tup - t0
      end
    end
    let p = p + 1
  end
  let j = j + 1
end
let sfc = sfc / 3 * 1e12
let sfcf = sfcf / 3 * 1e12
let shi = shi / 3 * 1e12
let sa = sa / 3 * 1e12
let sab = sab / 3 * 1e12
let st = st / 3 * 1e12
let stb = stb / 3 * 1e12
echo "clk_pad_high_ps = $&shi"
echo "clk_fe_delay_ps = $&sfc"
echo "clk_fe_delay_fall_ps = $&sfcf"
echo "amp_ck_delay_ps = $&sa"
echo "amp_ckb_delay_ps = $&sab"
echo "trunk_ck_delay_ps = $&st"
echo "trunk_ckb_delay_ps = $&stb"
* the trunks' delay from the pad, s: the measured edge's preceding trunk falling edge is 500 ps before its
* trunk rising edge, which comes this long after its pad crossing (the settling check below)
let trk = st * 1e-12
let trkb = stb * 1e-12
if ndead > 0
  echo "dead_code0 = 1"
  let dpr = 500e-12
  let dpf = 500e-12
else
  let sd = sd / 3 * 1e12
  let sdb = sdb / 3 * 1e12
  let dsk = sdb - sd
  echo "ckd_delay_code0_ps = $&sd"
  echo "ckdb_delay_code0_ps = $&sdb"
  echo "ckdb_minus_ckd_code0_ps = $&dsk"
  let dpr = sd * 1e-12
  let dpf = sdb * 1e-12
end
* supply power: the clock path over four periods, the cell over each half of the codes (71 periods each)
meas tran icr avg i(vicr) from=5n to=9n
let pcr = icr * v(vdd_rx)[0] * 1e3
echo "clk_path_power_mw = $&pcr"
let pa = 5.5e-9
let pb = t1 + 15 * tslot - 0.5e-9
meas tran idl avg i(vidl) from=$&pa to=$&pb
let pdl = idl * v(vdd_rx)[0] * 1e3
echo "dly_power_codes_0_15_mw = $&pdl"
let pa = t1 + 15 * tslot + 0.5e-9
let pb = t1 + 31 * tslot - 0.5e-9
meas tran idl avg i(vidl) from=$&pa to=$&pb
let pdl = idl * v(vdd_rx)[0] * 1e3
echo "dly_power_codes_16_31_mw = $&pdl"
* ---- codes 1..31: in slot k the last pad crossing whose edge, as late as the code before's plus dlt,
* leaves the cell 50 ps before the next change; each edge searched in its window
let smin = 1
let k = 1
while k < 32
  set kc = "$&k"
  let ts = t1 + (k - 1) * tslot
  let dl = ts + tslot - tmg
  unlet tpr tpf
  let b = dl - dpr - dlt - 1e-9
  meas tran tpr when vck=$&cklv rise=1 td=$&b
  let b = dl - dpf - dlt - 1e-9
  meas tran tpf when vck=$&cklv fall=1 td=$&b
  let xa = tpr + trk - 500e-12 - ts
  let xb = tpf + trkb - 500e-12 - ts
  let smin = min(smin, min(xa, xb))
  if xa < xmin or xb < xmin
    echo "Error: code $kc: its measured edge comes only $&xa / $&xb s after the code change (settling needs $&xmin)"
  end
  let dead = 0
  let p = 0
  while p < 2
    if p < 0.5
      set ph = ckd
      let t0 = tpr
      let dp = dpr
    else
      set ph = ckdb
      let t0 = tpf
      let dp = dpf
    end
    let wa = t0 + dp - 150e-12
    let wb = min(t0 + dp + 600e-12, tend - 1e-12)
    let found = 0
    unlet va vmx vmn tdn tup
    meas tran va find v($ph) at=$&wa
    meas tran vmx max v($ph) from=$&wa to=$&wb
    meas tran vmn min v($ph) from=$&wa to=$&wb
    if va < vh and vmx > vh
      meas tran tup when v($ph)=$&vh rise=1 td=$&wa
      let found = 1
    end
    if va >= vh and vmn < vh
      meas tran tdn when v($ph)=$&vh fall=1 td=$&wa
      meas tran vmx max v($ph) from=$&tdn to=$&wb
      if vmx > vh
        meas tran tup when v($ph)=$&vh rise=1 td=$&tdn
        let found = 1
      end
    end
    if found < 0.5
      let dead = 1
    else
      if tup > dl
        echo "Error: code $kc: its $ph edge comes after the next code change (the slot is too short)"
      end
      if p < 0.5
        let dkr = tup - t0
      else
        let dkf = tup - t0
      end
    end
    let p = p + 1
  end
  if dead > 0.5
    echo "dead_code{$kc} = 1"
  else
    let sd = dkr * 1e12
    let sdb = dkf * 1e12
    let dsk = sdb - sd
    echo "ckd_delay_code{$kc}_ps = $&sd"
    echo "ckdb_delay_code{$kc}_ps = $&sdb"
    echo "ckdb_minus_ckd_code{$kc}_ps = $&dsk"
    let dpr = dkr
    let dpf = dkf
  end
  let k = k + 1
end
let smin = smin * 1e12
echo "settle_min_ps = $&smin"
rusage all
.endc
