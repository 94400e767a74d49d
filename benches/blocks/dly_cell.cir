* dly_cell: delay of the delay cell at each of its 16 codes (a deck fragment).
* The bench script puts the corner's model header (.param vdd, .temp), the leaf subcircuits and
* netlists/*.spice in front of this text and .end after it. Cells used: clk_buf, dly_cell, sa_slicer, inv.
*
* Codes: 16 copies of the whole set-up side by side in one transient, copy k at code k (S3..S0 = k in
* binary), rather than one copy and 16 `alter` runs: one run, every code sees the same edges and
* time points, no state or measurement carries over from one code to the next, and a failed
* measurement cannot be hidden by a value left over from an earlier run. The copies share only ideal
* sources, so they do not load one another.
* Each copy: a 1 GHz clock (0 to {vdd}, 40 ps edges) behind 50 ohm into one clk_buf stage, which drives
* IN of the dly_cell as the clock trunk does; S3..S0 each from a static level through 1 kohm (a logic
* driver); OUT loaded as in netlists/grs_rx.spice: the even sa_slicer's CLK, an inv driving the odd
* sa_slicer's CLK, and 10 fF standing for des2to8's CK pin (that block is not built yet). The slicers
* see a fixed input (INP 1.2 V, INN 1.1 V, each through 1 kohm) and trim code 0.
* Delay of code k: from IN's rising 50% crossing to the next rising 50% crossing of OUT, the mean over
* the 4th, 5th and 6th clock edges (the first three settle the switched capacitors). Printed as
* delay_code<k>_ps; the falling-edge delay (the odd slicer's clock follows OUT's falling edge) as
* delay_fall_code<k>_ps. A measurement that fails is an ngspice error, and a delay outside 0..1000 ps
* prints an error line, so no figure is ever read from a failed measurement.

VDL vdd_dl 0 {vdd}
VSH s_hi 0 {vdd}
VSL s_lo 0 0
VIP vip_dl 0 1.2
VIN vin_dl 0 1.1

.subckt dly_one in out sb3 sb2 sb1 sb0 vip vin vdd
VCK cks 0 PULSE(0 {vdd} 0.2n 40p 40p 460p 1n)
RCK cks ckr 50
XBUF ckr in vdd 0 clk_buf
RS3 sb3 s3 1k
RS2 sb2 s2 1k
RS1 sb1 s1 1k
RS0 sb0 s0 1k
XDUT in s3 s2 s1 s0 out vdd 0 dly_cell
RIP vip inp 1k
RIN vin inn 1k
XSE inp inn out 0 0 0 0 0 qe qeb vdd 0 sa_slicer
XINV out outb vdd 0 inv
XSO inp inn outb 0 0 0 0 0 qo qob vdd 0 sa_slicer
CDES out 0 10f
.ends dly_one

XC0 in0 out0 s_lo s_lo s_lo s_lo vip_dl vin_dl vdd_dl dly_one
XC1 in1 out1 s_lo s_lo s_lo s_hi vip_dl vin_dl vdd_dl dly_one
XC2 in2 out2 s_lo s_lo s_hi s_lo vip_dl vin_dl vdd_dl dly_one
XC3 in3 out3 s_lo s_lo s_hi s_hi vip_dl vin_dl vdd_dl dly_one
XC4 in4 out4 s_lo s_hi s_lo s_lo vip_dl vin_dl vdd_dl dly_one
XC5 in5 out5 s_lo s_hi s_lo s_hi vip_dl vin_dl vdd_dl dly_one
XC6 in6 out6 s_lo s_hi s_hi s_lo vip_dl vin_dl vdd_dl dly_one
XC7 in7 out7 s_lo s_hi s_hi s_hi vip_dl vin_dl vdd_dl dly_one
XC8 in8 out8 s_hi s_lo s_lo s_lo vip_dl vin_dl vdd_dl dly_one
XC9 in9 out9 s_hi s_lo s_lo s_hi vip_dl vin_dl vdd_dl dly_one
XC10 in10 out10 s_hi s_lo s_hi s_lo vip_dl vin_dl vdd_dl dly_one
XC11 in11 out11 s_hi s_lo s_hi s_hi vip_dl vin_dl vdd_dl dly_one
XC12 in12 out12 s_hi s_hi s_lo s_lo vip_dl vin_dl vdd_dl dly_one
XC13 in13 out13 s_hi s_hi s_lo s_hi vip_dl vin_dl vdd_dl dly_one
XC14 in14 out14 s_hi s_hi s_hi s_lo vip_dl vin_dl vdd_dl dly_one
XC15 in15 out15 s_hi s_hi s_hi s_hi vip_dl vin_dl vdd_dl dly_one

* KLU: sixteen independent copies make a block-diagonal matrix that KLU factors several times faster
.options klu
.tran 1p 7n
.control
set num_threads=1
run
let vh = v(vdd_dl)[0] / 2
meas tran ir0_4 when v(in0)=$&vh rise=4
meas tran or0_4 when v(out0)=$&vh rise=1 td=$&ir0_4
meas tran ir0_5 when v(in0)=$&vh rise=5
meas tran or0_5 when v(out0)=$&vh rise=1 td=$&ir0_5
meas tran ir0_6 when v(in0)=$&vh rise=6
meas tran or0_6 when v(out0)=$&vh rise=1 td=$&ir0_6
let dr0 = ((or0_4 - ir0_4) + (or0_5 - ir0_5) + (or0_6 - ir0_6)) / 3 * 1e12
if dr0 <= 0 or dr0 >= 1000
  echo "Error: delay_code0_ps out of 0..1000 ps"
end
echo "delay_code0_ps = $&dr0"
meas tran if0_4 when v(in0)=$&vh fall=4
meas tran of0_4 when v(out0)=$&vh fall=1 td=$&if0_4
meas tran if0_5 when v(in0)=$&vh fall=5
meas tran of0_5 when v(out0)=$&vh fall=1 td=$&if0_5
meas tran if0_6 when v(in0)=$&vh fall=6
meas tran of0_6 when v(out0)=$&vh fall=1 td=$&if0_6
let df0 = ((of0_4 - if0_4) + (of0_5 - if0_5) + (of0_6 - if0_6)) / 3 * 1e12
if df0 <= 0 or df0 >= 1000
  echo "Error: delay_fall_code0_ps out of 0..1000 ps"
end
echo "delay_fall_code0_ps = $&df0"
meas tran ir1_4 when v(in1)=$&vh rise=4
meas tran or1_4 when v(out1)=$&vh rise=1 td=$&ir1_4
meas tran ir1_5 when v(in1)=$&vh rise=5
meas tran or1_5 when v(out1)=$&vh rise=1 td=$&ir1_5
meas tran ir1_6 when v(in1)=$&vh rise=6
meas tran or1_6 when v(out1)=$&vh rise=1 td=$&ir1_6
let dr1 = ((or1_4 - ir1_4) + (or1_5 - ir1_5) + (or1_6 - ir1_6)) / 3 * 1e12
if dr1 <= 0 or dr1 >= 1000
  echo "Error: delay_code1_ps out of 0..1000 ps"
end
echo "delay_code1_ps = $&dr1"
meas tran if1_4 when v(in1)=$&vh fall=4
meas tran of1_4 when v(out1)=$&vh fall=1 td=$&if1_4
meas tran if1_5 when v(in1)=$&vh fall=5
meas tran of1_5 when v(out1)=$&vh fall=1 td=$&if1_5
meas tran if1_6 when v(in1)=$&vh fall=6
meas tran of1_6 when v(out1)=$&vh fall=1 td=$&if1_6
let df1 = ((of1_4 - if1_4) + (of1_5 - if1_5) + (of1_6 - if1_6)) / 3 * 1e12
if df1 <= 0 or df1 >= 1000
  echo "Error: delay_fall_code1_ps out of 0..1000 ps"
end
echo "delay_fall_code1_ps = $&df1"
meas tran ir2_4 when v(in2)=$&vh rise=4
meas tran or2_4 when v(out2)=$&vh rise=1 td=$&ir2_4
meas tran ir2_5 when v(in2)=$&vh rise=5
meas tran or2_5 when v(out2)=$&vh rise=1 td=$&ir2_5
meas tran ir2_6 when v(in2)=$&vh rise=6
meas tran or2_6 when v(out2)=$&vh rise=1 td=$&ir2_6
let dr2 = ((or2_4 - ir2_4) + (or2_5 - ir2_5) + (or2_6 - ir2_6)) / 3 * 1e12
if dr2 <= 0 or dr2 >= 1000
  echo "Error: delay_code2_ps out of 0..1000 ps"
end
echo "delay_code2_ps = $&dr2"
meas tran if2_4 when v(in2)=$&vh fall=4
meas tran of2_4 when v(out2)=$&vh fall=1 td=$&if2_4
meas tran if2_5 when v(in2)=$&vh fall=5
meas tran of2_5 when v(out2)=$&vh fall=1 td=$&if2_5
meas tran if2_6 when v(in2)=$&vh fall=6
meas tran of2_6 when v(out2)=$&vh fall=1 td=$&if2_6
let df2 = ((of2_4 - if2_4) + (of2_5 - if2_5) + (of2_6 - if2_6)) / 3 * 1e12
if df2 <= 0 or df2 >= 1000
  echo "Error: delay_fall_code2_ps out of 0..1000 ps"
end
echo "delay_fall_code2_ps = $&df2"
meas tran ir3_4 when v(in3)=$&vh rise=4
meas tran or3_4 when v(out3)=$&vh rise=1 td=$&ir3_4
meas tran ir3_5 when v(in3)=$&vh rise=5
meas tran or3_5 when v(out3)=$&vh rise=1 td=$&ir3_5
meas tran ir3_6 when v(in3)=$&vh rise=6
meas tran or3_6 when v(out3)=$&vh rise=1 td=$&ir3_6
let dr3 = ((or3_4 - ir3_4) + (or3_5 - ir3_5) + (or3_6 - ir3_6)) / 3 * 1e12
if dr3 <= 0 or dr3 >= 1000
  echo "Error: delay_code3_ps out of 0..1000 ps"
end
echo "delay_code3_ps = $&dr3"
meas tran if3_4 when v(in3)=$&vh fall=4
meas tran of3_4 when v(out3)=$&vh fall=1 td=$&if3_4
meas tran if3_5 when v(in3)=$&vh fall=5
meas tran of3_5 when v(out3)=$&vh fall=1 td=$&if3_5
meas tran if3_6 when v(in3)=$&vh fall=6
meas tran of3_6 when v(out3)=$&vh fall=1 td=$&if3_6
let df3 = ((of3_4 - if3_4) + (of3_5 - if3_5) + (of3_6 - if3_6)) / 3 * 1e12
if df3 <= 0 or df3 >= 1000
  echo "Error: delay_fall_code3_ps out of 0..1000 ps"
end
echo "delay_fall_code3_ps = $&df3"
meas tran ir4_4 when v(in4)=$&vh rise=4
meas tran or4_4 when v(out4)=$&vh rise=1 td=$&ir4_4
meas tran ir4_5 when v(in4)=$&vh rise=5
meas tran or4_5 when v(out4)=$&vh rise=1 td=$&ir4_5
meas tran ir4_6 when v(in4)=$&vh rise=6
meas tran or4_6 when v(out4)=$&vh rise=1 td=$&ir4_6
let dr4 = ((or4_4 - ir4_4) + (or4_5 - ir4_5) + (or4_6 - ir4_6)) / 3 * 1e12
if dr4 <= 0 or dr4 >= 1000
  echo "Error: delay_code4_ps out of 0..1000 ps"
end
echo "delay_code4_ps = $&dr4"
meas tran if4_4 when v(in4)=$&vh fall=4
meas tran of4_4 when v(out4)=$&vh fall=1 td=$&if4_4
meas tran if4_5 when v(in4)=$&vh fall=5
meas tran of4_5 when v(out4)=$&vh fall=1 td=$&if4_5
meas tran if4_6 when v(in4)=$&vh fall=6
meas tran of4_6 when v(out4)=$&vh fall=1 td=$&if4_6
let df4 = ((of4_4 - if4_4) + (of4_5 - if4_5) + (of4_6 - if4_6)) / 3 * 1e12
if df4 <= 0 or df4 >= 1000
  echo "Error: delay_fall_code4_ps out of 0..1000 ps"
end
echo "delay_fall_code4_ps = $&df4"
meas tran ir5_4 when v(in5)=$&vh rise=4
meas tran or5_4 when v(out5)=$&vh rise=1 td=$&ir5_4
meas tran ir5_5 when v(in5)=$&vh rise=5
meas tran or5_5 when v(out5)=$&vh rise=1 td=$&ir5_5
meas tran ir5_6 when v(in5)=$&vh rise=6
meas tran or5_6 when v(out5)=$&vh rise=1 td=$&ir5_6
let dr5 = ((or5_4 - ir5_4) + (or5_5 - ir5_5) + (or5_6 - ir5_6)) / 3 * 1e12
if dr5 <= 0 or dr5 >= 1000
  echo "Error: delay_code5_ps out of 0..1000 ps"
end
echo "delay_code5_ps = $&dr5"
meas tran if5_4 when v(in5)=$&vh fall=4
meas tran of5_4 when v(out5)=$&vh fall=1 td=$&if5_4
meas tran if5_5 when v(in5)=$&vh fall=5
meas tran of5_5 when v(out5)=$&vh fall=1 td=$&if5_5
meas tran if5_6 when v(in5)=$&vh fall=6
meas tran of5_6 when v(out5)=$&vh fall=1 td=$&if5_6
let df5 = ((of5_4 - if5_4) + (of5_5 - if5_5) + (of5_6 - if5_6)) / 3 * 1e12
if df5 <= 0 or df5 >= 1000
  echo "Error: delay_fall_code5_ps out of 0..1000 ps"
end
echo "delay_fall_code5_ps = $&df5"
meas tran ir6_4 when v(in6)=$&vh rise=4
meas tran or6_4 when v(out6)=$&vh rise=1 td=$&ir6_4
meas tran ir6_5 when v(in6)=$&vh rise=5
meas tran or6_5 when v(out6)=$&vh rise=1 td=$&ir6_5
meas tran ir6_6 when v(in6)=$&vh rise=6
meas tran or6_6 when v(out6)=$&vh rise=1 td=$&ir6_6
let dr6 = ((or6_4 - ir6_4) + (or6_5 - ir6_5) + (or6_6 - ir6_6)) / 3 * 1e12
if dr6 <= 0 or dr6 >= 1000
  echo "Error: delay_code6_ps out of 0..1000 ps"
end
echo "delay_code6_ps = $&dr6"
meas tran if6_4 when v(in6)=$&vh fall=4
meas tran of6_4 when v(out6)=$&vh fall=1 td=$&if6_4
meas tran if6_5 when v(in6)=$&vh fall=5
meas tran of6_5 when v(out6)=$&vh fall=1 td=$&if6_5
meas tran if6_6 when v(in6)=$&vh fall=6
meas tran of6_6 when v(out6)=$&vh fall=1 td=$&if6_6
let df6 = ((of6_4 - if6_4) + (of6_5 - if6_5) + (of6_6 - if6_6)) / 3 * 1e12
if df6 <= 0 or df6 >= 1000
  echo "Error: delay_fall_code6_ps out of 0..1000 ps"
end
echo "delay_fall_code6_ps = $&df6"
meas tran ir7_4 when v(in7)=$&vh rise=4
meas tran or7_4 when v(out7)=$&vh rise=1 td=$&ir7_4
meas tran ir7_5 when v(in7)=$&vh rise=5
meas tran or7_5 when v(out7)=$&vh rise=1 td=$&ir7_5
meas tran ir7_6 when v(in7)=$&vh rise=6
meas tran or7_6 when v(out7)=$&vh rise=1 td=$&ir7_6
let dr7 = ((or7_4 - ir7_4) + (or7_5 - ir7_5) + (or7_6 - ir7_6)) / 3 * 1e12
if dr7 <= 0 or dr7 >= 1000
  echo "Error: delay_code7_ps out of 0..1000 ps"
end
echo "delay_code7_ps = $&dr7"
meas tran if7_4 when v(in7)=$&vh fall=4
meas tran of7_4 when v(out7)=$&vh fall=1 td=$&if7_4
meas tran if7_5 when v(in7)=$&vh fall=5
meas tran of7_5 when v(out7)=$&vh fall=1 td=$&if7_5
meas tran if7_6 when v(in7)=$&vh fall=6
meas tran of7_6 when v(out7)=$&vh fall=1 td=$&if7_6
let df7 = ((of7_4 - if7_4) + (of7_5 - if7_5) + (of7_6 - if7_6)) / 3 * 1e12
if df7 <= 0 or df7 >= 1000
  echo "Error: delay_fall_code7_ps out of 0..1000 ps"
end
echo "delay_fall_code7_ps = $&df7"
meas tran ir8_4 when v(in8)=$&vh rise=4
meas tran or8_4 when v(out8)=$&vh rise=1 td=$&ir8_4
meas tran ir8_5 when v(in8)=$&vh rise=5
meas tran or8_5 when v(out8)=$&vh rise=1 td=$&ir8_5
meas tran ir8_6 when v(in8)=$&vh rise=6
meas tran or8_6 when v(out8)=$&vh rise=1 td=$&ir8_6
let dr8 = ((or8_4 - ir8_4) + (or8_5 - ir8_5) + (or8_6 - ir8_6)) / 3 * 1e12
if dr8 <= 0 or dr8 >= 1000
  echo "Error: delay_code8_ps out of 0..1000 ps"
end
echo "delay_code8_ps = $&dr8"
meas tran if8_4 when v(in8)=$&vh fall=4
meas tran of8_4 when v(out8)=$&vh fall=1 td=$&if8_4
meas tran if8_5 when v(in8)=$&vh fall=5
meas tran of8_5 when v(out8)=$&vh fall=1 td=$&if8_5
meas tran if8_6 when v(in8)=$&vh fall=6
meas tran of8_6 when v(out8)=$&vh fall=1 td=$&if8_6
let df8 = ((of8_4 - if8_4) + (of8_5 - if8_5) + (of8_6 - if8_6)) / 3 * 1e12
if df8 <= 0 or df8 >= 1000
  echo "Error: delay_fall_code8_ps out of 0..1000 ps"
end
echo "delay_fall_code8_ps = $&df8"
meas tran ir9_4 when v(in9)=$&vh rise=4
meas tran or9_4 when v(out9)=$&vh rise=1 td=$&ir9_4
meas tran ir9_5 when v(in9)=$&vh rise=5
meas tran or9_5 when v(out9)=$&vh rise=1 td=$&ir9_5
meas tran ir9_6 when v(in9)=$&vh rise=6
meas tran or9_6 when v(out9)=$&vh rise=1 td=$&ir9_6
let dr9 = ((or9_4 - ir9_4) + (or9_5 - ir9_5) + (or9_6 - ir9_6)) / 3 * 1e12
if dr9 <= 0 or dr9 >= 1000
  echo "Error: delay_code9_ps out of 0..1000 ps"
end
echo "delay_code9_ps = $&dr9"
meas tran if9_4 when v(in9)=$&vh fall=4
meas tran of9_4 when v(out9)=$&vh fall=1 td=$&if9_4
meas tran if9_5 when v(in9)=$&vh fall=5
meas tran of9_5 when v(out9)=$&vh fall=1 td=$&if9_5
meas tran if9_6 when v(in9)=$&vh fall=6
meas tran of9_6 when v(out9)=$&vh fall=1 td=$&if9_6
let df9 = ((of9_4 - if9_4) + (of9_5 - if9_5) + (of9_6 - if9_6)) / 3 * 1e12
if df9 <= 0 or df9 >= 1000
  echo "Error: delay_fall_code9_ps out of 0..1000 ps"
end
echo "delay_fall_code9_ps = $&df9"
meas tran ir10_4 when v(in10)=$&vh rise=4
meas tran or10_4 when v(out10)=$&vh rise=1 td=$&ir10_4
meas tran ir10_5 when v(in10)=$&vh rise=5
meas tran or10_5 when v(out10)=$&vh rise=1 td=$&ir10_5
meas tran ir10_6 when v(in10)=$&vh rise=6
meas tran or10_6 when v(out10)=$&vh rise=1 td=$&ir10_6
let dr10 = ((or10_4 - ir10_4) + (or10_5 - ir10_5) + (or10_6 - ir10_6)) / 3 * 1e12
if dr10 <= 0 or dr10 >= 1000
  echo "Error: delay_code10_ps out of 0..1000 ps"
end
echo "delay_code10_ps = $&dr10"
meas tran if10_4 when v(in10)=$&vh fall=4
meas tran of10_4 when v(out10)=$&vh fall=1 td=$&if10_4
meas tran if10_5 when v(in10)=$&vh fall=5
meas tran of10_5 when v(out10)=$&vh fall=1 td=$&if10_5
meas tran if10_6 when v(in10)=$&vh fall=6
meas tran of10_6 when v(out10)=$&vh fall=1 td=$&if10_6
let df10 = ((of10_4 - if10_4) + (of10_5 - if10_5) + (of10_6 - if10_6)) / 3 * 1e12
if df10 <= 0 or df10 >= 1000
  echo "Error: delay_fall_code10_ps out of 0..1000 ps"
end
echo "delay_fall_code10_ps = $&df10"
meas tran ir11_4 when v(in11)=$&vh rise=4
meas tran or11_4 when v(out11)=$&vh rise=1 td=$&ir11_4
meas tran ir11_5 when v(in11)=$&vh rise=5
meas tran or11_5 when v(out11)=$&vh rise=1 td=$&ir11_5
meas tran ir11_6 when v(in11)=$&vh rise=6
meas tran or11_6 when v(out11)=$&vh rise=1 td=$&ir11_6
let dr11 = ((or11_4 - ir11_4) + (or11_5 - ir11_5) + (or11_6 - ir11_6)) / 3 * 1e12
if dr11 <= 0 or dr11 >= 1000
  echo "Error: delay_code11_ps out of 0..1000 ps"
end
echo "delay_code11_ps = $&dr11"
meas tran if11_4 when v(in11)=$&vh fall=4
meas tran of11_4 when v(out11)=$&vh fall=1 td=$&if11_4
meas tran if11_5 when v(in11)=$&vh fall=5
meas tran of11_5 when v(out11)=$&vh fall=1 td=$&if11_5
meas tran if11_6 when v(in11)=$&vh fall=6
meas tran of11_6 when v(out11)=$&vh fall=1 td=$&if11_6
let df11 = ((of11_4 - if11_4) + (of11_5 - if11_5) + (of11_6 - if11_6)) / 3 * 1e12
if df11 <= 0 or df11 >= 1000
  echo "Error: delay_fall_code11_ps out of 0..1000 ps"
end
echo "delay_fall_code11_ps = $&df11"
meas tran ir12_4 when v(in12)=$&vh rise=4
meas tran or12_4 when v(out12)=$&vh rise=1 td=$&ir12_4
meas tran ir12_5 when v(in12)=$&vh rise=5
meas tran or12_5 when v(out12)=$&vh rise=1 td=$&ir12_5
meas tran ir12_6 when v(in12)=$&vh rise=6
meas tran or12_6 when v(out12)=$&vh rise=1 td=$&ir12_6
let dr12 = ((or12_4 - ir12_4) + (or12_5 - ir12_5) + (or12_6 - ir12_6)) / 3 * 1e12
if dr12 <= 0 or dr12 >= 1000
  echo "Error: delay_code12_ps out of 0..1000 ps"
end
echo "delay_code12_ps = $&dr12"
meas tran if12_4 when v(in12)=$&vh fall=4
meas tran of12_4 when v(out12)=$&vh fall=1 td=$&if12_4
meas tran if12_5 when v(in12)=$&vh fall=5
meas tran of12_5 when v(out12)=$&vh fall=1 td=$&if12_5
meas tran if12_6 when v(in12)=$&vh fall=6
meas tran of12_6 when v(out12)=$&vh fall=1 td=$&if12_6
let df12 = ((of12_4 - if12_4) + (of12_5 - if12_5) + (of12_6 - if12_6)) / 3 * 1e12
if df12 <= 0 or df12 >= 1000
  echo "Error: delay_fall_code12_ps out of 0..1000 ps"
end
echo "delay_fall_code12_ps = $&df12"
meas tran ir13_4 when v(in13)=$&vh rise=4
meas tran or13_4 when v(out13)=$&vh rise=1 td=$&ir13_4
meas tran ir13_5 when v(in13)=$&vh rise=5
meas tran or13_5 when v(out13)=$&vh rise=1 td=$&ir13_5
meas tran ir13_6 when v(in13)=$&vh rise=6
meas tran or13_6 when v(out13)=$&vh rise=1 td=$&ir13_6
let dr13 = ((or13_4 - ir13_4) + (or13_5 - ir13_5) + (or13_6 - ir13_6)) / 3 * 1e12
if dr13 <= 0 or dr13 >= 1000
  echo "Error: delay_code13_ps out of 0..1000 ps"
end
echo "delay_code13_ps = $&dr13"
meas tran if13_4 when v(in13)=$&vh fall=4
meas tran of13_4 when v(out13)=$&vh fall=1 td=$&if13_4
meas tran if13_5 when v(in13)=$&vh fall=5
meas tran of13_5 when v(out13)=$&vh fall=1 td=$&if13_5
meas tran if13_6 when v(in13)=$&vh fall=6
meas tran of13_6 when v(out13)=$&vh fall=1 td=$&if13_6
let df13 = ((of13_4 - if13_4) + (of13_5 - if13_5) + (of13_6 - if13_6)) / 3 * 1e12
if df13 <= 0 or df13 >= 1000
  echo "Error: delay_fall_code13_ps out of 0..1000 ps"
end
echo "delay_fall_code13_ps = $&df13"
meas tran ir14_4 when v(in14)=$&vh rise=4
meas tran or14_4 when v(out14)=$&vh rise=1 td=$&ir14_4
meas tran ir14_5 when v(in14)=$&vh rise=5
meas tran or14_5 when v(out14)=$&vh rise=1 td=$&ir14_5
meas tran ir14_6 when v(in14)=$&vh rise=6
meas tran or14_6 when v(out14)=$&vh rise=1 td=$&ir14_6
let dr14 = ((or14_4 - ir14_4) + (or14_5 - ir14_5) + (or14_6 - ir14_6)) / 3 * 1e12
if dr14 <= 0 or dr14 >= 1000
  echo "Error: delay_code14_ps out of 0..1000 ps"
end
echo "delay_code14_ps = $&dr14"
meas tran if14_4 when v(in14)=$&vh fall=4
meas tran of14_4 when v(out14)=$&vh fall=1 td=$&if14_4
meas tran if14_5 when v(in14)=$&vh fall=5
meas tran of14_5 when v(out14)=$&vh fall=1 td=$&if14_5
meas tran if14_6 when v(in14)=$&vh fall=6
meas tran of14_6 when v(out14)=$&vh fall=1 td=$&if14_6
let df14 = ((of14_4 - if14_4) + (of14_5 - if14_5) + (of14_6 - if14_6)) / 3 * 1e12
if df14 <= 0 or df14 >= 1000
  echo "Error: delay_fall_code14_ps out of 0..1000 ps"
end
echo "delay_fall_code14_ps = $&df14"
meas tran ir15_4 when v(in15)=$&vh rise=4
meas tran or15_4 when v(out15)=$&vh rise=1 td=$&ir15_4
meas tran ir15_5 when v(in15)=$&vh rise=5
meas tran or15_5 when v(out15)=$&vh rise=1 td=$&ir15_5
meas tran ir15_6 when v(in15)=$&vh rise=6
meas tran or15_6 when v(out15)=$&vh rise=1 td=$&ir15_6
let dr15 = ((or15_4 - ir15_4) + (or15_5 - ir15_5) + (or15_6 - ir15_6)) / 3 * 1e12
if dr15 <= 0 or dr15 >= 1000
  echo "Error: delay_code15_ps out of 0..1000 ps"
end
echo "delay_code15_ps = $&dr15"
meas tran if15_4 when v(in15)=$&vh fall=4
meas tran of15_4 when v(out15)=$&vh fall=1 td=$&if15_4
meas tran if15_5 when v(in15)=$&vh fall=5
meas tran of15_5 when v(out15)=$&vh fall=1 td=$&if15_5
meas tran if15_6 when v(in15)=$&vh fall=6
meas tran of15_6 when v(out15)=$&vh fall=1 td=$&if15_6
let df15 = ((of15_4 - if15_4) + (of15_5 - if15_5) + (of15_6 - if15_6)) / 3 * 1e12
if df15 <= 0 or df15 >= 1000
  echo "Error: delay_fall_code15_ps out of 0..1000 ps"
end
echo "delay_fall_code15_ps = $&df15"
.endc
