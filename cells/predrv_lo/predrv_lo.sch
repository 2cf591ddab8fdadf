v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/nfet.sym} 0 0 0 0 {name=Ny0n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=y0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=VSS}
T {always-on pass gate in place of an inverter delay; with the 23 fins behind it, its resistance sets this half's delay} 120 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 120 0 0 {name=Ny0p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 sel=true lab=y0}
C {lab_pin.sym} -20 120 0 0 {name=l6 sel=true lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l7 sel=true lab=a}
C {lab_pin.sym} 20 120 0 0 {name=l8 sel=true lab=VDD}
T {always-on pass gate in place of an inverter delay; with the 23 fins behind it, its resistance sets this half's delay} 120 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 240 0 0 {name=Ny1p model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 210 0 0 {name=l9 sel=true lab=y1}
C {lab_pin.sym} -20 240 0 0 {name=l10 sel=true lab=y0}
C {lab_pin.sym} 20 270 0 0 {name=l11 sel=true lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l12 sel=true lab=VDD}
T {drives 74 fins at fan-out 3.2; its P/N split sets the rising against the falling delay} 120 230 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 360 0 0 {name=Ny1n model=nmos_lvt nfin=11 l=20n}
C {lab_pin.sym} 20 330 0 0 {name=l13 sel=true lab=y1}
C {lab_pin.sym} -20 360 0 0 {name=l14 sel=true lab=y0}
C {lab_pin.sym} 20 390 0 0 {name=l15 sel=true lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l16 sel=true lab=VSS}
T {drives 74 fins at fan-out 3.2; its P/N split sets the rising against the falling delay} 120 350 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=Ny2p model=pmos_lvt nfin=41 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l17 sel=true lab=y2}
C {lab_pin.sym} -20 480 0 0 {name=l18 sel=true lab=y1}
C {lab_pin.sym} 20 510 0 0 {name=l19 sel=true lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l20 sel=true lab=VDD}
T {drives 297 fins at fan-out 4.0} 120 470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=Ny2n model=nmos_lvt nfin=33 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l21 sel=true lab=y2}
C {lab_pin.sym} -20 600 0 0 {name=l22 sel=true lab=y1}
C {lab_pin.sym} 20 630 0 0 {name=l23 sel=true lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l24 sel=true lab=VSS}
T {drives 297 fins at fan-out 4.0} 120 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 720 0 0 {name=Ny3p model=pmos_lvt nfin=166 l=20n}
C {lab_pin.sym} 20 690 0 0 {name=l25 sel=true lab=y3}
C {lab_pin.sym} -20 720 0 0 {name=l26 sel=true lab=y2}
C {lab_pin.sym} 20 750 0 0 {name=l27 sel=true lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l28 sel=true lab=VDD}
T {drives 1341 fins at fan-out 4.5} 120 710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 840 0 0 {name=Ny3n model=nmos_lvt nfin=131 l=20n}
C {lab_pin.sym} 20 810 0 0 {name=l29 sel=true lab=y3}
C {lab_pin.sym} -20 840 0 0 {name=l30 sel=true lab=y2}
C {lab_pin.sym} 20 870 0 0 {name=l31 sel=true lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l32 sel=true lab=VSS}
T {drives 1341 fins at fan-out 4.5} 120 830 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 960 0 0 {name=Ny4p model=pmos_lvt nfin=780 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l33 sel=true lab=y}
C {lab_pin.sym} -20 960 0 0 {name=l34 sel=true lab=y3}
C {lab_pin.sym} 20 990 0 0 {name=l35 sel=true lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l36 sel=true lab=VDD}
T {drives lo, about 940 fins of NMOS switch gate, at fan-out 0.8; P and N trimmed so that lo keeps time with the other gate nets at every corner} 120 950 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1080 0 0 {name=Ny4n model=nmos_lvt nfin=561 l=20n}
C {lab_pin.sym} 20 1050 0 0 {name=l37 sel=true lab=y}
C {lab_pin.sym} -20 1080 0 0 {name=l38 sel=true lab=y3}
C {lab_pin.sym} 20 1110 0 0 {name=l39 sel=true lab=VSS}
C {lab_pin.sym} 20 1080 0 0 {name=l40 sel=true lab=VSS}
T {drives lo, about 940 fins of NMOS switch gate, at fan-out 0.8; P and N trimmed so that lo keeps time with the other gate nets at every corner} 120 1070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1200 0 0 {name=Nyb0p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l41 sel=true lab=yb0}
C {lab_pin.sym} -20 1200 0 0 {name=l42 sel=true lab=a}
C {lab_pin.sym} 20 1230 0 0 {name=l43 sel=true lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l44 sel=true lab=VDD}
T {input inverter, drives 15 fins at fan-out 3.0; its P/N split sets the rising against the falling delay} 120 1190 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1320 0 0 {name=Nyb0n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1290 0 0 {name=l45 sel=true lab=yb0}
C {lab_pin.sym} -20 1320 0 0 {name=l46 sel=true lab=a}
C {lab_pin.sym} 20 1350 0 0 {name=l47 sel=true lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l48 sel=true lab=VSS}
T {input inverter, drives 15 fins at fan-out 3.0; its P/N split sets the rising against the falling delay} 120 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1440 0 0 {name=Nyb1p model=pmos_lvt nfin=9 l=20n}
C {lab_pin.sym} 20 1410 0 0 {name=l49 sel=true lab=yb1}
C {lab_pin.sym} -20 1440 0 0 {name=l50 sel=true lab=yb0}
C {lab_pin.sym} 20 1470 0 0 {name=l51 sel=true lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l52 sel=true lab=VDD}
T {drives 56 fins at fan-out 3.7; its P/N split sets the rising against the falling delay} 120 1430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1560 0 0 {name=Nyb1n model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 1530 0 0 {name=l53 sel=true lab=yb1}
C {lab_pin.sym} -20 1560 0 0 {name=l54 sel=true lab=yb0}
C {lab_pin.sym} 20 1590 0 0 {name=l55 sel=true lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l56 sel=true lab=VSS}
T {drives 56 fins at fan-out 3.7; its P/N split sets the rising against the falling delay} 120 1550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1680 0 0 {name=Nyb2p model=pmos_lvt nfin=31 l=20n}
C {lab_pin.sym} 20 1650 0 0 {name=l57 sel=true lab=yb2}
C {lab_pin.sym} -20 1680 0 0 {name=l58 sel=true lab=yb1}
C {lab_pin.sym} 20 1710 0 0 {name=l59 sel=true lab=VDD}
C {lab_pin.sym} 20 1680 0 0 {name=l60 sel=true lab=VDD}
T {drives 224 fins at fan-out 4.0} 120 1670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1800 0 0 {name=Nyb2n model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l61 sel=true lab=yb2}
C {lab_pin.sym} -20 1800 0 0 {name=l62 sel=true lab=yb1}
C {lab_pin.sym} 20 1830 0 0 {name=l63 sel=true lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l64 sel=true lab=VSS}
T {drives 224 fins at fan-out 4.0} 120 1790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1920 0 0 {name=Nyb3p model=pmos_lvt nfin=125 l=20n}
C {lab_pin.sym} 20 1890 0 0 {name=l65 sel=true lab=yb3}
C {lab_pin.sym} -20 1920 0 0 {name=l66 sel=true lab=yb2}
C {lab_pin.sym} 20 1950 0 0 {name=l67 sel=true lab=VDD}
C {lab_pin.sym} 20 1920 0 0 {name=l68 sel=true lab=VDD}
T {drives 832 fins at fan-out 3.7} 120 1910 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2040 0 0 {name=Nyb3n model=nmos_lvt nfin=99 l=20n}
C {lab_pin.sym} 20 2010 0 0 {name=l69 sel=true lab=yb3}
C {lab_pin.sym} -20 2040 0 0 {name=l70 sel=true lab=yb2}
C {lab_pin.sym} 20 2070 0 0 {name=l71 sel=true lab=VSS}
C {lab_pin.sym} 20 2040 0 0 {name=l72 sel=true lab=VSS}
T {drives 832 fins at fan-out 3.7} 120 2030 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2160 0 0 {name=Nyb4p model=pmos_lvt nfin=486 l=20n}
C {lab_pin.sym} 20 2130 0 0 {name=l73 sel=true lab=yb}
C {lab_pin.sym} -20 2160 0 0 {name=l74 sel=true lab=yb3}
C {lab_pin.sym} 20 2190 0 0 {name=l75 sel=true lab=VDD}
C {lab_pin.sym} 20 2160 0 0 {name=l76 sel=true lab=VDD}
T {drives lo_b, about 770 fins of PMOS switch gate, at fan-out 1.1; P and N trimmed so that lo_b keeps time with the other gate nets at every corner} 120 2150 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2280 0 0 {name=Nyb4n model=nmos_lvt nfin=346 l=20n}
C {lab_pin.sym} 20 2250 0 0 {name=l77 sel=true lab=yb}
C {lab_pin.sym} -20 2280 0 0 {name=l78 sel=true lab=yb3}
C {lab_pin.sym} 20 2310 0 0 {name=l79 sel=true lab=VSS}
C {lab_pin.sym} 20 2280 0 0 {name=l80 sel=true lab=VSS}
T {drives lo_b, about 770 fins of PMOS switch gate, at fan-out 1.1; P and N trimmed so that lo_b keeps time with the other gate nets at every corner} 120 2270 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 2520 0 0 {name=C1}
C {lab_pin.sym} -300 2520 0 0 {name=l81 sel=true lab=a}
C {sym/wire.sym} -300 2640 0 0 {name=C2}
C {lab_pin.sym} -300 2640 0 0 {name=l82 sel=true lab=y0}
C {sym/wire.sym} -300 2760 0 0 {name=C3}
C {lab_pin.sym} -300 2760 0 0 {name=l83 sel=true lab=y1}
C {sym/wire.sym} -300 2880 0 0 {name=C4}
C {lab_pin.sym} -300 2880 0 0 {name=l84 sel=true lab=y2}
C {sym/wire.sym} -300 3000 0 0 {name=C5}
C {lab_pin.sym} -300 3000 0 0 {name=l85 sel=true lab=y3}
C {sym/wire.sym} -300 3120 0 0 {name=C6}
C {lab_pin.sym} -300 3120 0 0 {name=l86 sel=true lab=y}
C {sym/wire.sym} -300 3240 0 0 {name=C7}
C {lab_pin.sym} -300 3240 0 0 {name=l87 sel=true lab=yb0}
C {sym/wire.sym} -300 3360 0 0 {name=C8}
C {lab_pin.sym} -300 3360 0 0 {name=l88 sel=true lab=yb1}
C {sym/wire.sym} -300 3480 0 0 {name=C9}
C {lab_pin.sym} -300 3480 0 0 {name=l89 sel=true lab=yb2}
C {sym/wire.sym} -300 3600 0 0 {name=C10}
C {lab_pin.sym} -300 3600 0 0 {name=l90 sel=true lab=yb3}
C {sym/wire.sym} -300 3720 0 0 {name=C11}
C {lab_pin.sym} -300 3720 0 0 {name=l91 sel=true lab=yb}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=a}
C {opin.sym} -600 120 0 0 {name=p4 lab=y}
C {opin.sym} -600 160 0 0 {name=p5 lab=yb}
