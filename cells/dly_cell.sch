v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_cell: the clock buffer of clk_buf with a switched capacitive load. OUT = IN delayed; code S3..S0 (S3 MSB), 0 = least delay.
Ports IN S3 S2 S1 S0 OUT VDD VSS.
Chain: three copies of clk_buf's devices, same sizes (A stage Wn 1 / Wp 2.75, B stage Wn 3 / Wp 7.5 in two fingers, L 0.15):
IN -> A1 -> N1 -> B1 -> N2 -> A2 -> N3 -> B2 -> N4 -> A3 -> N5 -> B3 -> OUT. The insertion delay tracks clk_buf.
Load: a 4-bit binary bank on each of N1, N2, N3, N4. Unit branch = nfet switch W 0.42 L 0.15 (gate = S bit) in series with
a PMOS gate capacitor (gate on the branch node; source, drain and well at VDD, so it stays inverted over the 0..VDD-Vtn swing
that the nfet passes). Bit k is 2^k identical unit branches (switch and capacitor both mult 2^k), so every branch has the same
switch-conductance to capacitance ratio and the weights are binary by construction. Switches drawn as one device in 2^k fingers
made the 7->8 step 26.5 ps at ss (docs/notes/clk-dly-finger-switches.md).
Why the switch is small: an nfet passes a rising node fully but a falling one only below VDD-Vtn, and its overdrive at the
50% point (VDD/2 - Vtn) is smaller at the slow corner, so it couples less of its capacitor there. That offsets the weaker
drive of the slow corner; with a stronger switch the range spreads more over corners (W 0.55 per unit: ss/ff range 1.25;
W 0.42: 1.10). The gate capacitor's oxide is thicker at ss, which helps the same way (a MIM capacitor grows at ss instead).
Edges: an nfet-switched load slows mainly the edge on which its node rises, so the rising OUT edge is set by N2, N4 (B stage
outputs, rising) and the falling OUT edge by N1, N3 (A stage outputs, rising when IN falls). Capacitor units: 1.13 x 1.13 um
on N2, N4 (B drives 3x more), 0.56 x 0.56 um on N1, N3; both edges then move by about 19 ps a code.
Spread over four nodes so that no node adds more than about 80 ps and every edge settles within the 500 ps half period.
Cw_*: estimated wire loads, 2 fF each = about 10 um of metal 1-2 at 0.2 fF/um: OUT (to the slicer clocks, its own bit's
column) and the four loaded nodes (each runs along its bank of four switches).} -420 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MA1P L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MA1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=N1}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MB1P L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MB1N L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=N1}
C {lab_pin.sym} 220 -30 0 0 {name=l14 lab=N2}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=N2}
C {lab_pin.sym} 180 60 0 0 {name=l16 lab=N1}
C {lab_pin.sym} 220 60 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MA2P L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MA2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -60 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=N3}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=N3}
C {lab_pin.sym} 380 60 0 0 {name=l26 lab=N2}
C {lab_pin.sym} 420 60 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MB2P L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MB2N L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -60 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l33 lab=N3}
C {lab_pin.sym} 620 -30 0 0 {name=l34 lab=N4}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=N4}
C {lab_pin.sym} 580 60 0 0 {name=l36 lab=N3}
C {lab_pin.sym} 620 60 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 90 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MA3P L=0.15 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MA3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 -60 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l43 lab=N4}
C {lab_pin.sym} 820 -30 0 0 {name=l44 lab=N5}
C {lab_pin.sym} 820 30 0 0 {name=l45 lab=N5}
C {lab_pin.sym} 780 60 0 0 {name=l46 lab=N4}
C {lab_pin.sym} 820 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MB3P L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MB3N L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1020 -60 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 980 -60 0 0 {name=l53 lab=N5}
C {lab_pin.sym} 1020 -30 0 0 {name=l54 lab=OUT}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 980 60 0 0 {name=l56 lab=N5}
C {lab_pin.sym} 1020 60 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 90 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS1_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l101 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l102 lab=S0}
C {lab_pin.sym} 20 300 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l104 lab=C1_0}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MC1_0 L=0.56 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l106 lab=C1_0}
C {lab_pin.sym} 20 420 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 20 450 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MS1_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l111 lab=N1}
C {lab_pin.sym} 130 300 0 0 {name=l112 lab=S1}
C {lab_pin.sym} 170 300 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 170 330 0 0 {name=l114 lab=C1_1}
C {sky130_fd_pr/pfet_01v8.sym} 150 420 0 0 {name=MC1_1 L=0.56 W=0.56 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 390 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 130 420 0 0 {name=l116 lab=C1_1}
C {lab_pin.sym} 170 420 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 170 450 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS1_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l121 lab=N1}
C {lab_pin.sym} 280 300 0 0 {name=l122 lab=S2}
C {lab_pin.sym} 320 300 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 320 330 0 0 {name=l124 lab=C1_2}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MC1_2 L=0.56 W=0.56 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 280 420 0 0 {name=l126 lab=C1_2}
C {lab_pin.sym} 320 420 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 320 450 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MS1_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l131 lab=N1}
C {lab_pin.sym} 430 300 0 0 {name=l132 lab=S3}
C {lab_pin.sym} 470 300 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 470 330 0 0 {name=l134 lab=C1_3}
C {sky130_fd_pr/pfet_01v8.sym} 450 420 0 0 {name=MC1_3 L=0.56 W=0.56 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 390 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 430 420 0 0 {name=l136 lab=C1_3}
C {lab_pin.sym} 470 420 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 470 450 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MS3_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l201 lab=N3}
C {lab_pin.sym} 680 300 0 0 {name=l202 lab=S0}
C {lab_pin.sym} 720 300 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 720 330 0 0 {name=l204 lab=C3_0}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MC3_0 L=0.56 W=0.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 680 420 0 0 {name=l206 lab=C3_0}
C {lab_pin.sym} 720 420 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 720 450 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MS3_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 270 0 0 {name=l211 lab=N3}
C {lab_pin.sym} 830 300 0 0 {name=l212 lab=S1}
C {lab_pin.sym} 870 300 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 870 330 0 0 {name=l214 lab=C3_1}
C {sky130_fd_pr/pfet_01v8.sym} 850 420 0 0 {name=MC3_1 L=0.56 W=0.56 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 390 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 830 420 0 0 {name=l216 lab=C3_1}
C {lab_pin.sym} 870 420 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 870 450 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MS3_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l221 lab=N3}
C {lab_pin.sym} 980 300 0 0 {name=l222 lab=S2}
C {lab_pin.sym} 1020 300 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1020 330 0 0 {name=l224 lab=C3_2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MC3_2 L=0.56 W=0.56 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 980 420 0 0 {name=l226 lab=C3_2}
C {lab_pin.sym} 1020 420 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 1020 450 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=MS3_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 270 0 0 {name=l231 lab=N3}
C {lab_pin.sym} 1130 300 0 0 {name=l232 lab=S3}
C {lab_pin.sym} 1170 300 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1170 330 0 0 {name=l234 lab=C3_3}
C {sky130_fd_pr/pfet_01v8.sym} 1150 420 0 0 {name=MC3_3 L=0.56 W=0.56 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 390 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1130 420 0 0 {name=l236 lab=C3_3}
C {lab_pin.sym} 1170 420 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1170 450 0 0 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS2_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l301 lab=N2}
C {lab_pin.sym} -20 600 0 0 {name=l302 lab=S0}
C {lab_pin.sym} 20 600 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l304 lab=C2_0}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MC2_0 L=1.13 W=1.13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l306 lab=C2_0}
C {lab_pin.sym} 20 720 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 600 0 0 {name=MS2_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 570 0 0 {name=l311 lab=N2}
C {lab_pin.sym} 130 600 0 0 {name=l312 lab=S1}
C {lab_pin.sym} 170 600 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 170 630 0 0 {name=l314 lab=C2_1}
C {sky130_fd_pr/pfet_01v8.sym} 150 720 0 0 {name=MC2_1 L=1.13 W=1.13 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 690 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 130 720 0 0 {name=l316 lab=C2_1}
C {lab_pin.sym} 170 720 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 170 750 0 0 {name=l318 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MS2_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l321 lab=N2}
C {lab_pin.sym} 280 600 0 0 {name=l322 lab=S2}
C {lab_pin.sym} 320 600 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l324 lab=C2_2}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=MC2_2 L=1.13 W=1.13 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 280 720 0 0 {name=l326 lab=C2_2}
C {lab_pin.sym} 320 720 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 320 750 0 0 {name=l328 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=MS2_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l331 lab=N2}
C {lab_pin.sym} 430 600 0 0 {name=l332 lab=S3}
C {lab_pin.sym} 470 600 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 470 630 0 0 {name=l334 lab=C2_3}
C {sky130_fd_pr/pfet_01v8.sym} 450 720 0 0 {name=MC2_3 L=1.13 W=1.13 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 690 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 430 720 0 0 {name=l336 lab=C2_3}
C {lab_pin.sym} 470 720 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 470 750 0 0 {name=l338 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MS4_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l401 lab=N4}
C {lab_pin.sym} 680 600 0 0 {name=l402 lab=S0}
C {lab_pin.sym} 720 600 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 720 630 0 0 {name=l404 lab=C4_0}
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=MC4_0 L=1.13 W=1.13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 680 720 0 0 {name=l406 lab=C4_0}
C {lab_pin.sym} 720 720 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 720 750 0 0 {name=l408 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=MS4_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 570 0 0 {name=l411 lab=N4}
C {lab_pin.sym} 830 600 0 0 {name=l412 lab=S1}
C {lab_pin.sym} 870 600 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 870 630 0 0 {name=l414 lab=C4_1}
C {sky130_fd_pr/pfet_01v8.sym} 850 720 0 0 {name=MC4_1 L=1.13 W=1.13 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 690 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 830 720 0 0 {name=l416 lab=C4_1}
C {lab_pin.sym} 870 720 0 0 {name=l417 lab=VDD}
C {lab_pin.sym} 870 750 0 0 {name=l418 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MS4_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l421 lab=N4}
C {lab_pin.sym} 980 600 0 0 {name=l422 lab=S2}
C {lab_pin.sym} 1020 600 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 1020 630 0 0 {name=l424 lab=C4_2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MC4_2 L=1.13 W=1.13 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 980 720 0 0 {name=l426 lab=C4_2}
C {lab_pin.sym} 1020 720 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 1020 750 0 0 {name=l428 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 600 0 0 {name=MS4_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 570 0 0 {name=l431 lab=N4}
C {lab_pin.sym} 1130 600 0 0 {name=l432 lab=S3}
C {lab_pin.sym} 1170 600 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 1170 630 0 0 {name=l434 lab=C4_3}
C {sky130_fd_pr/pfet_01v8.sym} 1150 720 0 0 {name=MC4_3 L=1.13 W=1.13 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 690 0 0 {name=l435 lab=VDD}
C {lab_pin.sym} 1130 720 0 0 {name=l436 lab=C4_3}
C {lab_pin.sym} 1170 720 0 0 {name=l437 lab=VDD}
C {lab_pin.sym} 1170 750 0 0 {name=l438 lab=VDD}
C {capa.sym} 1300 0 0 0 {name=Cw_OUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -30 0 0 {name=l501 lab=OUT}
C {lab_pin.sym} 1300 30 0 0 {name=l502 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=Cw_N1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l503 lab=N1}
C {lab_pin.sym} 1400 30 0 0 {name=l504 lab=VSS}
C {capa.sym} 1500 0 0 0 {name=Cw_N2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -30 0 0 {name=l505 lab=N2}
C {lab_pin.sym} 1500 30 0 0 {name=l506 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=Cw_N3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l507 lab=N3}
C {lab_pin.sym} 1600 30 0 0 {name=l508 lab=VSS}
C {capa.sym} 1700 0 0 0 {name=Cw_N4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -30 0 0 {name=l509 lab=N4}
C {lab_pin.sym} 1700 30 0 0 {name=l510 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=S3}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=S2}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=S1}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=S0}
C {opin.sym} 1300 -300 0 0 {name=p6 lab=OUT}
C {iopin.sym} 1300 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1300 -220 0 0 {name=p8 lab=VSS}
