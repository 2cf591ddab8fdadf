v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VDD dir=inout}
L 4 -80 -90 -60 -90 {}
T {VDD} -55 -98 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSS dir=inout}
L 4 -80 -70 -60 -70 {}
T {VSS} -55 -78 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=code0 dir=in}
L 4 -80 -50 -60 -50 {}
T {code0} -55 -58 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=code1 dir=in}
L 4 -80 -30 -60 -30 {}
T {code1} -55 -38 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=code2 dir=in}
L 4 -80 -10 -60 -10 {}
T {code2} -55 -18 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=code3 dir=in}
L 4 -80 10 -60 10 {}
T {code3} -55 2 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code4 dir=in}
L 4 -80 30 -60 30 {}
T {code4} -55 22 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code5 dir=in}
L 4 -80 50 -60 50 {}
T {code5} -55 42 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ref dir=in}
L 4 -80 70 -60 70 {}
T {ref} -55 62 0 0 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=out dir=out}
L 4 80 90 60 90 {}
T {out} 55 82 0 1 0.15 0.15 {}
T {@symname} 0 -130 0 0 0.2 0.2 {}
T {@name} 0 115 0 0 0.2 0.2 {}
