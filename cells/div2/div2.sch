v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Nmpa model=pmos_lvt nfin=3 l=20n}
T {3 fins: master stack, opens while ck low and has half a cycle to settle} -20 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 0 0 0 {name=Nmpc model=pmos_lvt nfin=3 l=20n}
T {3 fins: master stack, opens while ck low and has half a cycle to settle} 240 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 0 0 0 {name=Nmnc model=nmos_lvt nfin=3 l=20n}
T {3 fins: master stack, opens while ck low and has half a cycle to settle} 500 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Nmna model=nmos_lvt nfin=3 l=20n}
T {3 fins: master stack, opens while ck low and has half a cycle to settle} 760 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Nmip model=pmos_lvt nfin=6 l=20n}
T {6 fins: drives the 25 fins of the slave stack} 1020 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=Nmin model=nmos_lvt nfin=6 l=20n}
T {6 fins: drives the 25 fins of the slave stack} 1280 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 0 0 0 {name=Nspa model=pmos_lvt nfin=14 l=20n}
T {14 fins: slave pull-up, drives the state buffer} 1540 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 0 0 0 {name=Nspc model=pmos_lvt nfin=14 l=20n}
T {14 fins: slave pull-up, drives the state buffer} 1800 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 200 0 0 {name=Nsnc model=nmos_lvt nfin=11 l=20n}
T {11 fins: slave pull-down, smaller than the pull-up to bring the fall of state nearer its rise} -20 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=Nsna model=nmos_lvt nfin=11 l=20n}
T {11 fins: slave pull-down, smaller than the pull-up to bring the fall of state nearer its rise} 240 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 200 0 0 {name=Nfp model=pmos_lvt nfin=16 l=20n}
T {16/14 fins: qb branch, FO3 into the output inverter} 500 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 200 0 0 {name=Nfn model=nmos_lvt nfin=14 l=20n}
T {16/14 fins: qb branch, FO3 into the output inverter} 760 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 200 0 0 {name=Ntn model=nmos_lvt nfin=14 l=20n}
T {14/16 fins: always-on pass gate sized as the qb branch inverter, ck2g leads ck2gb by 3 to 9 ps} 1020 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 200 0 0 {name=Ntp model=pmos_lvt nfin=16 l=20n}
T {14/16 fins: always-on pass gate sized as the qb branch inverter, ck2g leads ck2gb by 3 to 9 ps} 1280 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 200 0 0 {name=Noqp model=pmos_lvt nfin=50 l=20n}
T {50/44 fins: eight mux2, the second divider, the logic clock tree and 10 fF of wire} 1540 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 200 0 0 {name=Noqn model=nmos_lvt nfin=44 l=20n}
T {50/44 fins: eight mux2, the second divider, the logic clock tree and 10 fF of wire} 1800 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 400 0 0 {name=Nobp model=pmos_lvt nfin=50 l=20n}
T {50/44 fins: eight mux2, the second divider and 10 fF of wire} -20 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 400 0 0 {name=Nobn model=nmos_lvt nfin=44 l=20n}
T {50/44 fins: eight mux2, the second divider and 10 fF of wire} 240 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 400 0 0 {name=Nnsp model=pmos_lvt nfin=16 l=20n}
T {16/14 fins: keeps the output branches off the slave's state node} 500 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 400 0 0 {name=Nnsn model=nmos_lvt nfin=14 l=20n}
T {16/14 fins: keeps the output branches off the slave's state node} 760 440 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=nstate}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=nstate}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=st}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=nstate}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=st}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=nstate}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=st}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=st}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=qb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=fb}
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
C {lab_pin.sym} 540 370 0 0 {name=l86 lab=nstate}
C {lab_pin.sym} 500 400 0 0 {name=l87 lab=state}
C {lab_pin.sym} 540 430 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 800 370 0 0 {name=l90 lab=nstate}
C {lab_pin.sym} 760 400 0 0 {name=l91 lab=state}
C {lab_pin.sym} 800 430 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l93 lab=VSS}
C {sym/wire.sym} 800 1100 0 0 {name=C14}
C {lab_pin.sym} 800 1100 0 0 {name=l94 lab=nstate}
