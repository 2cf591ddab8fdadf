v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {25 fixed units, zc adds binary groups of 1, 2, 4 and 8 by enabling their bias} -600 -200 0 0 0.3 0.3 {}
C {sst_unit/sst_unit.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -80 -60 0 0 {name=l1 sel=true lab=VDD}
C {lab_pin.sym} -80 -40 0 0 {name=l2 sel=true lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sel=true lab=pu_b}
C {lab_pin.sym} -80 0 0 0 {name=l4 sel=true lab=pd}
C {lab_pin.sym} -80 20 0 0 {name=l5 sel=true lab=bp}
C {lab_pin.sym} -80 40 0 0 {name=l6 sel=true lab=bn}
C {lab_pin.sym} 80 60 0 0 {name=l7 sel=true lab=out}
T {fixed group} 120 -10 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 120 0 0 {name=x1}
C {lab_pin.sym} -80 60 0 0 {name=l8 sel=true lab=VDD}
C {lab_pin.sym} -80 80 0 0 {name=l9 sel=true lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l10 sel=true lab=pu_b}
C {lab_pin.sym} -80 120 0 0 {name=l11 sel=true lab=pd}
C {lab_pin.sym} -80 140 0 0 {name=l12 sel=true lab=bp}
C {lab_pin.sym} -80 160 0 0 {name=l13 sel=true lab=bn}
C {lab_pin.sym} 80 180 0 0 {name=l14 sel=true lab=out}
T {fixed group} 120 110 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 240 0 0 {name=x2}
C {lab_pin.sym} -80 180 0 0 {name=l15 sel=true lab=VDD}
C {lab_pin.sym} -80 200 0 0 {name=l16 sel=true lab=VSS}
C {lab_pin.sym} -80 220 0 0 {name=l17 sel=true lab=pu_b}
C {lab_pin.sym} -80 240 0 0 {name=l18 sel=true lab=pd}
C {lab_pin.sym} -80 260 0 0 {name=l19 sel=true lab=bp}
C {lab_pin.sym} -80 280 0 0 {name=l20 sel=true lab=bn}
C {lab_pin.sym} 80 300 0 0 {name=l21 sel=true lab=out}
T {fixed group} 120 230 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 360 0 0 {name=x3}
C {lab_pin.sym} -80 300 0 0 {name=l22 sel=true lab=VDD}
C {lab_pin.sym} -80 320 0 0 {name=l23 sel=true lab=VSS}
C {lab_pin.sym} -80 340 0 0 {name=l24 sel=true lab=pu_b}
C {lab_pin.sym} -80 360 0 0 {name=l25 sel=true lab=pd}
C {lab_pin.sym} -80 380 0 0 {name=l26 sel=true lab=bp}
C {lab_pin.sym} -80 400 0 0 {name=l27 sel=true lab=bn}
C {lab_pin.sym} 80 420 0 0 {name=l28 sel=true lab=out}
T {fixed group} 120 350 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 480 0 0 {name=x4}
C {lab_pin.sym} -80 420 0 0 {name=l29 sel=true lab=VDD}
C {lab_pin.sym} -80 440 0 0 {name=l30 sel=true lab=VSS}
C {lab_pin.sym} -80 460 0 0 {name=l31 sel=true lab=pu_b}
C {lab_pin.sym} -80 480 0 0 {name=l32 sel=true lab=pd}
C {lab_pin.sym} -80 500 0 0 {name=l33 sel=true lab=bp}
C {lab_pin.sym} -80 520 0 0 {name=l34 sel=true lab=bn}
C {lab_pin.sym} 80 540 0 0 {name=l35 sel=true lab=out}
T {fixed group} 120 470 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 600 0 0 {name=x5}
C {lab_pin.sym} -80 540 0 0 {name=l36 sel=true lab=VDD}
C {lab_pin.sym} -80 560 0 0 {name=l37 sel=true lab=VSS}
C {lab_pin.sym} -80 580 0 0 {name=l38 sel=true lab=pu_b}
C {lab_pin.sym} -80 600 0 0 {name=l39 sel=true lab=pd}
C {lab_pin.sym} -80 620 0 0 {name=l40 sel=true lab=bp}
C {lab_pin.sym} -80 640 0 0 {name=l41 sel=true lab=bn}
C {lab_pin.sym} 80 660 0 0 {name=l42 sel=true lab=out}
T {fixed group} 120 590 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 720 0 0 {name=x6}
C {lab_pin.sym} -80 660 0 0 {name=l43 sel=true lab=VDD}
C {lab_pin.sym} -80 680 0 0 {name=l44 sel=true lab=VSS}
C {lab_pin.sym} -80 700 0 0 {name=l45 sel=true lab=pu_b}
C {lab_pin.sym} -80 720 0 0 {name=l46 sel=true lab=pd}
C {lab_pin.sym} -80 740 0 0 {name=l47 sel=true lab=bp}
C {lab_pin.sym} -80 760 0 0 {name=l48 sel=true lab=bn}
C {lab_pin.sym} 80 780 0 0 {name=l49 sel=true lab=out}
T {fixed group} 120 710 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 840 0 0 {name=x7}
C {lab_pin.sym} -80 780 0 0 {name=l50 sel=true lab=VDD}
C {lab_pin.sym} -80 800 0 0 {name=l51 sel=true lab=VSS}
C {lab_pin.sym} -80 820 0 0 {name=l52 sel=true lab=pu_b}
C {lab_pin.sym} -80 840 0 0 {name=l53 sel=true lab=pd}
C {lab_pin.sym} -80 860 0 0 {name=l54 sel=true lab=bp}
C {lab_pin.sym} -80 880 0 0 {name=l55 sel=true lab=bn}
C {lab_pin.sym} 80 900 0 0 {name=l56 sel=true lab=out}
T {fixed group} 120 830 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 960 0 0 {name=x8}
C {lab_pin.sym} -80 900 0 0 {name=l57 sel=true lab=VDD}
C {lab_pin.sym} -80 920 0 0 {name=l58 sel=true lab=VSS}
C {lab_pin.sym} -80 940 0 0 {name=l59 sel=true lab=pu_b}
C {lab_pin.sym} -80 960 0 0 {name=l60 sel=true lab=pd}
C {lab_pin.sym} -80 980 0 0 {name=l61 sel=true lab=bp}
C {lab_pin.sym} -80 1000 0 0 {name=l62 sel=true lab=bn}
C {lab_pin.sym} 80 1020 0 0 {name=l63 sel=true lab=out}
T {fixed group} 120 950 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1080 0 0 {name=x9}
C {lab_pin.sym} -80 1020 0 0 {name=l64 sel=true lab=VDD}
C {lab_pin.sym} -80 1040 0 0 {name=l65 sel=true lab=VSS}
C {lab_pin.sym} -80 1060 0 0 {name=l66 sel=true lab=pu_b}
C {lab_pin.sym} -80 1080 0 0 {name=l67 sel=true lab=pd}
C {lab_pin.sym} -80 1100 0 0 {name=l68 sel=true lab=bp}
C {lab_pin.sym} -80 1120 0 0 {name=l69 sel=true lab=bn}
C {lab_pin.sym} 80 1140 0 0 {name=l70 sel=true lab=out}
T {fixed group} 120 1070 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1200 0 0 {name=x10}
C {lab_pin.sym} -80 1140 0 0 {name=l71 sel=true lab=VDD}
C {lab_pin.sym} -80 1160 0 0 {name=l72 sel=true lab=VSS}
C {lab_pin.sym} -80 1180 0 0 {name=l73 sel=true lab=pu_b}
C {lab_pin.sym} -80 1200 0 0 {name=l74 sel=true lab=pd}
C {lab_pin.sym} -80 1220 0 0 {name=l75 sel=true lab=bp}
C {lab_pin.sym} -80 1240 0 0 {name=l76 sel=true lab=bn}
C {lab_pin.sym} 80 1260 0 0 {name=l77 sel=true lab=out}
T {fixed group} 120 1190 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1320 0 0 {name=x11}
C {lab_pin.sym} -80 1260 0 0 {name=l78 sel=true lab=VDD}
C {lab_pin.sym} -80 1280 0 0 {name=l79 sel=true lab=VSS}
C {lab_pin.sym} -80 1300 0 0 {name=l80 sel=true lab=pu_b}
C {lab_pin.sym} -80 1320 0 0 {name=l81 sel=true lab=pd}
C {lab_pin.sym} -80 1340 0 0 {name=l82 sel=true lab=bp}
C {lab_pin.sym} -80 1360 0 0 {name=l83 sel=true lab=bn}
C {lab_pin.sym} 80 1380 0 0 {name=l84 sel=true lab=out}
T {fixed group} 120 1310 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1440 0 0 {name=x12}
C {lab_pin.sym} -80 1380 0 0 {name=l85 sel=true lab=VDD}
C {lab_pin.sym} -80 1400 0 0 {name=l86 sel=true lab=VSS}
C {lab_pin.sym} -80 1420 0 0 {name=l87 sel=true lab=pu_b}
C {lab_pin.sym} -80 1440 0 0 {name=l88 sel=true lab=pd}
C {lab_pin.sym} -80 1460 0 0 {name=l89 sel=true lab=bp}
C {lab_pin.sym} -80 1480 0 0 {name=l90 sel=true lab=bn}
C {lab_pin.sym} 80 1500 0 0 {name=l91 sel=true lab=out}
T {fixed group} 120 1430 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1560 0 0 {name=x13}
C {lab_pin.sym} -80 1500 0 0 {name=l92 sel=true lab=VDD}
C {lab_pin.sym} -80 1520 0 0 {name=l93 sel=true lab=VSS}
C {lab_pin.sym} -80 1540 0 0 {name=l94 sel=true lab=pu_b}
C {lab_pin.sym} -80 1560 0 0 {name=l95 sel=true lab=pd}
C {lab_pin.sym} -80 1580 0 0 {name=l96 sel=true lab=bp}
C {lab_pin.sym} -80 1600 0 0 {name=l97 sel=true lab=bn}
C {lab_pin.sym} 80 1620 0 0 {name=l98 sel=true lab=out}
T {fixed group} 120 1550 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1680 0 0 {name=x14}
C {lab_pin.sym} -80 1620 0 0 {name=l99 sel=true lab=VDD}
C {lab_pin.sym} -80 1640 0 0 {name=l100 sel=true lab=VSS}
C {lab_pin.sym} -80 1660 0 0 {name=l101 sel=true lab=pu_b}
C {lab_pin.sym} -80 1680 0 0 {name=l102 sel=true lab=pd}
C {lab_pin.sym} -80 1700 0 0 {name=l103 sel=true lab=bp}
C {lab_pin.sym} -80 1720 0 0 {name=l104 sel=true lab=bn}
C {lab_pin.sym} 80 1740 0 0 {name=l105 sel=true lab=out}
T {fixed group} 120 1670 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1800 0 0 {name=x15}
C {lab_pin.sym} -80 1740 0 0 {name=l106 sel=true lab=VDD}
C {lab_pin.sym} -80 1760 0 0 {name=l107 sel=true lab=VSS}
C {lab_pin.sym} -80 1780 0 0 {name=l108 sel=true lab=pu_b}
C {lab_pin.sym} -80 1800 0 0 {name=l109 sel=true lab=pd}
C {lab_pin.sym} -80 1820 0 0 {name=l110 sel=true lab=bp}
C {lab_pin.sym} -80 1840 0 0 {name=l111 sel=true lab=bn}
C {lab_pin.sym} 80 1860 0 0 {name=l112 sel=true lab=out}
T {fixed group} 120 1790 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 1920 0 0 {name=x16}
C {lab_pin.sym} -80 1860 0 0 {name=l113 sel=true lab=VDD}
C {lab_pin.sym} -80 1880 0 0 {name=l114 sel=true lab=VSS}
C {lab_pin.sym} -80 1900 0 0 {name=l115 sel=true lab=pu_b}
C {lab_pin.sym} -80 1920 0 0 {name=l116 sel=true lab=pd}
C {lab_pin.sym} -80 1940 0 0 {name=l117 sel=true lab=bp}
C {lab_pin.sym} -80 1960 0 0 {name=l118 sel=true lab=bn}
C {lab_pin.sym} 80 1980 0 0 {name=l119 sel=true lab=out}
T {fixed group} 120 1910 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2040 0 0 {name=x17}
C {lab_pin.sym} -80 1980 0 0 {name=l120 sel=true lab=VDD}
C {lab_pin.sym} -80 2000 0 0 {name=l121 sel=true lab=VSS}
C {lab_pin.sym} -80 2020 0 0 {name=l122 sel=true lab=pu_b}
C {lab_pin.sym} -80 2040 0 0 {name=l123 sel=true lab=pd}
C {lab_pin.sym} -80 2060 0 0 {name=l124 sel=true lab=bp}
C {lab_pin.sym} -80 2080 0 0 {name=l125 sel=true lab=bn}
C {lab_pin.sym} 80 2100 0 0 {name=l126 sel=true lab=out}
T {fixed group} 120 2030 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2160 0 0 {name=x18}
C {lab_pin.sym} -80 2100 0 0 {name=l127 sel=true lab=VDD}
C {lab_pin.sym} -80 2120 0 0 {name=l128 sel=true lab=VSS}
C {lab_pin.sym} -80 2140 0 0 {name=l129 sel=true lab=pu_b}
C {lab_pin.sym} -80 2160 0 0 {name=l130 sel=true lab=pd}
C {lab_pin.sym} -80 2180 0 0 {name=l131 sel=true lab=bp}
C {lab_pin.sym} -80 2200 0 0 {name=l132 sel=true lab=bn}
C {lab_pin.sym} 80 2220 0 0 {name=l133 sel=true lab=out}
T {fixed group} 120 2150 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2280 0 0 {name=x19}
C {lab_pin.sym} -80 2220 0 0 {name=l134 sel=true lab=VDD}
C {lab_pin.sym} -80 2240 0 0 {name=l135 sel=true lab=VSS}
C {lab_pin.sym} -80 2260 0 0 {name=l136 sel=true lab=pu_b}
C {lab_pin.sym} -80 2280 0 0 {name=l137 sel=true lab=pd}
C {lab_pin.sym} -80 2300 0 0 {name=l138 sel=true lab=bp}
C {lab_pin.sym} -80 2320 0 0 {name=l139 sel=true lab=bn}
C {lab_pin.sym} 80 2340 0 0 {name=l140 sel=true lab=out}
T {fixed group} 120 2270 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2400 0 0 {name=x20}
C {lab_pin.sym} -80 2340 0 0 {name=l141 sel=true lab=VDD}
C {lab_pin.sym} -80 2360 0 0 {name=l142 sel=true lab=VSS}
C {lab_pin.sym} -80 2380 0 0 {name=l143 sel=true lab=pu_b}
C {lab_pin.sym} -80 2400 0 0 {name=l144 sel=true lab=pd}
C {lab_pin.sym} -80 2420 0 0 {name=l145 sel=true lab=bp}
C {lab_pin.sym} -80 2440 0 0 {name=l146 sel=true lab=bn}
C {lab_pin.sym} 80 2460 0 0 {name=l147 sel=true lab=out}
T {fixed group} 120 2390 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2520 0 0 {name=x21}
C {lab_pin.sym} -80 2460 0 0 {name=l148 sel=true lab=VDD}
C {lab_pin.sym} -80 2480 0 0 {name=l149 sel=true lab=VSS}
C {lab_pin.sym} -80 2500 0 0 {name=l150 sel=true lab=pu_b}
C {lab_pin.sym} -80 2520 0 0 {name=l151 sel=true lab=pd}
C {lab_pin.sym} -80 2540 0 0 {name=l152 sel=true lab=bp}
C {lab_pin.sym} -80 2560 0 0 {name=l153 sel=true lab=bn}
C {lab_pin.sym} 80 2580 0 0 {name=l154 sel=true lab=out}
T {fixed group} 120 2510 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2640 0 0 {name=x22}
C {lab_pin.sym} -80 2580 0 0 {name=l155 sel=true lab=VDD}
C {lab_pin.sym} -80 2600 0 0 {name=l156 sel=true lab=VSS}
C {lab_pin.sym} -80 2620 0 0 {name=l157 sel=true lab=pu_b}
C {lab_pin.sym} -80 2640 0 0 {name=l158 sel=true lab=pd}
C {lab_pin.sym} -80 2660 0 0 {name=l159 sel=true lab=bp}
C {lab_pin.sym} -80 2680 0 0 {name=l160 sel=true lab=bn}
C {lab_pin.sym} 80 2700 0 0 {name=l161 sel=true lab=out}
T {fixed group} 120 2630 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2760 0 0 {name=x23}
C {lab_pin.sym} -80 2700 0 0 {name=l162 sel=true lab=VDD}
C {lab_pin.sym} -80 2720 0 0 {name=l163 sel=true lab=VSS}
C {lab_pin.sym} -80 2740 0 0 {name=l164 sel=true lab=pu_b}
C {lab_pin.sym} -80 2760 0 0 {name=l165 sel=true lab=pd}
C {lab_pin.sym} -80 2780 0 0 {name=l166 sel=true lab=bp}
C {lab_pin.sym} -80 2800 0 0 {name=l167 sel=true lab=bn}
C {lab_pin.sym} 80 2820 0 0 {name=l168 sel=true lab=out}
T {fixed group} 120 2750 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 2880 0 0 {name=x24}
C {lab_pin.sym} -80 2820 0 0 {name=l169 sel=true lab=VDD}
C {lab_pin.sym} -80 2840 0 0 {name=l170 sel=true lab=VSS}
C {lab_pin.sym} -80 2860 0 0 {name=l171 sel=true lab=pu_b}
C {lab_pin.sym} -80 2880 0 0 {name=l172 sel=true lab=pd}
C {lab_pin.sym} -80 2900 0 0 {name=l173 sel=true lab=bp}
C {lab_pin.sym} -80 2920 0 0 {name=l174 sel=true lab=bn}
C {lab_pin.sym} 80 2940 0 0 {name=l175 sel=true lab=out}
T {fixed group} 120 2870 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3000 0 0 {name=Npz0 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 2970 0 0 {name=l176 sel=true lab=zc0_b}
C {lab_pin.sym} -20 3000 0 0 {name=l177 sel=true lab=zc0}
C {lab_pin.sym} 20 3030 0 0 {name=l178 sel=true lab=VDD}
C {lab_pin.sym} 20 3000 0 0 {name=l179 sel=true lab=VDD}
T {static code} 120 2990 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3120 0 0 {name=Nnz0 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3090 0 0 {name=l180 sel=true lab=zc0_b}
C {lab_pin.sym} -20 3120 0 0 {name=l181 sel=true lab=zc0}
C {lab_pin.sym} 20 3150 0 0 {name=l182 sel=true lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l183 sel=true lab=VSS}
T {static code} 120 3110 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 3240 0 0 {name=C1}
C {lab_pin.sym} -300 3240 0 0 {name=l184 sel=true lab=zc0_b}
C {sym/nfet.sym} 0 3360 0 0 {name=Ngp0 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 3330 0 0 {name=l185 sel=true lab=bp0}
C {lab_pin.sym} -20 3360 0 0 {name=l186 sel=true lab=zc0}
C {lab_pin.sym} 20 3390 0 0 {name=l187 sel=true lab=bp}
C {lab_pin.sym} 20 3360 0 0 {name=l188 sel=true lab=VSS}
T {passes bp (near VSS) when enabled} 120 3350 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3480 0 0 {name=Nop0 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3450 0 0 {name=l189 sel=true lab=bp0}
C {lab_pin.sym} -20 3480 0 0 {name=l190 sel=true lab=zc0}
C {lab_pin.sym} 20 3510 0 0 {name=l191 sel=true lab=VDD}
C {lab_pin.sym} 20 3480 0 0 {name=l192 sel=true lab=VDD}
T {holds the group's pull-ups off} 120 3470 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3600 0 0 {name=Ngn0 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 3570 0 0 {name=l193 sel=true lab=bn0}
C {lab_pin.sym} -20 3600 0 0 {name=l194 sel=true lab=zc0_b}
C {lab_pin.sym} 20 3630 0 0 {name=l195 sel=true lab=bn}
C {lab_pin.sym} 20 3600 0 0 {name=l196 sel=true lab=VDD}
T {passes bn (near VDD) when enabled} 120 3590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3720 0 0 {name=Non0 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3690 0 0 {name=l197 sel=true lab=bn0}
C {lab_pin.sym} -20 3720 0 0 {name=l198 sel=true lab=zc0_b}
C {lab_pin.sym} 20 3750 0 0 {name=l199 sel=true lab=VSS}
C {lab_pin.sym} 20 3720 0 0 {name=l200 sel=true lab=VSS}
T {holds the group's pull-downs off} 120 3710 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 3840 0 0 {name=C2}
C {lab_pin.sym} -300 3840 0 0 {name=l201 sel=true lab=zc0}
C {sym/wire.sym} -300 3960 0 0 {name=C3}
C {lab_pin.sym} -300 3960 0 0 {name=l202 sel=true lab=bp0}
C {sym/wire.sym} -300 4080 0 0 {name=C4}
C {lab_pin.sym} -300 4080 0 0 {name=l203 sel=true lab=bn0}
C {sst_unit/sst_unit.sym} 0 4200 0 0 {name=x25}
C {lab_pin.sym} -80 4140 0 0 {name=l204 sel=true lab=VDD}
C {lab_pin.sym} -80 4160 0 0 {name=l205 sel=true lab=VSS}
C {lab_pin.sym} -80 4180 0 0 {name=l206 sel=true lab=pu_b}
C {lab_pin.sym} -80 4200 0 0 {name=l207 sel=true lab=pd}
C {lab_pin.sym} -80 4220 0 0 {name=l208 sel=true lab=bp0}
C {lab_pin.sym} -80 4240 0 0 {name=l209 sel=true lab=bn0}
C {lab_pin.sym} 80 4260 0 0 {name=l210 sel=true lab=out}
T {zc group 1} 120 4190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4320 0 0 {name=Npz1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 4290 0 0 {name=l211 sel=true lab=zc1_b}
C {lab_pin.sym} -20 4320 0 0 {name=l212 sel=true lab=zc1}
C {lab_pin.sym} 20 4350 0 0 {name=l213 sel=true lab=VDD}
C {lab_pin.sym} 20 4320 0 0 {name=l214 sel=true lab=VDD}
T {static code} 120 4310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 4440 0 0 {name=Nnz1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 4410 0 0 {name=l215 sel=true lab=zc1_b}
C {lab_pin.sym} -20 4440 0 0 {name=l216 sel=true lab=zc1}
C {lab_pin.sym} 20 4470 0 0 {name=l217 sel=true lab=VSS}
C {lab_pin.sym} 20 4440 0 0 {name=l218 sel=true lab=VSS}
T {static code} 120 4430 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 4560 0 0 {name=C5}
C {lab_pin.sym} -300 4560 0 0 {name=l219 sel=true lab=zc1_b}
C {sym/nfet.sym} 0 4680 0 0 {name=Ngp1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 4650 0 0 {name=l220 sel=true lab=bp1}
C {lab_pin.sym} -20 4680 0 0 {name=l221 sel=true lab=zc1}
C {lab_pin.sym} 20 4710 0 0 {name=l222 sel=true lab=bp}
C {lab_pin.sym} 20 4680 0 0 {name=l223 sel=true lab=VSS}
T {passes bp (near VSS) when enabled} 120 4670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4800 0 0 {name=Nop1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 4770 0 0 {name=l224 sel=true lab=bp1}
C {lab_pin.sym} -20 4800 0 0 {name=l225 sel=true lab=zc1}
C {lab_pin.sym} 20 4830 0 0 {name=l226 sel=true lab=VDD}
C {lab_pin.sym} 20 4800 0 0 {name=l227 sel=true lab=VDD}
T {holds the group's pull-ups off} 120 4790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4920 0 0 {name=Ngn1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 4890 0 0 {name=l228 sel=true lab=bn1}
C {lab_pin.sym} -20 4920 0 0 {name=l229 sel=true lab=zc1_b}
C {lab_pin.sym} 20 4950 0 0 {name=l230 sel=true lab=bn}
C {lab_pin.sym} 20 4920 0 0 {name=l231 sel=true lab=VDD}
T {passes bn (near VDD) when enabled} 120 4910 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 5040 0 0 {name=Non1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 5010 0 0 {name=l232 sel=true lab=bn1}
C {lab_pin.sym} -20 5040 0 0 {name=l233 sel=true lab=zc1_b}
C {lab_pin.sym} 20 5070 0 0 {name=l234 sel=true lab=VSS}
C {lab_pin.sym} 20 5040 0 0 {name=l235 sel=true lab=VSS}
T {holds the group's pull-downs off} 120 5030 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 5160 0 0 {name=C6}
C {lab_pin.sym} -300 5160 0 0 {name=l236 sel=true lab=zc1}
C {sym/wire.sym} -300 5280 0 0 {name=C7}
C {lab_pin.sym} -300 5280 0 0 {name=l237 sel=true lab=bp1}
C {sym/wire.sym} -300 5400 0 0 {name=C8}
C {lab_pin.sym} -300 5400 0 0 {name=l238 sel=true lab=bn1}
C {sst_unit/sst_unit.sym} 0 5520 0 0 {name=x26}
C {lab_pin.sym} -80 5460 0 0 {name=l239 sel=true lab=VDD}
C {lab_pin.sym} -80 5480 0 0 {name=l240 sel=true lab=VSS}
C {lab_pin.sym} -80 5500 0 0 {name=l241 sel=true lab=pu_b}
C {lab_pin.sym} -80 5520 0 0 {name=l242 sel=true lab=pd}
C {lab_pin.sym} -80 5540 0 0 {name=l243 sel=true lab=bp1}
C {lab_pin.sym} -80 5560 0 0 {name=l244 sel=true lab=bn1}
C {lab_pin.sym} 80 5580 0 0 {name=l245 sel=true lab=out}
T {zc group 2} 120 5510 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 5640 0 0 {name=x27}
C {lab_pin.sym} -80 5580 0 0 {name=l246 sel=true lab=VDD}
C {lab_pin.sym} -80 5600 0 0 {name=l247 sel=true lab=VSS}
C {lab_pin.sym} -80 5620 0 0 {name=l248 sel=true lab=pu_b}
C {lab_pin.sym} -80 5640 0 0 {name=l249 sel=true lab=pd}
C {lab_pin.sym} -80 5660 0 0 {name=l250 sel=true lab=bp1}
C {lab_pin.sym} -80 5680 0 0 {name=l251 sel=true lab=bn1}
C {lab_pin.sym} 80 5700 0 0 {name=l252 sel=true lab=out}
T {zc group 2} 120 5630 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 5760 0 0 {name=Npz2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 5730 0 0 {name=l253 sel=true lab=zc2_b}
C {lab_pin.sym} -20 5760 0 0 {name=l254 sel=true lab=zc2}
C {lab_pin.sym} 20 5790 0 0 {name=l255 sel=true lab=VDD}
C {lab_pin.sym} 20 5760 0 0 {name=l256 sel=true lab=VDD}
T {static code} 120 5750 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 5880 0 0 {name=Nnz2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 5850 0 0 {name=l257 sel=true lab=zc2_b}
C {lab_pin.sym} -20 5880 0 0 {name=l258 sel=true lab=zc2}
C {lab_pin.sym} 20 5910 0 0 {name=l259 sel=true lab=VSS}
C {lab_pin.sym} 20 5880 0 0 {name=l260 sel=true lab=VSS}
T {static code} 120 5870 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 6000 0 0 {name=C9}
C {lab_pin.sym} -300 6000 0 0 {name=l261 sel=true lab=zc2_b}
C {sym/nfet.sym} 0 6120 0 0 {name=Ngp2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 6090 0 0 {name=l262 sel=true lab=bp2}
C {lab_pin.sym} -20 6120 0 0 {name=l263 sel=true lab=zc2}
C {lab_pin.sym} 20 6150 0 0 {name=l264 sel=true lab=bp}
C {lab_pin.sym} 20 6120 0 0 {name=l265 sel=true lab=VSS}
T {passes bp (near VSS) when enabled} 120 6110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 6240 0 0 {name=Nop2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 6210 0 0 {name=l266 sel=true lab=bp2}
C {lab_pin.sym} -20 6240 0 0 {name=l267 sel=true lab=zc2}
C {lab_pin.sym} 20 6270 0 0 {name=l268 sel=true lab=VDD}
C {lab_pin.sym} 20 6240 0 0 {name=l269 sel=true lab=VDD}
T {holds the group's pull-ups off} 120 6230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 6360 0 0 {name=Ngn2 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 6330 0 0 {name=l270 sel=true lab=bn2}
C {lab_pin.sym} -20 6360 0 0 {name=l271 sel=true lab=zc2_b}
C {lab_pin.sym} 20 6390 0 0 {name=l272 sel=true lab=bn}
C {lab_pin.sym} 20 6360 0 0 {name=l273 sel=true lab=VDD}
T {passes bn (near VDD) when enabled} 120 6350 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 6480 0 0 {name=Non2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 6450 0 0 {name=l274 sel=true lab=bn2}
C {lab_pin.sym} -20 6480 0 0 {name=l275 sel=true lab=zc2_b}
C {lab_pin.sym} 20 6510 0 0 {name=l276 sel=true lab=VSS}
C {lab_pin.sym} 20 6480 0 0 {name=l277 sel=true lab=VSS}
T {holds the group's pull-downs off} 120 6470 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 6600 0 0 {name=C10}
C {lab_pin.sym} -300 6600 0 0 {name=l278 sel=true lab=zc2}
C {sym/wire.sym} -300 6720 0 0 {name=C11}
C {lab_pin.sym} -300 6720 0 0 {name=l279 sel=true lab=bp2}
C {sym/wire.sym} -300 6840 0 0 {name=C12}
C {lab_pin.sym} -300 6840 0 0 {name=l280 sel=true lab=bn2}
C {sst_unit/sst_unit.sym} 0 6960 0 0 {name=x28}
C {lab_pin.sym} -80 6900 0 0 {name=l281 sel=true lab=VDD}
C {lab_pin.sym} -80 6920 0 0 {name=l282 sel=true lab=VSS}
C {lab_pin.sym} -80 6940 0 0 {name=l283 sel=true lab=pu_b}
C {lab_pin.sym} -80 6960 0 0 {name=l284 sel=true lab=pd}
C {lab_pin.sym} -80 6980 0 0 {name=l285 sel=true lab=bp2}
C {lab_pin.sym} -80 7000 0 0 {name=l286 sel=true lab=bn2}
C {lab_pin.sym} 80 7020 0 0 {name=l287 sel=true lab=out}
T {zc group 4} 120 6950 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 7080 0 0 {name=x29}
C {lab_pin.sym} -80 7020 0 0 {name=l288 sel=true lab=VDD}
C {lab_pin.sym} -80 7040 0 0 {name=l289 sel=true lab=VSS}
C {lab_pin.sym} -80 7060 0 0 {name=l290 sel=true lab=pu_b}
C {lab_pin.sym} -80 7080 0 0 {name=l291 sel=true lab=pd}
C {lab_pin.sym} -80 7100 0 0 {name=l292 sel=true lab=bp2}
C {lab_pin.sym} -80 7120 0 0 {name=l293 sel=true lab=bn2}
C {lab_pin.sym} 80 7140 0 0 {name=l294 sel=true lab=out}
T {zc group 4} 120 7070 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 7200 0 0 {name=x30}
C {lab_pin.sym} -80 7140 0 0 {name=l295 sel=true lab=VDD}
C {lab_pin.sym} -80 7160 0 0 {name=l296 sel=true lab=VSS}
C {lab_pin.sym} -80 7180 0 0 {name=l297 sel=true lab=pu_b}
C {lab_pin.sym} -80 7200 0 0 {name=l298 sel=true lab=pd}
C {lab_pin.sym} -80 7220 0 0 {name=l299 sel=true lab=bp2}
C {lab_pin.sym} -80 7240 0 0 {name=l300 sel=true lab=bn2}
C {lab_pin.sym} 80 7260 0 0 {name=l301 sel=true lab=out}
T {zc group 4} 120 7190 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 7320 0 0 {name=x31}
C {lab_pin.sym} -80 7260 0 0 {name=l302 sel=true lab=VDD}
C {lab_pin.sym} -80 7280 0 0 {name=l303 sel=true lab=VSS}
C {lab_pin.sym} -80 7300 0 0 {name=l304 sel=true lab=pu_b}
C {lab_pin.sym} -80 7320 0 0 {name=l305 sel=true lab=pd}
C {lab_pin.sym} -80 7340 0 0 {name=l306 sel=true lab=bp2}
C {lab_pin.sym} -80 7360 0 0 {name=l307 sel=true lab=bn2}
C {lab_pin.sym} 80 7380 0 0 {name=l308 sel=true lab=out}
T {zc group 4} 120 7310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 7440 0 0 {name=Npz3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 7410 0 0 {name=l309 sel=true lab=zc3_b}
C {lab_pin.sym} -20 7440 0 0 {name=l310 sel=true lab=zc3}
C {lab_pin.sym} 20 7470 0 0 {name=l311 sel=true lab=VDD}
C {lab_pin.sym} 20 7440 0 0 {name=l312 sel=true lab=VDD}
T {static code} 120 7430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 7560 0 0 {name=Nnz3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 7530 0 0 {name=l313 sel=true lab=zc3_b}
C {lab_pin.sym} -20 7560 0 0 {name=l314 sel=true lab=zc3}
C {lab_pin.sym} 20 7590 0 0 {name=l315 sel=true lab=VSS}
C {lab_pin.sym} 20 7560 0 0 {name=l316 sel=true lab=VSS}
T {static code} 120 7550 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 7680 0 0 {name=C13}
C {lab_pin.sym} -300 7680 0 0 {name=l317 sel=true lab=zc3_b}
C {sym/nfet.sym} 0 7800 0 0 {name=Ngp3 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 7770 0 0 {name=l318 sel=true lab=bp3}
C {lab_pin.sym} -20 7800 0 0 {name=l319 sel=true lab=zc3}
C {lab_pin.sym} 20 7830 0 0 {name=l320 sel=true lab=bp}
C {lab_pin.sym} 20 7800 0 0 {name=l321 sel=true lab=VSS}
T {passes bp (near VSS) when enabled} 120 7790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 7920 0 0 {name=Nop3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 7890 0 0 {name=l322 sel=true lab=bp3}
C {lab_pin.sym} -20 7920 0 0 {name=l323 sel=true lab=zc3}
C {lab_pin.sym} 20 7950 0 0 {name=l324 sel=true lab=VDD}
C {lab_pin.sym} 20 7920 0 0 {name=l325 sel=true lab=VDD}
T {holds the group's pull-ups off} 120 7910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 8040 0 0 {name=Ngn3 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 8010 0 0 {name=l326 sel=true lab=bn3}
C {lab_pin.sym} -20 8040 0 0 {name=l327 sel=true lab=zc3_b}
C {lab_pin.sym} 20 8070 0 0 {name=l328 sel=true lab=bn}
C {lab_pin.sym} 20 8040 0 0 {name=l329 sel=true lab=VDD}
T {passes bn (near VDD) when enabled} 120 8030 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 8160 0 0 {name=Non3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 8130 0 0 {name=l330 sel=true lab=bn3}
C {lab_pin.sym} -20 8160 0 0 {name=l331 sel=true lab=zc3_b}
C {lab_pin.sym} 20 8190 0 0 {name=l332 sel=true lab=VSS}
C {lab_pin.sym} 20 8160 0 0 {name=l333 sel=true lab=VSS}
T {holds the group's pull-downs off} 120 8150 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 8280 0 0 {name=C14}
C {lab_pin.sym} -300 8280 0 0 {name=l334 sel=true lab=zc3}
C {sym/wire.sym} -300 8400 0 0 {name=C15}
C {lab_pin.sym} -300 8400 0 0 {name=l335 sel=true lab=bp3}
C {sym/wire.sym} -300 8520 0 0 {name=C16}
C {lab_pin.sym} -300 8520 0 0 {name=l336 sel=true lab=bn3}
C {sst_unit/sst_unit.sym} 0 8640 0 0 {name=x32}
C {lab_pin.sym} -80 8580 0 0 {name=l337 sel=true lab=VDD}
C {lab_pin.sym} -80 8600 0 0 {name=l338 sel=true lab=VSS}
C {lab_pin.sym} -80 8620 0 0 {name=l339 sel=true lab=pu_b}
C {lab_pin.sym} -80 8640 0 0 {name=l340 sel=true lab=pd}
C {lab_pin.sym} -80 8660 0 0 {name=l341 sel=true lab=bp3}
C {lab_pin.sym} -80 8680 0 0 {name=l342 sel=true lab=bn3}
C {lab_pin.sym} 80 8700 0 0 {name=l343 sel=true lab=out}
T {zc group 8} 120 8630 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 8760 0 0 {name=x33}
C {lab_pin.sym} -80 8700 0 0 {name=l344 sel=true lab=VDD}
C {lab_pin.sym} -80 8720 0 0 {name=l345 sel=true lab=VSS}
C {lab_pin.sym} -80 8740 0 0 {name=l346 sel=true lab=pu_b}
C {lab_pin.sym} -80 8760 0 0 {name=l347 sel=true lab=pd}
C {lab_pin.sym} -80 8780 0 0 {name=l348 sel=true lab=bp3}
C {lab_pin.sym} -80 8800 0 0 {name=l349 sel=true lab=bn3}
C {lab_pin.sym} 80 8820 0 0 {name=l350 sel=true lab=out}
T {zc group 8} 120 8750 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 8880 0 0 {name=x34}
C {lab_pin.sym} -80 8820 0 0 {name=l351 sel=true lab=VDD}
C {lab_pin.sym} -80 8840 0 0 {name=l352 sel=true lab=VSS}
C {lab_pin.sym} -80 8860 0 0 {name=l353 sel=true lab=pu_b}
C {lab_pin.sym} -80 8880 0 0 {name=l354 sel=true lab=pd}
C {lab_pin.sym} -80 8900 0 0 {name=l355 sel=true lab=bp3}
C {lab_pin.sym} -80 8920 0 0 {name=l356 sel=true lab=bn3}
C {lab_pin.sym} 80 8940 0 0 {name=l357 sel=true lab=out}
T {zc group 8} 120 8870 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 9000 0 0 {name=x35}
C {lab_pin.sym} -80 8940 0 0 {name=l358 sel=true lab=VDD}
C {lab_pin.sym} -80 8960 0 0 {name=l359 sel=true lab=VSS}
C {lab_pin.sym} -80 8980 0 0 {name=l360 sel=true lab=pu_b}
C {lab_pin.sym} -80 9000 0 0 {name=l361 sel=true lab=pd}
C {lab_pin.sym} -80 9020 0 0 {name=l362 sel=true lab=bp3}
C {lab_pin.sym} -80 9040 0 0 {name=l363 sel=true lab=bn3}
C {lab_pin.sym} 80 9060 0 0 {name=l364 sel=true lab=out}
T {zc group 8} 120 8990 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 9120 0 0 {name=x36}
C {lab_pin.sym} -80 9060 0 0 {name=l365 sel=true lab=VDD}
C {lab_pin.sym} -80 9080 0 0 {name=l366 sel=true lab=VSS}
C {lab_pin.sym} -80 9100 0 0 {name=l367 sel=true lab=pu_b}
C {lab_pin.sym} -80 9120 0 0 {name=l368 sel=true lab=pd}
C {lab_pin.sym} -80 9140 0 0 {name=l369 sel=true lab=bp3}
C {lab_pin.sym} -80 9160 0 0 {name=l370 sel=true lab=bn3}
C {lab_pin.sym} 80 9180 0 0 {name=l371 sel=true lab=out}
T {zc group 8} 120 9110 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 9240 0 0 {name=x37}
C {lab_pin.sym} -80 9180 0 0 {name=l372 sel=true lab=VDD}
C {lab_pin.sym} -80 9200 0 0 {name=l373 sel=true lab=VSS}
C {lab_pin.sym} -80 9220 0 0 {name=l374 sel=true lab=pu_b}
C {lab_pin.sym} -80 9240 0 0 {name=l375 sel=true lab=pd}
C {lab_pin.sym} -80 9260 0 0 {name=l376 sel=true lab=bp3}
C {lab_pin.sym} -80 9280 0 0 {name=l377 sel=true lab=bn3}
C {lab_pin.sym} 80 9300 0 0 {name=l378 sel=true lab=out}
T {zc group 8} 120 9230 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 9360 0 0 {name=x38}
C {lab_pin.sym} -80 9300 0 0 {name=l379 sel=true lab=VDD}
C {lab_pin.sym} -80 9320 0 0 {name=l380 sel=true lab=VSS}
C {lab_pin.sym} -80 9340 0 0 {name=l381 sel=true lab=pu_b}
C {lab_pin.sym} -80 9360 0 0 {name=l382 sel=true lab=pd}
C {lab_pin.sym} -80 9380 0 0 {name=l383 sel=true lab=bp3}
C {lab_pin.sym} -80 9400 0 0 {name=l384 sel=true lab=bn3}
C {lab_pin.sym} 80 9420 0 0 {name=l385 sel=true lab=out}
T {zc group 8} 120 9350 0 0 0.2 0.2 {}
C {sst_unit/sst_unit.sym} 0 9480 0 0 {name=x39}
C {lab_pin.sym} -80 9420 0 0 {name=l386 sel=true lab=VDD}
C {lab_pin.sym} -80 9440 0 0 {name=l387 sel=true lab=VSS}
C {lab_pin.sym} -80 9460 0 0 {name=l388 sel=true lab=pu_b}
C {lab_pin.sym} -80 9480 0 0 {name=l389 sel=true lab=pd}
C {lab_pin.sym} -80 9500 0 0 {name=l390 sel=true lab=bp3}
C {lab_pin.sym} -80 9520 0 0 {name=l391 sel=true lab=bn3}
C {lab_pin.sym} 80 9540 0 0 {name=l392 sel=true lab=out}
T {zc group 8} 120 9470 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 9600 0 0 {name=C17}
C {lab_pin.sym} -300 9600 0 0 {name=l393 sel=true lab=pu_b}
C {sym/wire.sym} -300 9720 0 0 {name=C18}
C {lab_pin.sym} -300 9720 0 0 {name=l394 sel=true lab=pd}
C {sym/wire.sym} -300 9840 0 0 {name=C19}
C {lab_pin.sym} -300 9840 0 0 {name=l395 sel=true lab=bp}
C {sym/wire.sym} -300 9960 0 0 {name=C20}
C {lab_pin.sym} -300 9960 0 0 {name=l396 sel=true lab=bn}
C {sym/wire.sym} -300 10080 0 0 {name=C21}
C {lab_pin.sym} -300 10080 0 0 {name=l397 sel=true lab=out}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=pu_b}
C {ipin.sym} -600 120 0 0 {name=p4 lab=pd}
C {ipin.sym} -600 160 0 0 {name=p5 lab=zc0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=zc1}
C {ipin.sym} -600 240 0 0 {name=p7 lab=zc2}
C {ipin.sym} -600 280 0 0 {name=p8 lab=zc3}
C {ipin.sym} -600 320 0 0 {name=p9 lab=bp}
C {ipin.sym} -600 360 0 0 {name=p10 lab=bn}
C {opin.sym} -600 400 0 0 {name=p11 lab=out}
