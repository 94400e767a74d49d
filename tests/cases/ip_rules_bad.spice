* A leaf with one forbidden element where the marker stands (the test puts it in).
.subckt bad_leaf a b c d in out vctl vx VDD VSS
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
* ELEMENT
.ends
