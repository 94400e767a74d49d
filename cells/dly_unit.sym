v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=N dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {N} -55 -26 0 0 0.2 0.2 {}
T {G} -55 -6 0 0 0.2 0.2 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 45 0 0 0.25 0.25 {}
