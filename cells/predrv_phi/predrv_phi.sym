v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
L 4 -80 -40 -60 -40 {}
T {VDD} -55 -48 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
T {VSS} -55 -28 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
L 4 -80 0 -60 0 {}
T {a} -55 -8 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=y dir=out}
L 4 80 20 60 20 {}
T {y} 55 12 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=yb dir=out}
L 4 80 40 60 40 {}
T {yb} 55 32 0 1 0.15 0.15 {}
T {@symname} 0 -80 0 0 0.2 0.2 {}
T {@name} 0 65 0 0 0.2 0.2 {}
