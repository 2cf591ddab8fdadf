v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -108 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -88 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pu_b dir=in}
L 4 -80 -60 -60 -60 {}
T {pu_b} -55 -68 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pd dir=in}
L 4 -80 -40 -60 -40 {}
T {pd} -55 -48 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=zc0 dir=in}
L 4 -80 -20 -60 -20 {}
T {zc0} -55 -28 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=zc1 dir=in}
L 4 -80 0 -60 0 {}
T {zc1} -55 -8 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=zc2 dir=in}
L 4 -80 20 -60 20 {}
T {zc2} -55 12 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=zc3 dir=in}
L 4 -80 40 -60 40 {}
T {zc3} -55 32 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bp dir=in}
L 4 -80 60 -60 60 {}
T {bp} -55 52 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bn dir=in}
L 4 -80 80 -60 80 {}
T {bn} -55 72 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=out dir=out}
L 4 80 100 60 100 {}
T {out} 55 92 0 1 0.15 0.15 {}
T {@symname} 0 -140 0 0 0.2 0.2 {}
T {@name} 0 125 0 0 0.2 0.2 {}
