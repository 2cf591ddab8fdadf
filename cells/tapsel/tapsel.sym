v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
L 4 -80 -50 -60 -50 {}
T {VDD} -55 -58 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
L 4 -80 -30 -60 -30 {}
T {VSS} -55 -38 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=main dir=in}
L 4 -80 -10 -60 -10 {}
T {main} -55 -18 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=post dir=in}
L 4 -80 10 -60 10 {}
T {post} -55 2 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sel dir=in}
L 4 -80 30 -60 30 {}
T {sel} -55 22 0 0 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=y dir=out}
L 4 80 50 60 50 {}
T {y} 55 42 0 1 0.15 0.15 {}
T {@symname} 0 -90 0 0 0.2 0.2 {}
T {@name} 0 75 0 0 0.2 0.2 {}
