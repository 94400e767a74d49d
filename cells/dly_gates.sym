v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=S4 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S3 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=S1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=S0 dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=G4 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=G3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=G2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=G1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=G0 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {S4} -55 -66 0 0 0.2 0.2 {}
T {S3} -55 -46 0 0 0.2 0.2 {}
T {S2} -55 -26 0 0 0.2 0.2 {}
T {S1} -55 -6 0 0 0.2 0.2 {}
T {S0} -55 14 0 0 0.2 0.2 {}
T {G4} 55 -66 0 1 0.2 0.2 {}
T {G3} 55 -46 0 1 0.2 0.2 {}
T {G2} 55 -26 0 1 0.2 0.2 {}
T {G1} 55 -6 0 1 0.2 0.2 {}
T {G0} 55 14 0 1 0.2 0.2 {}
T {VDD} 55 54 0 1 0.2 0.2 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -50 -110 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.25 0.25 {}
