v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
L 4 -80 -10 -60 -10 {}
T {VSS} -55 -18 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pad dir=inout}
L 4 -80 10 -60 10 {}
T {pad} -55 2 0 0 0.15 0.15 {}
T {@symname} 0 -50 0 0 0.2 0.2 {}
T {@name} 0 35 0 0 0.2 0.2 {}
