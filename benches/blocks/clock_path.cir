* clock_path: STAND-IN, to be replaced by the clock-path characterisation of the reworked 5-bit delay
* cell (32 codes, CKD and CKDB from the cell itself). Until then this deck measures the present clock
* path with the present 4-bit dly_cell and its 16 codes, and echoes the same names for k = 0..15, so
* that benches/characterise.py's parser and fit run on real output. A deck fragment: the bench script
* puts the corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and channel/*.spice in
* front of it and .end after it.
*
* Source: the forwarded clock at the receiver's clock pad, an EMF of +-200 mV at 1 GHz with 150 ps
* linear edges (about the clock line's far-end edge through the package channel, cells/grs_pump.md)
* behind 50 ohm (the line's impedance), with the channel's 200 fF of pad and ESD; GRET to ground
* through the package return (5 mohm, 30 pH). The EMF first rises at 0.5 ns.
* DUT: the receiver clock path grs_rx_clk (front end, clk_amp, clock buffers, 130 fF trunk, clkdiv);
* its trunk CK drives sixteen dly_cell inputs, as the 16 bits' delay cells load it; cell k is set to
* code k (S3..S0 = k, each code bit from a DC level behind 1 kohm, as the logic drives it).
* Loads of each cell's OUT (CKD of that bit), as in netlists/grs_rx.spice: an inv making CKDB, and, in
* this stand-in, each slicer's clock pin as a capacitor of its charge per rising edge over VDD,
* 20.5 fF (cells/sa_slicer.md; in place of 32 transistor slicers, to keep the deck short), on CKD and
* on CKDB, and 10 fF for des2to8's CK pin on CKD.
*
* Measures, per code k: the clock pad's crossings are where v(rck) - v(gret) crosses the mean of its
* levels (docs/interfaces.md), the mean taken over the whole periods 2.5..6.5 ns. ckd_delay_code<k>_ps:
* from the pad's n-th rising crossing to the rising VDD/2 crossing of CKD of cell k that it makes;
* ckdb_delay_code<k>_ps: from the pad's n-th falling crossing to the rising crossing of CKDB; each
* the mean over n = 4, 5, 6 (the first three edges settle the switched capacitors and the clock path's
* bias), and the three must agree within 10 ps in all (summed over CKD and CKDB), else an error line.
* The CKD (CKDB) edge of a pad crossing is the first one from 0.4 ns after it: the path's delay exceeds
* one clock period at the higher codes (0.75..1.07 ns at tt, 0.97..1.30 ns at ss), so "the next edge"
* would be the previous period's, and the edges can't be matched by their count from the start, since
* at ss the first CKDB pulse of the slowest codes is swallowed (CKD high for 0.17 ns only at first).
* This takes delays of 0.4..1.4 ns to be right. A delay outside 0..2000 ps prints an error line, so no
* figure is read from a measurement that failed.

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: supply, the clock pad's EMF, the code levels
VDD vdd_c 0 {vdd}
VSH s_hi 0 {vdd}
VSL s_lo 0 0
VCLK clk_s 0 PULSE(-200m 200m 0.425n 150p 150p 350p 1n)
RCLK clk_s rck 50

* ---- DUT: the clock pad, the receiver clock path, the trunk's sixteen delay cells
CPAD rck 0 200f
LRET gret gret_m 30p
RRET gret_m 0 5m
XCLK rck gret ck ck250 ck125 vdd_c 0 grs_rx_clk
.subckt dly_bit ck sb3 sb2 sb1 sb0 ckd ckdb vdd
RS3 sb3 s3 1k
RS2 sb2 s2 1k
RS1 sb1 s1 1k
RS0 sb0 s0 1k
XDLY ck s3 s2 s1 s0 ckd vdd 0 dly_cell
XCKB ckd ckdb vdd 0 inv
* loads: the even and odd slicer's CLK pins and des2to8's CK pin
CSE ckd 0 20.5f
CSO ckdb 0 20.5f
CDES ckd 0 10f
.ends dly_bit
XB0 ck s_lo s_lo s_lo s_lo ckd0 ckdb0 vdd_c dly_bit
XB1 ck s_lo s_lo s_lo s_hi ckd1 ckdb1 vdd_c dly_bit
XB2 ck s_lo s_lo s_hi s_lo ckd2 ckdb2 vdd_c dly_bit
XB3 ck s_lo s_lo s_hi s_hi ckd3 ckdb3 vdd_c dly_bit
XB4 ck s_lo s_hi s_lo s_lo ckd4 ckdb4 vdd_c dly_bit
XB5 ck s_lo s_hi s_lo s_hi ckd5 ckdb5 vdd_c dly_bit
XB6 ck s_lo s_hi s_hi s_lo ckd6 ckdb6 vdd_c dly_bit
XB7 ck s_lo s_hi s_hi s_hi ckd7 ckdb7 vdd_c dly_bit
XB8 ck s_hi s_lo s_lo s_lo ckd8 ckdb8 vdd_c dly_bit
XB9 ck s_hi s_lo s_lo s_hi ckd9 ckdb9 vdd_c dly_bit
XB10 ck s_hi s_lo s_hi s_lo ckd10 ckdb10 vdd_c dly_bit
XB11 ck s_hi s_lo s_hi s_hi ckd11 ckdb11 vdd_c dly_bit
XB12 ck s_hi s_hi s_lo s_lo ckd12 ckdb12 vdd_c dly_bit
XB13 ck s_hi s_hi s_lo s_hi ckd13 ckdb13 vdd_c dly_bit
XB14 ck s_hi s_hi s_hi s_lo ckd14 ckdb14 vdd_c dly_bit
XB15 ck s_hi s_hi s_hi s_hi ckd15 ckdb15 vdd_c dly_bit

* ---- loads of the clock path's dividers
CL250 ck250 0 5f
CL125 ck125 0 5f

* ---- analysis and measures
* KLU for the sixteen cells; a 5 ps largest step (time points are also set by the truncation error)
.options klu
.tran 5p 8n
.control
set num_threads=1
option noinit
run
let vh = @vdd[dc] / 2
let vpad = v(rck) - v(gret)
meas tran padmean avg vpad from=2.5n to=6.5n
set sfx = "_ps"
let k = 0
while k lt 16
  set kk = "$&k"
  let dr = 0
  let df = 0
  let spread = 0
  let n = 4
  while n le 6
    meas tran tpr when vpad=$&padmean rise=$&n
    let tw = tpr + 0.4n
    meas tran tor when v(ckd$kk)=$&vh rise=1 td=$&tw
    meas tran tpf when vpad=$&padmean fall=$&n
    let tw = tpf + 0.4n
    meas tran tof when v(ckdb$kk)=$&vh rise=1 td=$&tw
    if n eq 4
      let dr4 = tor - tpr
      let df4 = tof - tpf
    end
    let spread = spread + abs(tor - tpr - dr4) + abs(tof - tpf - df4)
    let dr = dr + (tor - tpr) / 3
    let df = df + (tof - tpf) / 3
    let n = n + 1
  end
  if spread gt 10p
    echo "Error: code $kk: the delays of the 4th to 6th edges differ by more than 10 ps"
  end
  let drp = dr * 1e12
  let dfp = df * 1e12
  if drp le 0
    echo "Error: ckd_delay_code$kk is not positive"
  end
  if drp ge 2000
    echo "Error: ckd_delay_code$kk is over 2000 ps"
  end
  if dfp le 0
    echo "Error: ckdb_delay_code$kk is not positive"
  end
  if dfp ge 2000
    echo "Error: ckdb_delay_code$kk is over 2000 ps"
  end
  echo "ckd_delay_code$kk$sfx = $&drp"
  echo "ckdb_delay_code$kk$sfx = $&dfp"
  let k = k + 1
end
echo "pad_mean_v = $&padmean"
rusage totcputime
.endc
