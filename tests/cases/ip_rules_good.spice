* A clean leaf: kit devices, a wire estimate, and one of the project's own subcircuits.
.subckt good_inv A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XR1 A n1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
Cw_Y Y VSS 2f
.ends
.subckt good_top A Y VDD VSS
X1 A Y VDD VSS good_inv
Rw_A A A2 5
.ends
