v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 220 {}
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
B 5 -82.5 77.5 -77.5 82.5 {name=d2 dir=in}
L 4 -80 80 -60 80 {}
T {d2} -55 75 0 0 0.12 0.12 {}
B 5 -82.5 97.5 -77.5 102.5 {name=d3 dir=in}
L 4 -80 100 -60 100 {}
T {d3} -55 95 0 0 0.12 0.12 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ck0 dir=in}
L 4 -80 120 -60 120 {}
T {ck0} -55 115 0 0 0.12 0.12 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ck90 dir=in}
L 4 -80 140 -60 140 {}
T {ck90} -55 135 0 0 0.12 0.12 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ck180 dir=in}
L 4 -80 160 -60 160 {}
T {ck180} -55 155 0 0 0.12 0.12 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ck270 dir=in}
L 4 -80 180 -60 180 {}
T {ck270} -55 175 0 0 0.12 0.12 {}
B 5 77.5 197.5 82.5 202.5 {name=q dir=out}
L 4 80 200 60 200 {}
T {q} 55 195 0 1 0.12 0.12 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {@symname} 0 225 0 0 0.2 0.2 {}
