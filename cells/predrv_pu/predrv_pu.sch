v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Nyb0p model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=yb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=VDD}
T {input inverter, drives 36 fins at fan-out 3.6; its P/N split sets the rising against the falling delay} 120 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 120 0 0 {name=Nyb0n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 sel=true lab=yb0}
C {lab_pin.sym} -20 120 0 0 {name=l6 sel=true lab=a}
C {lab_pin.sym} 20 150 0 0 {name=l7 sel=true lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l8 sel=true lab=VSS}
T {input inverter, drives 36 fins at fan-out 3.6; its P/N split sets the rising against the falling delay} 120 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 240 0 0 {name=Nyb1p model=pmos_lvt nfin=22 l=20n}
C {lab_pin.sym} 20 210 0 0 {name=l9 sel=true lab=yb1}
C {lab_pin.sym} -20 240 0 0 {name=l10 sel=true lab=yb0}
C {lab_pin.sym} 20 270 0 0 {name=l11 sel=true lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l12 sel=true lab=VDD}
T {drives 125 fins at fan-out 3.5; its P/N split sets the rising against the falling delay} 120 230 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 360 0 0 {name=Nyb1n model=nmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 20 330 0 0 {name=l13 sel=true lab=yb1}
C {lab_pin.sym} -20 360 0 0 {name=l14 sel=true lab=yb0}
C {lab_pin.sym} 20 390 0 0 {name=l15 sel=true lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l16 sel=true lab=VSS}
T {drives 125 fins at fan-out 3.5; its P/N split sets the rising against the falling delay} 120 350 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=Nyb2p model=pmos_lvt nfin=70 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l17 sel=true lab=yb2}
C {lab_pin.sym} -20 480 0 0 {name=l18 sel=true lab=yb1}
C {lab_pin.sym} 20 510 0 0 {name=l19 sel=true lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l20 sel=true lab=VDD}
T {drives 610 fins at fan-out 4.9} 120 470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=Nyb2n model=nmos_lvt nfin=55 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l21 sel=true lab=yb2}
C {lab_pin.sym} -20 600 0 0 {name=l22 sel=true lab=yb1}
C {lab_pin.sym} 20 630 0 0 {name=l23 sel=true lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l24 sel=true lab=VSS}
T {drives 610 fins at fan-out 4.9} 120 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 720 0 0 {name=Nyb3p model=pmos_lvt nfin=342 l=20n}
C {lab_pin.sym} 20 690 0 0 {name=l25 sel=true lab=yb3}
C {lab_pin.sym} -20 720 0 0 {name=l26 sel=true lab=yb2}
C {lab_pin.sym} 20 750 0 0 {name=l27 sel=true lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l28 sel=true lab=VDD}
T {drives 1700 fins at fan-out 2.8} 120 710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 840 0 0 {name=Nyb3n model=nmos_lvt nfin=268 l=20n}
C {lab_pin.sym} 20 810 0 0 {name=l29 sel=true lab=yb3}
C {lab_pin.sym} -20 840 0 0 {name=l30 sel=true lab=yb2}
C {lab_pin.sym} 20 870 0 0 {name=l31 sel=true lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l32 sel=true lab=VSS}
T {drives 1700 fins at fan-out 2.8} 120 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 960 0 0 {name=Nyb4p model=pmos_lvt nfin=1001 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l33 sel=true lab=yb}
C {lab_pin.sym} -20 960 0 0 {name=l34 sel=true lab=yb3}
C {lab_pin.sym} 20 990 0 0 {name=l35 sel=true lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l36 sel=true lab=VDD}
T {drives pu_b, about 1,830 fins of PMOS switch gate, at fan-out 1.2; P and N trimmed so that pu_b keeps time with the other gate nets at every corner} 120 950 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1080 0 0 {name=Nyb4n model=nmos_lvt nfin=699 l=20n}
C {lab_pin.sym} 20 1050 0 0 {name=l37 sel=true lab=yb}
C {lab_pin.sym} -20 1080 0 0 {name=l38 sel=true lab=yb3}
C {lab_pin.sym} 20 1110 0 0 {name=l39 sel=true lab=VSS}
C {lab_pin.sym} 20 1080 0 0 {name=l40 sel=true lab=VSS}
T {drives pu_b, about 1,830 fins of PMOS switch gate, at fan-out 1.2; P and N trimmed so that pu_b keeps time with the other gate nets at every corner} 120 1070 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 1320 0 0 {name=C1}
C {lab_pin.sym} -300 1320 0 0 {name=l41 sel=true lab=a}
C {sym/wire.sym} -300 1440 0 0 {name=C2}
C {lab_pin.sym} -300 1440 0 0 {name=l42 sel=true lab=yb0}
C {sym/wire.sym} -300 1560 0 0 {name=C3}
C {lab_pin.sym} -300 1560 0 0 {name=l43 sel=true lab=yb1}
C {sym/wire.sym} -300 1680 0 0 {name=C4}
C {lab_pin.sym} -300 1680 0 0 {name=l44 sel=true lab=yb2}
C {sym/wire.sym} -300 1800 0 0 {name=C5}
C {lab_pin.sym} -300 1800 0 0 {name=l45 sel=true lab=yb3}
C {sym/wire.sym} -300 1920 0 0 {name=C6}
C {lab_pin.sym} -300 1920 0 0 {name=l46 sel=true lab=yb}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=a}
C {opin.sym} -600 120 0 0 {name=p4 lab=yb}
