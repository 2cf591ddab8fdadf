v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -5 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 15 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=msb dir=in}
L 4 -80 40 -60 40 {}
T {msb} -55 35 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=lsb dir=in}
L 4 -80 60 -60 60 {}
T {lsb} -55 55 0 0 0.12 0.12 {}
B 5 77.5 77.5 82.5 82.5 {name=d00 dir=out}
L 4 80 80 60 80 {}
T {d00} 55 75 0 1 0.12 0.12 {}
B 5 77.5 97.5 82.5 102.5 {name=d01 dir=out}
L 4 80 100 60 100 {}
T {d01} 55 95 0 1 0.12 0.12 {}
B 5 77.5 117.5 82.5 122.5 {name=d10 dir=out}
L 4 80 120 60 120 {}
T {d10} 55 115 0 1 0.12 0.12 {}
B 5 77.5 137.5 82.5 142.5 {name=d11 dir=out}
L 4 80 140 60 140 {}
T {d11} 55 135 0 1 0.12 0.12 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {@symname} 0 165 0 0 0.2 0.2 {}
