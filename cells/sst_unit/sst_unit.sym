v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -68 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -48 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=up_b dir=in}
L 4 -80 -20 -60 -20 {}
T {up_b} -55 -28 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dn dir=in}
L 4 -80 0 -60 0 {}
T {dn} -55 -8 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bp dir=in}
L 4 -80 20 -60 20 {}
T {bp} -55 12 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bn dir=in}
L 4 -80 40 -60 40 {}
T {bn} -55 32 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=out dir=out}
L 4 80 60 60 60 {}
T {out} 55 52 0 1 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.2 0.2 {}
T {@name} 0 85 0 0 0.2 0.2 {}
