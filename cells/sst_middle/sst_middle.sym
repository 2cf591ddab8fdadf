v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -240 60 -240 {}
L 4 -60 240 60 240 {}
L 4 -60 -240 -60 240 {}
L 4 60 -240 60 240 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=VDD dir=inout}
L 4 -80 -220 -60 -220 {}
T {VDD} -55 -228 0 0 0.15 0.15 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=VSS dir=inout}
L 4 -80 -200 -60 -200 {}
T {VSS} -55 -208 0 0 0.15 0.15 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=hi dir=in}
L 4 -80 -180 -60 -180 {}
T {hi} -55 -188 0 0 0.15 0.15 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=hi_b dir=in}
L 4 -80 -160 -60 -160 {}
T {hi_b} -55 -168 0 0 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=lo dir=in}
L 4 -80 -140 -60 -140 {}
T {lo} -55 -148 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=lo_b dir=in}
L 4 -80 -120 -60 -120 {}
T {lo_b} -55 -128 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=trim_hi0 dir=in}
L 4 -80 -100 -60 -100 {}
T {trim_hi0} -55 -108 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=trim_hi1 dir=in}
L 4 -80 -80 -60 -80 {}
T {trim_hi1} -55 -88 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=trim_hi2 dir=in}
L 4 -80 -60 -60 -60 {}
T {trim_hi2} -55 -68 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim_hi3 dir=in}
L 4 -80 -40 -60 -40 {}
T {trim_hi3} -55 -48 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim_hi4 dir=in}
L 4 -80 -20 -60 -20 {}
T {trim_hi4} -55 -28 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim_lo0 dir=in}
L 4 -80 0 -60 0 {}
T {trim_lo0} -55 -8 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim_lo1 dir=in}
L 4 -80 20 -60 20 {}
T {trim_lo1} -55 12 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim_lo2 dir=in}
L 4 -80 40 -60 40 {}
T {trim_lo2} -55 32 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim_lo3 dir=in}
L 4 -80 60 -60 60 {}
T {trim_lo3} -55 52 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=trim_lo4 dir=in}
L 4 -80 80 -60 80 {}
T {trim_lo4} -55 72 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=zc0 dir=in}
L 4 -80 100 -60 100 {}
T {zc0} -55 92 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=zc1 dir=in}
L 4 -80 120 -60 120 {}
T {zc1} -55 112 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=zc2 dir=in}
L 4 -80 140 -60 140 {}
T {zc2} -55 132 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=zc3 dir=in}
L 4 -80 160 -60 160 {}
T {zc3} -55 152 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=bp dir=in}
L 4 -80 180 -60 180 {}
T {bp} -55 172 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=bn dir=in}
L 4 -80 200 -60 200 {}
T {bn} -55 192 0 0 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=out dir=out}
L 4 80 220 60 220 {}
T {out} 55 212 0 1 0.15 0.15 {}
T {@symname} 0 -260 0 0 0.2 0.2 {}
T {@name} 0 245 0 0 0.2 0.2 {}
