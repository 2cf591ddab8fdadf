v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Nmpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: master stack, opens while ck low} -20 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 0 0 0 {name=Nmpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: master stack, opens while ck low} 240 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 0 0 0 {name=Nmnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: master stack, opens while ck low} 500 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Nmna model=nmos_lvt nfin=2 l=20n}
T {2 fins: master stack, opens while ck low} 760 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Nmip model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives the slave stack} 1020 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=Nmin model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives the slave stack} 1280 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 0 0 0 {name=Nspa model=pmos_lvt nfin=4 l=20n}
T {4 fins: slave stack, drives both output branches} 1540 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 0 0 0 {name=Nspc model=pmos_lvt nfin=4 l=20n}
T {4 fins: slave stack, drives both output branches} 1800 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 200 0 0 {name=Nsnc model=nmos_lvt nfin=4 l=20n}
T {4 fins: slave stack, drives both output branches} -20 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=Nsna model=nmos_lvt nfin=4 l=20n}
T {4 fins: slave stack, drives both output branches} 240 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 200 0 0 {name=Nfp model=pmos_lvt nfin=4 l=20n}
T {3/4 fins: q branch, FO3 into the output inverter} 500 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 200 0 0 {name=Nfn model=nmos_lvt nfin=3 l=20n}
T {3/4 fins: q branch, FO3 into the output inverter} 760 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 200 0 0 {name=Ntn model=nmos_lvt nfin=3 l=20n}
T {3/4 fins: always-on pass gate, matches the delay of the q branch inverter} 1020 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 200 0 0 {name=Ntp model=pmos_lvt nfin=4 l=20n}
T {3/4 fins: always-on pass gate, matches the delay of the q branch inverter} 1280 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 200 0 0 {name=Noqp model=pmos_lvt nfin=12 l=20n}
T {10/12 fins: eight mux2 and the logic clock tree at about 10 ps} 1540 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 200 0 0 {name=Noqn model=nmos_lvt nfin=10 l=20n}
T {10/12 fins: eight mux2 and the logic clock tree at about 10 ps} 1800 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 400 0 0 {name=Nobp model=pmos_lvt nfin=12 l=20n}
T {10/12 fins: eight mux2 at about 10 ps} -20 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 400 0 0 {name=Nobn model=nmos_lvt nfin=10 l=20n}
T {10/12 fins: eight mux2 at about 10 ps} 240 440 0 0 0.15 0.15 {}
C {iopin.sym} 0 800 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 800 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 800 0 0 {name=p3 lab=ck}
C {ipin.sym} 360 800 0 0 {name=p4 lab=ckb}
C {opin.sym} 480 800 0 0 {name=p5 lab=q}
C {opin.sym} 600 800 0 0 {name=p6 lab=qb}
C {sym/wire.sym} 0 1000 0 0 {name=C1}
C {sym/wire.sym} 160 1000 0 0 {name=C2}
C {sym/wire.sym} 320 1000 0 0 {name=C3}
C {sym/wire.sym} 480 1000 0 0 {name=C4}
C {sym/wire.sym} 640 1000 0 0 {name=C5}
C {sym/wire.sym} 800 1000 0 0 {name=C6}
C {sym/wire.sym} 960 1000 0 0 {name=C7}
C {sym/wire.sym} 1120 1000 0 0 {name=C8}
C {sym/wire.sym} 0 1100 0 0 {name=C9}
C {sym/wire.sym} 160 1100 0 0 {name=C10}
C {sym/wire.sym} 320 1100 0 0 {name=C11}
C {sym/wire.sym} 480 1100 0 0 {name=C12}
C {sym/wire.sym} 640 1100 0 0 {name=C13}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m_x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=mst}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=m_x}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=mst}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=m_y}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=m_y}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=state}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=mi}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=mst}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=mi}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=mst}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=s_x}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=mi}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=state}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=s_x}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=state}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=s_y}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=s_y}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=mi}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=state}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=state}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=st}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=state}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=st}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=state}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=fb}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=qb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=st}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=st}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 0 1000 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 160 1000 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 320 1000 0 0 {name=l75 lab=fb}
C {lab_pin.sym} 480 1000 0 0 {name=l76 lab=m_x}
C {lab_pin.sym} 640 1000 0 0 {name=l77 lab=m_y}
C {lab_pin.sym} 800 1000 0 0 {name=l78 lab=mi}
C {lab_pin.sym} 960 1000 0 0 {name=l79 lab=mst}
C {lab_pin.sym} 1120 1000 0 0 {name=l80 lab=q}
C {lab_pin.sym} 0 1100 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 160 1100 0 0 {name=l82 lab=s_x}
C {lab_pin.sym} 320 1100 0 0 {name=l83 lab=s_y}
C {lab_pin.sym} 480 1100 0 0 {name=l84 lab=st}
C {lab_pin.sym} 640 1100 0 0 {name=l85 lab=state}
