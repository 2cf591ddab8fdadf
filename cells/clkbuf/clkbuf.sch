v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Ni1p model=pmos_lvt nfin=4 l=20n}
T {4/4 fins: FO3 into the output stage, light load on the source} -20 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=Ni1n model=nmos_lvt nfin=4 l=20n}
T {4 fins as the pmos: the threshold near VDD/2 keeps 50% duty} 240 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 0 0 0 {name=Ni2p model=pmos_lvt nfin=12 l=20n}
T {10/12 fins: about 80 fins of clock gates and wire at 10 ps} 500 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Ni2n model=nmos_lvt nfin=10 l=20n}
T {10/12 fins: about 80 fins of clock gates and wire at 10 ps} 760 40 0 0 0.15 0.15 {}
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
