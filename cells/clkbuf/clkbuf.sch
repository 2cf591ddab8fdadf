v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Ni1p model=pmos_lvt nfin=14 l=20n}
T {14/14 fins: FO3.4 into the output stage} -20 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=Ni1n model=nmos_lvt nfin=14 l=20n}
T {14 fins as the pmos: threshold near VDD/2, 50.4 to 51.7% duty from a 50% source} 240 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 0 0 0 {name=Ni2p model=pmos_lvt nfin=50 l=20n}
T {50/44 fins: 56 to 69 gate fins and 10 fF of wire, 21 ps 20-80 at ss with the wires doubled} 500 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Ni2n model=nmos_lvt nfin=44 l=20n}
T {50/44 fins: 56 to 69 gate fins and 10 fF of wire, 21 ps 20-80 at ss with the wires doubled} 760 40 0 0 0.15 0.15 {}
C {iopin.sym} 0 400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 400 0 0 {name=p3 lab=a}
C {opin.sym} 360 400 0 0 {name=p4 lab=y}
C {sym/wire.sym} 0 600 0 0 {name=C1}
C {sym/wire.sym} 160 600 0 0 {name=C2}
C {sym/wire.sym} 320 600 0 0 {name=C3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 0 600 0 0 {name=l17 lab=a}
C {lab_pin.sym} 160 600 0 0 {name=l18 lab=x}
C {lab_pin.sym} 320 600 0 0 {name=l19 lab=y}
