v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/nfet.sym} 0 0 0 0 {name=Nesd model=nmos_lvt nfin=40 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=VSS}
T {gate-grounded clamp} 120 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 120 0 0 {name=Cpad value="\{149f*cscale\}" m=1}
C {lab_pin.sym} 0 90 0 0 {name=l5 sel=true lab=pad}
C {lab_pin.sym} 0 150 0 0 {name=l6 sel=true lab=VSS}
T {pad and bond, 150 fF at the pad with the clamp} 120 110 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 240 0 0 {name=C1}
C {lab_pin.sym} -300 240 0 0 {name=l7 sel=true lab=pad}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 40 0 0 {name=p2 lab=pad}
