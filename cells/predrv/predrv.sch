v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Np0 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=n0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=VDD}
T {input stage, one inverter load on the decode} 120 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 120 0 0 {name=Nn0 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 sel=true lab=n0}
C {lab_pin.sym} -20 120 0 0 {name=l6 sel=true lab=a}
C {lab_pin.sym} 20 150 0 0 {name=l7 sel=true lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l8 sel=true lab=VSS}
T {input stage, one inverter load on the decode} 120 110 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 240 0 0 {name=C1}
C {lab_pin.sym} -300 240 0 0 {name=l9 sel=true lab=n0}
C {sym/pfet.sym} 0 360 0 0 {name=Np1 model=pmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 20 330 0 0 {name=l10 sel=true lab=a1}
C {lab_pin.sym} -20 360 0 0 {name=l11 sel=true lab=n0}
C {lab_pin.sym} 20 390 0 0 {name=l12 sel=true lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l13 sel=true lab=VDD}
T {y path taper} 120 350 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 480 0 0 {name=Nn1 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l14 sel=true lab=a1}
C {lab_pin.sym} -20 480 0 0 {name=l15 sel=true lab=n0}
C {lab_pin.sym} 20 510 0 0 {name=l16 sel=true lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l17 sel=true lab=VSS}
T {y path taper} 120 470 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 600 0 0 {name=C2}
C {lab_pin.sym} -300 600 0 0 {name=l18 sel=true lab=a1}
C {sym/pfet.sym} 0 720 0 0 {name=Np2 model=pmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 20 690 0 0 {name=l19 sel=true lab=a2}
C {lab_pin.sym} -20 720 0 0 {name=l20 sel=true lab=a1}
C {lab_pin.sym} 20 750 0 0 {name=l21 sel=true lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l22 sel=true lab=VDD}
T {y path taper} 120 710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 840 0 0 {name=Nn2 model=nmos_lvt nfin=26 l=20n}
C {lab_pin.sym} 20 810 0 0 {name=l23 sel=true lab=a2}
C {lab_pin.sym} -20 840 0 0 {name=l24 sel=true lab=a1}
C {lab_pin.sym} 20 870 0 0 {name=l25 sel=true lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l26 sel=true lab=VSS}
T {y path taper} 120 830 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 960 0 0 {name=C3}
C {lab_pin.sym} -300 960 0 0 {name=l27 sel=true lab=a2}
C {sym/pfet.sym} 0 1080 0 0 {name=Np3 model=pmos_lvt nfin=240 l=20n}
C {lab_pin.sym} 20 1050 0 0 {name=l28 sel=true lab=y}
C {lab_pin.sym} -20 1080 0 0 {name=l29 sel=true lab=a2}
C {lab_pin.sym} 20 1110 0 0 {name=l30 sel=true lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l31 sel=true lab=VDD}
T {drives about 1800 switch fins at 10 ps} 120 1070 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1200 0 0 {name=Nn3 model=nmos_lvt nfin=170 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l32 sel=true lab=y}
C {lab_pin.sym} -20 1200 0 0 {name=l33 sel=true lab=a2}
C {lab_pin.sym} 20 1230 0 0 {name=l34 sel=true lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l35 sel=true lab=VSS}
T {drives about 1800 switch fins at 10 ps} 120 1190 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 1320 0 0 {name=C4}
C {lab_pin.sym} -300 1320 0 0 {name=l36 sel=true lab=y}
C {sym/pfet.sym} 0 1440 0 0 {name=Np4 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 1410 0 0 {name=l37 sel=true lab=b1}
C {lab_pin.sym} -20 1440 0 0 {name=l38 sel=true lab=n0}
C {lab_pin.sym} 20 1470 0 0 {name=l39 sel=true lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l40 sel=true lab=VDD}
T {yb path, larger fanout to match the y path delay} 120 1430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1560 0 0 {name=Nn4 model=nmos_lvt nfin=17 l=20n}
C {lab_pin.sym} 20 1530 0 0 {name=l41 sel=true lab=b1}
C {lab_pin.sym} -20 1560 0 0 {name=l42 sel=true lab=n0}
C {lab_pin.sym} 20 1590 0 0 {name=l43 sel=true lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l44 sel=true lab=VSS}
T {yb path, larger fanout to match the y path delay} 120 1550 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 1680 0 0 {name=C5}
C {lab_pin.sym} -300 1680 0 0 {name=l45 sel=true lab=b1}
C {sym/pfet.sym} 0 1800 0 0 {name=Np5 model=pmos_lvt nfin=280 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l46 sel=true lab=yb}
C {lab_pin.sym} -20 1800 0 0 {name=l47 sel=true lab=b1}
C {lab_pin.sym} 20 1830 0 0 {name=l48 sel=true lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l49 sel=true lab=VDD}
T {drives about 1800 switch fins at 10 ps} 120 1790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1920 0 0 {name=Nn5 model=nmos_lvt nfin=200 l=20n}
C {lab_pin.sym} 20 1890 0 0 {name=l50 sel=true lab=yb}
C {lab_pin.sym} -20 1920 0 0 {name=l51 sel=true lab=b1}
C {lab_pin.sym} 20 1950 0 0 {name=l52 sel=true lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l53 sel=true lab=VSS}
T {drives about 1800 switch fins at 10 ps} 120 1910 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 2040 0 0 {name=C6}
C {lab_pin.sym} -300 2040 0 0 {name=l54 sel=true lab=yb}
C {sym/wire.sym} -300 2160 0 0 {name=C7}
C {lab_pin.sym} -300 2160 0 0 {name=l55 sel=true lab=a}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=a}
C {opin.sym} -600 120 0 0 {name=p4 lab=y}
C {opin.sym} -600 160 0 0 {name=p5 lab=yb}
