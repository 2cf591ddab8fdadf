v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -5 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 15 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=d0 dir=in}
L 4 -80 40 -60 40 {}
T {d0} -55 35 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=d1 dir=in}
L 4 -80 60 -60 60 {}
T {d1} -55 55 0 0 0.12 0.12 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ck dir=in}
L 4 -80 80 -60 80 {}
T {ck} -55 75 0 0 0.12 0.12 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ckb dir=in}
L 4 -80 100 -60 100 {}
T {ckb} -55 95 0 0 0.12 0.12 {}
B 5 77.5 117.5 82.5 122.5 {name=q dir=out}
L 4 80 120 60 120 {}
T {q} 55 115 0 1 0.12 0.12 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {@symname} 0 145 0 0 0.2 0.2 {}
