v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Nl0cpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: captures d0 as ck falls} -20 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 0 0 0 {name=Nl0cpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: captures d0 as ck falls} 240 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 0 0 0 {name=Nl0cnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: captures d0 as ck falls} 500 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Nl0cna model=nmos_lvt nfin=2 l=20n}
T {2 fins: captures d0 as ck falls} 760 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Nl0ip model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives a latch or a mux NAND} 1020 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=Nl0in model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives a latch or a mux NAND} 1280 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 0 0 0 {name=Nlacpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: captures d1 as ck falls} 1540 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 0 0 0 {name=Nlacpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: captures d1 as ck falls} 1800 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 200 0 0 {name=Nlacnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: captures d1 as ck falls} -20 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=Nlacna model=nmos_lvt nfin=2 l=20n}
T {2 fins: captures d1 as ck falls} 240 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 200 0 0 {name=Nlaip model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives a latch or a mux NAND} 500 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 200 0 0 {name=Nlain model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives a latch or a mux NAND} 760 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 200 0 0 {name=Nlbcpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: holds d1 through the high half of ck} 1020 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 200 0 0 {name=Nlbcpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: holds d1 through the high half of ck} 1280 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 200 0 0 {name=Nlbcnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: holds d1 through the high half of ck} 1540 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 200 0 0 {name=Nlbcna model=nmos_lvt nfin=2 l=20n}
T {2 fins: holds d1 through the high half of ck} 1800 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 400 0 0 {name=Nlbip model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives a latch or a mux NAND} -20 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 400 0 0 {name=Nlbin model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives a latch or a mux NAND} 240 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 400 0 0 {name=Ns0p0 model=pmos_lvt nfin=2 l=20n}
T {2 fins: select d0 while ck low} 500 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 400 0 0 {name=Ns0p1 model=pmos_lvt nfin=2 l=20n}
T {2 fins: select d0 while ck low} 760 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 400 0 0 {name=Ns0n0 model=nmos_lvt nfin=2 l=20n}
T {2 fins: select d0 while ck low} 1020 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 400 0 0 {name=Ns0n1 model=nmos_lvt nfin=2 l=20n}
T {2 fins: select d0 while ck low} 1280 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 400 0 0 {name=Ns1p0 model=pmos_lvt nfin=2 l=20n}
T {2 fins: select d1 while ck high} 1540 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 400 0 0 {name=Ns1p1 model=pmos_lvt nfin=2 l=20n}
T {2 fins: select d1 while ck high} 1800 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 600 0 0 {name=Ns1n0 model=nmos_lvt nfin=2 l=20n}
T {2 fins: select d1 while ck high} -20 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 600 0 0 {name=Ns1n1 model=nmos_lvt nfin=2 l=20n}
T {2 fins: select d1 while ck high} 240 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 600 0 0 {name=Nop0 model=pmos_lvt nfin=3 l=20n}
T {3 fins: drives three flop inputs and the lane wire} 500 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 600 0 0 {name=Nop1 model=pmos_lvt nfin=3 l=20n}
T {3 fins: drives three flop inputs and the lane wire} 760 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 600 0 0 {name=Non0 model=nmos_lvt nfin=3 l=20n}
T {3 fins: drives three flop inputs and the lane wire} 1020 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 600 0 0 {name=Non1 model=nmos_lvt nfin=3 l=20n}
T {3 fins: drives three flop inputs and the lane wire} 1280 640 0 0 0.15 0.15 {}
C {iopin.sym} 0 1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 1000 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 1000 0 0 {name=p3 lab=d0}
C {ipin.sym} 360 1000 0 0 {name=p4 lab=d1}
C {ipin.sym} 480 1000 0 0 {name=p5 lab=ck}
C {ipin.sym} 600 1000 0 0 {name=p6 lab=ckb}
C {opin.sym} 720 1000 0 0 {name=p7 lab=q}
C {sym/wire.sym} 0 1200 0 0 {name=C1}
C {sym/wire.sym} 160 1200 0 0 {name=C2}
C {sym/wire.sym} 320 1200 0 0 {name=C3}
C {sym/wire.sym} 480 1200 0 0 {name=C4}
C {sym/wire.sym} 640 1200 0 0 {name=C5}
C {sym/wire.sym} 800 1200 0 0 {name=C6}
C {sym/wire.sym} 960 1200 0 0 {name=C7}
C {sym/wire.sym} 1120 1200 0 0 {name=C8}
C {sym/wire.sym} 0 1300 0 0 {name=C9}
C {sym/wire.sym} 160 1300 0 0 {name=C10}
C {sym/wire.sym} 320 1300 0 0 {name=C11}
C {sym/wire.sym} 480 1300 0 0 {name=C12}
C {sym/wire.sym} 640 1300 0 0 {name=C13}
C {sym/wire.sym} 800 1300 0 0 {name=C14}
C {sym/wire.sym} 960 1300 0 0 {name=C15}
C {sym/wire.sym} 1120 1300 0 0 {name=C16}
C {sym/wire.sym} 0 1400 0 0 {name=C17}
C {sym/wire.sym} 160 1400 0 0 {name=C18}
C {sym/wire.sym} 320 1400 0 0 {name=C19}
C {sym/wire.sym} 480 1400 0 0 {name=C20}
C {sym/wire.sym} 640 1400 0 0 {name=C21}
C {sym/wire.sym} 800 1400 0 0 {name=C22}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=l0c_x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=l0_x}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=l0c_x}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=l0_x}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=l0c_y}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=l0c_y}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=d0}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=h0}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=l0_x}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=h0}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=l0_x}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=lac_x}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=la_x}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=lac_x}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=la_x}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=lac_y}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=lac_y}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=ha}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=la_x}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=ha}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=la_x}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=lbc_x}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=ha}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=lb_x}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=lbc_x}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=lb_x}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=lbc_y}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=lbc_y}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=ha}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=hb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=lb_x}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=hb}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=lb_x}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=s0}
C {lab_pin.sym} 500 400 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 540 430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=s0}
C {lab_pin.sym} 760 400 0 0 {name=l78 lab=h0}
C {lab_pin.sym} 800 430 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=s0}
C {lab_pin.sym} 1020 400 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 1060 430 0 0 {name=l83 lab=s0_s0}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=s0_s0}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=h0}
C {lab_pin.sym} 1320 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1580 430 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=s1}
C {lab_pin.sym} 1800 400 0 0 {name=l94 lab=hb}
C {lab_pin.sym} 1840 430 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=s1_s0}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=s1_s0}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=hb}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=q}
C {lab_pin.sym} 500 600 0 0 {name=l106 lab=s0}
C {lab_pin.sym} 540 630 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 540 600 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 800 570 0 0 {name=l109 lab=q}
C {lab_pin.sym} 760 600 0 0 {name=l110 lab=s1}
C {lab_pin.sym} 800 630 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 800 600 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 1060 570 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1020 600 0 0 {name=l114 lab=s0}
C {lab_pin.sym} 1060 630 0 0 {name=l115 lab=o_s0}
C {lab_pin.sym} 1060 600 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=o_s0}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=s1}
C {lab_pin.sym} 1320 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 0 1200 0 0 {name=l121 lab=ck}
C {lab_pin.sym} 160 1200 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 320 1200 0 0 {name=l123 lab=d0}
C {lab_pin.sym} 480 1200 0 0 {name=l124 lab=d1}
C {lab_pin.sym} 640 1200 0 0 {name=l125 lab=h0}
C {lab_pin.sym} 800 1200 0 0 {name=l126 lab=ha}
C {lab_pin.sym} 960 1200 0 0 {name=l127 lab=hb}
C {lab_pin.sym} 1120 1200 0 0 {name=l128 lab=l0_x}
C {lab_pin.sym} 0 1300 0 0 {name=l129 lab=l0c_x}
C {lab_pin.sym} 160 1300 0 0 {name=l130 lab=l0c_y}
C {lab_pin.sym} 320 1300 0 0 {name=l131 lab=la_x}
C {lab_pin.sym} 480 1300 0 0 {name=l132 lab=lac_x}
C {lab_pin.sym} 640 1300 0 0 {name=l133 lab=lac_y}
C {lab_pin.sym} 800 1300 0 0 {name=l134 lab=lb_x}
C {lab_pin.sym} 960 1300 0 0 {name=l135 lab=lbc_x}
C {lab_pin.sym} 1120 1300 0 0 {name=l136 lab=lbc_y}
C {lab_pin.sym} 0 1400 0 0 {name=l137 lab=o_s0}
C {lab_pin.sym} 160 1400 0 0 {name=l138 lab=q}
C {lab_pin.sym} 320 1400 0 0 {name=l139 lab=s0}
C {lab_pin.sym} 480 1400 0 0 {name=l140 lab=s0_s0}
C {lab_pin.sym} 640 1400 0 0 {name=l141 lab=s1}
C {lab_pin.sym} 800 1400 0 0 {name=l142 lab=s1_s0}
