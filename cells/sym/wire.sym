v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=parax_cap
format="@name @pinlist VSS \{0.15f*cscale*wirescale\}"
template="name=C1"}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -5 10 5 10 {}
L 4 -5 14 5 14 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=in}
