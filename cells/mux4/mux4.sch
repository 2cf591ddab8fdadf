v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Nk0ap model=pmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} -20 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=Nk0an model=nmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} 240 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 0 0 0 {name=Nk0bp model=pmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 500 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=Nk0bn model=nmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 760 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Nk90ap model=pmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} 1020 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=Nk90an model=nmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} 1280 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 0 0 0 {name=Nk90bp model=pmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 1540 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 0 0 0 {name=Nk90bn model=nmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 1800 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 200 0 0 {name=Nk180ap model=pmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} -20 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=Nk180an model=nmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} 240 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 200 0 0 {name=Nk180bp model=pmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 500 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 200 0 0 {name=Nk180bn model=nmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 760 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 200 0 0 {name=Nk270ap model=pmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} 1020 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 200 0 0 {name=Nk270an model=nmos_lvt nfin=1 l=20n}
T {1 fin: light load on the shared phase} 1280 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 200 0 0 {name=Nk270bp model=pmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 1540 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 200 0 0 {name=Nk270bn model=nmos_lvt nfin=2 l=20n}
T {2 fins: delays the retiming edge about 12 ps, drives two flops} 1800 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 400 0 0 {name=Nr0mpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} -20 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 400 0 0 {name=Nr0mpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 240 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 400 0 0 {name=Nr0mnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 500 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 400 0 0 {name=Nr0mna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 760 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 400 0 0 {name=Nr0ip model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} 1020 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 400 0 0 {name=Nr0in model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} 1280 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 400 0 0 {name=Nr0spa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1540 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 400 0 0 {name=Nr0spc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1800 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 600 0 0 {name=Nr0snc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} -20 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 600 0 0 {name=Nr0sna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 240 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 600 0 0 {name=Nr0op model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 500 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 600 0 0 {name=Nr0on model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 760 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 600 0 0 {name=Nr1mpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1020 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 600 0 0 {name=Nr1mpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1280 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 600 0 0 {name=Nr1mnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1540 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 600 0 0 {name=Nr1mna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1800 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 800 0 0 {name=Nr1ip model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} -20 840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 800 0 0 {name=Nr1in model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} 240 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 800 0 0 {name=Nr1spa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 500 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 800 0 0 {name=Nr1spc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 760 840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 800 0 0 {name=Nr1snc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1020 840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 800 0 0 {name=Nr1sna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1280 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 800 0 0 {name=Nr1op model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 1540 840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 800 0 0 {name=Nr1on model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 1800 840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1000 0 0 {name=Nr2mpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} -20 1040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1000 0 0 {name=Nr2mpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 240 1040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 1000 0 0 {name=Nr2mnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 500 1040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1000 0 0 {name=Nr2mna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 760 1040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 1000 0 0 {name=Nr2ip model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} 1020 1040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 1000 0 0 {name=Nr2in model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} 1280 1040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 1000 0 0 {name=Nr2spa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1540 1040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 1000 0 0 {name=Nr2spc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1800 1040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1200 0 0 {name=Nr2snc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} -20 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1200 0 0 {name=Nr2sna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 240 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 1200 0 0 {name=Nr2op model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 500 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1200 0 0 {name=Nr2on model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 760 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 1200 0 0 {name=Nr3mpa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1020 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 1200 0 0 {name=Nr3mpc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1280 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 1200 0 0 {name=Nr3mnc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1540 1240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 1200 0 0 {name=Nr3mna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1800 1240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1400 0 0 {name=Nr3ip model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} -20 1440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1400 0 0 {name=Nr3in model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives one clocked inverter} 240 1440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 1400 0 0 {name=Nr3spa model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 500 1440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 1400 0 0 {name=Nr3spc model=pmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 760 1440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 1400 0 0 {name=Nr3snc model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1020 1440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 1400 0 0 {name=Nr3sna model=nmos_lvt nfin=2 l=20n}
T {2 fins: retiming stack, clocked opposite its window} 1280 1440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 1400 0 0 {name=Nr3op model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 1540 1440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 1400 0 0 {name=Nr3on model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives one NAND3 data input} 1800 1440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1600 0 0 {name=Nw0p0 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} -20 1640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1600 0 0 {name=Nw0p1 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 240 1640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 1600 0 0 {name=Nw0p2 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 500 1640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1600 0 0 {name=Nw0n0 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 760 1640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 1600 0 0 {name=Nw0n1 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1020 1640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 1600 0 0 {name=Nw0n2 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1280 1640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 1600 0 0 {name=Nw1p0 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1540 1640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 1600 0 0 {name=Nw1p1 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1800 1640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 1800 0 0 {name=Nw1p2 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} -20 1840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1800 0 0 {name=Nw1n0 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 240 1840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 1800 0 0 {name=Nw1n1 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 500 1840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1800 0 0 {name=Nw1n2 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 760 1840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 1800 0 0 {name=Nw2p0 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1020 1840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 1800 0 0 {name=Nw2p1 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1280 1840 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 1800 0 0 {name=Nw2p2 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1540 1840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 1800 0 0 {name=Nw2n0 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1800 1840 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2000 0 0 {name=Nw2n1 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} -20 2040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2000 0 0 {name=Nw2n2 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 240 2040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 2000 0 0 {name=Nw3p0 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 500 2040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 2000 0 0 {name=Nw3p1 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 760 2040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 2000 0 0 {name=Nw3p2 model=pmos_lvt nfin=2 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1020 2040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 2000 0 0 {name=Nw3n0 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1280 2040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 2000 0 0 {name=Nw3n1 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1540 2040 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 2000 0 0 {name=Nw3n2 model=nmos_lvt nfin=3 l=20n}
T {3 fins series: window opens fast, 2 fins pull-up} 1800 2040 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2200 0 0 {name=Noapa model=pmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 0 and 1, symmetric} -20 2240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2200 0 0 {name=Noapb model=pmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 0 and 1, symmetric} 240 2240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 2200 0 0 {name=Noana1 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 0 and 1, symmetric} 500 2240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 2200 0 0 {name=Noanb1 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 0 and 1, symmetric} 760 2240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 2200 0 0 {name=Noanb2 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 0 and 1, symmetric} 1020 2240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 2200 0 0 {name=Noana2 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 0 and 1, symmetric} 1280 2240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 2200 0 0 {name=Nobpa model=pmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 2 and 3, symmetric} 1540 2240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2200 0 0 {name=Nobpb model=pmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 2 and 3, symmetric} 1800 2240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 2400 0 0 {name=Nobna1 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 2 and 3, symmetric} -20 2440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2400 0 0 {name=Nobnb1 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 2 and 3, symmetric} 240 2440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 2400 0 0 {name=Nobnb2 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 2 and 3, symmetric} 500 2440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 2400 0 0 {name=Nobna2 model=nmos_lvt nfin=2 l=20n}
T {2 fins a stack: windows 2 and 3, symmetric} 760 2440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 2400 0 0 {name=Nnrna model=nmos_lvt nfin=3 l=20n}
T {3 fins: symmetric NOR into the output inverter} 1020 2440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 2400 0 0 {name=Nnrnb model=nmos_lvt nfin=3 l=20n}
T {3 fins: symmetric NOR into the output inverter} 1280 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 2400 0 0 {name=Nnrpa1 model=pmos_lvt nfin=3 l=20n}
T {3 fins: symmetric NOR into the output inverter} 1540 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2400 0 0 {name=Nnrpb1 model=pmos_lvt nfin=3 l=20n}
T {3 fins: symmetric NOR into the output inverter} 1800 2440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2600 0 0 {name=Nnrpb2 model=pmos_lvt nfin=3 l=20n}
T {3 fins: symmetric NOR into the output inverter} -20 2640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2600 0 0 {name=Nnrpa2 model=pmos_lvt nfin=3 l=20n}
T {3 fins: symmetric NOR into the output inverter} 240 2640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 2600 0 0 {name=Nb2p model=pmos_lvt nfin=7 l=20n}
T {4/7 fins: decode input and wire, pull-up favoured to match rise and fall} 500 2640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 2600 0 0 {name=Nb2n model=nmos_lvt nfin=4 l=20n}
T {4/7 fins: decode input and wire, pull-up favoured to match rise and fall} 760 2640 0 0 0.15 0.15 {}
C {iopin.sym} 0 3000 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 3000 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 3000 0 0 {name=p3 lab=d0}
C {ipin.sym} 360 3000 0 0 {name=p4 lab=d1}
C {ipin.sym} 480 3000 0 0 {name=p5 lab=d2}
C {ipin.sym} 600 3000 0 0 {name=p6 lab=d3}
C {ipin.sym} 720 3000 0 0 {name=p7 lab=ck0}
C {ipin.sym} 840 3000 0 0 {name=p8 lab=ck90}
C {ipin.sym} 960 3000 0 0 {name=p9 lab=ck180}
C {ipin.sym} 1080 3000 0 0 {name=p10 lab=ck270}
C {opin.sym} 1200 3000 0 0 {name=p11 lab=q}
C {sym/wire.sym} 0 3200 0 0 {name=C1}
C {sym/wire.sym} 160 3200 0 0 {name=C2}
C {sym/wire.sym} 320 3200 0 0 {name=C3}
C {sym/wire.sym} 480 3200 0 0 {name=C4}
C {sym/wire.sym} 640 3200 0 0 {name=C5}
C {sym/wire.sym} 800 3200 0 0 {name=C6}
C {sym/wire.sym} 960 3200 0 0 {name=C7}
C {sym/wire.sym} 1120 3200 0 0 {name=C8}
C {sym/wire.sym} 0 3300 0 0 {name=C9}
C {sym/wire.sym} 160 3300 0 0 {name=C10}
C {sym/wire.sym} 320 3300 0 0 {name=C11}
C {sym/wire.sym} 480 3300 0 0 {name=C12}
C {sym/wire.sym} 640 3300 0 0 {name=C13}
C {sym/wire.sym} 800 3300 0 0 {name=C14}
C {sym/wire.sym} 960 3300 0 0 {name=C15}
C {sym/wire.sym} 1120 3300 0 0 {name=C16}
C {sym/wire.sym} 0 3400 0 0 {name=C17}
C {sym/wire.sym} 160 3400 0 0 {name=C18}
C {sym/wire.sym} 320 3400 0 0 {name=C19}
C {sym/wire.sym} 480 3400 0 0 {name=C20}
C {sym/wire.sym} 640 3400 0 0 {name=C21}
C {sym/wire.sym} 800 3400 0 0 {name=C22}
C {sym/wire.sym} 960 3400 0 0 {name=C23}
C {sym/wire.sym} 1120 3400 0 0 {name=C24}
C {sym/wire.sym} 0 3500 0 0 {name=C25}
C {sym/wire.sym} 160 3500 0 0 {name=C26}
C {sym/wire.sym} 320 3500 0 0 {name=C27}
C {sym/wire.sym} 480 3500 0 0 {name=C28}
C {sym/wire.sym} 640 3500 0 0 {name=C29}
C {sym/wire.sym} 800 3500 0 0 {name=C30}
C {sym/wire.sym} 960 3500 0 0 {name=C31}
C {sym/wire.sym} 1120 3500 0 0 {name=C32}
C {sym/wire.sym} 0 3600 0 0 {name=C33}
C {sym/wire.sym} 160 3600 0 0 {name=C34}
C {sym/wire.sym} 320 3600 0 0 {name=C35}
C {sym/wire.sym} 480 3600 0 0 {name=C36}
C {sym/wire.sym} 640 3600 0 0 {name=C37}
C {sym/wire.sym} 800 3600 0 0 {name=C38}
C {sym/wire.sym} 960 3600 0 0 {name=C39}
C {sym/wire.sym} 1120 3600 0 0 {name=C40}
C {sym/wire.sym} 0 3700 0 0 {name=C41}
C {sym/wire.sym} 160 3700 0 0 {name=C42}
C {sym/wire.sym} 320 3700 0 0 {name=C43}
C {sym/wire.sym} 480 3700 0 0 {name=C44}
C {sym/wire.sym} 640 3700 0 0 {name=C45}
C {sym/wire.sym} 800 3700 0 0 {name=C46}
C {sym/wire.sym} 960 3700 0 0 {name=C47}
C {sym/wire.sym} 1120 3700 0 0 {name=C48}
C {sym/wire.sym} 0 3800 0 0 {name=C49}
C {sym/wire.sym} 160 3800 0 0 {name=C50}
C {sym/wire.sym} 320 3800 0 0 {name=C51}
C {sym/wire.sym} 480 3800 0 0 {name=C52}
C {sym/wire.sym} 640 3800 0 0 {name=C53}
C {sym/wire.sym} 800 3800 0 0 {name=C54}
C {sym/wire.sym} 960 3800 0 0 {name=C55}
C {sym/wire.sym} 1120 3800 0 0 {name=C56}
C {sym/wire.sym} 0 3900 0 0 {name=C57}
C {sym/wire.sym} 160 3900 0 0 {name=C58}
C {sym/wire.sym} 320 3900 0 0 {name=C59}
C {sym/wire.sym} 480 3900 0 0 {name=C60}
C {sym/wire.sym} 640 3900 0 0 {name=C61}
C {sym/wire.sym} 800 3900 0 0 {name=C62}
C {sym/wire.sym} 960 3900 0 0 {name=C63}
C {sym/wire.sym} 1120 3900 0 0 {name=C64}
C {sym/wire.sym} 0 4000 0 0 {name=C65}
C {sym/wire.sym} 160 4000 0 0 {name=C66}
C {sym/wire.sym} 320 4000 0 0 {name=C67}
C {sym/wire.sym} 480 4000 0 0 {name=C68}
C {sym/wire.sym} 640 4000 0 0 {name=C69}
C {sym/wire.sym} 800 4000 0 0 {name=C70}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rck0_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=rck0_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ck0}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=rck0}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=rck0_b}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=rck0}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=rck0_b}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=rck90_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ck90}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=rck90_b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck90}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=rck90}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=rck90_b}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=rck90}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=rck90_b}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=rck180_b}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck180}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=rck180_b}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=ck180}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=rck180}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=rck180_b}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=rck180}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=rck180_b}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=rck270_b}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=ck270}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=rck270_b}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=ck270}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=rck270}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=rck270_b}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=rck270}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=rck270_b}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=r0m_x}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=d0}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=r0_m}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=rck180}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=r0m_x}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=r0_m}
C {lab_pin.sym} 500 400 0 0 {name=l74 lab=rck0}
C {lab_pin.sym} 540 430 0 0 {name=l75 lab=r0m_y}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=r0m_y}
C {lab_pin.sym} 760 400 0 0 {name=l78 lab=d0}
C {lab_pin.sym} 800 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=r0_mi}
C {lab_pin.sym} 1020 400 0 0 {name=l82 lab=r0_m}
C {lab_pin.sym} 1060 430 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=r0_mi}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=r0_m}
C {lab_pin.sym} 1320 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=r0s_x}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=r0_mi}
C {lab_pin.sym} 1580 430 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=r0_s}
C {lab_pin.sym} 1800 400 0 0 {name=l94 lab=rck0}
C {lab_pin.sym} 1840 430 0 0 {name=l95 lab=r0s_x}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=r0_s}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=rck180}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=r0s_y}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=r0s_y}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=r0_mi}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=rt0}
C {lab_pin.sym} 500 600 0 0 {name=l106 lab=r0_s}
C {lab_pin.sym} 540 630 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 540 600 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 800 570 0 0 {name=l109 lab=rt0}
C {lab_pin.sym} 760 600 0 0 {name=l110 lab=r0_s}
C {lab_pin.sym} 800 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1060 570 0 0 {name=l113 lab=r1m_x}
C {lab_pin.sym} 1020 600 0 0 {name=l114 lab=d1}
C {lab_pin.sym} 1060 630 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1060 600 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=r1_m}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=rck270}
C {lab_pin.sym} 1320 630 0 0 {name=l119 lab=r1m_x}
C {lab_pin.sym} 1320 600 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1580 570 0 0 {name=l121 lab=r1_m}
C {lab_pin.sym} 1540 600 0 0 {name=l122 lab=rck90}
C {lab_pin.sym} 1580 630 0 0 {name=l123 lab=r1m_y}
C {lab_pin.sym} 1580 600 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1840 570 0 0 {name=l125 lab=r1m_y}
C {lab_pin.sym} 1800 600 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 1840 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1840 600 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=r1_mi}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=r1_m}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 280 770 0 0 {name=l133 lab=r1_mi}
C {lab_pin.sym} 240 800 0 0 {name=l134 lab=r1_m}
C {lab_pin.sym} 280 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 540 770 0 0 {name=l137 lab=r1s_x}
C {lab_pin.sym} 500 800 0 0 {name=l138 lab=r1_mi}
C {lab_pin.sym} 540 830 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 540 800 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 800 770 0 0 {name=l141 lab=r1_s}
C {lab_pin.sym} 760 800 0 0 {name=l142 lab=rck90}
C {lab_pin.sym} 800 830 0 0 {name=l143 lab=r1s_x}
C {lab_pin.sym} 800 800 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 1060 770 0 0 {name=l145 lab=r1_s}
C {lab_pin.sym} 1020 800 0 0 {name=l146 lab=rck270}
C {lab_pin.sym} 1060 830 0 0 {name=l147 lab=r1s_y}
C {lab_pin.sym} 1060 800 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1320 770 0 0 {name=l149 lab=r1s_y}
C {lab_pin.sym} 1280 800 0 0 {name=l150 lab=r1_mi}
C {lab_pin.sym} 1320 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1580 770 0 0 {name=l153 lab=rt1}
C {lab_pin.sym} 1540 800 0 0 {name=l154 lab=r1_s}
C {lab_pin.sym} 1580 830 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 1840 770 0 0 {name=l157 lab=rt1}
C {lab_pin.sym} 1800 800 0 0 {name=l158 lab=r1_s}
C {lab_pin.sym} 1840 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1840 800 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=r2m_x}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=d2}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 280 970 0 0 {name=l165 lab=r2_m}
C {lab_pin.sym} 240 1000 0 0 {name=l166 lab=rck0}
C {lab_pin.sym} 280 1030 0 0 {name=l167 lab=r2m_x}
C {lab_pin.sym} 280 1000 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 540 970 0 0 {name=l169 lab=r2_m}
C {lab_pin.sym} 500 1000 0 0 {name=l170 lab=rck180}
C {lab_pin.sym} 540 1030 0 0 {name=l171 lab=r2m_y}
C {lab_pin.sym} 540 1000 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 800 970 0 0 {name=l173 lab=r2m_y}
C {lab_pin.sym} 760 1000 0 0 {name=l174 lab=d2}
C {lab_pin.sym} 800 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 1060 970 0 0 {name=l177 lab=r2_mi}
C {lab_pin.sym} 1020 1000 0 0 {name=l178 lab=r2_m}
C {lab_pin.sym} 1060 1030 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1060 1000 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1320 970 0 0 {name=l181 lab=r2_mi}
C {lab_pin.sym} 1280 1000 0 0 {name=l182 lab=r2_m}
C {lab_pin.sym} 1320 1030 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 1580 970 0 0 {name=l185 lab=r2s_x}
C {lab_pin.sym} 1540 1000 0 0 {name=l186 lab=r2_mi}
C {lab_pin.sym} 1580 1030 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 1840 970 0 0 {name=l189 lab=r2_s}
C {lab_pin.sym} 1800 1000 0 0 {name=l190 lab=rck180}
C {lab_pin.sym} 1840 1030 0 0 {name=l191 lab=r2s_x}
C {lab_pin.sym} 1840 1000 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=r2_s}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=rck0}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=r2s_y}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 280 1170 0 0 {name=l197 lab=r2s_y}
C {lab_pin.sym} 240 1200 0 0 {name=l198 lab=r2_mi}
C {lab_pin.sym} 280 1230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 540 1170 0 0 {name=l201 lab=rt2}
C {lab_pin.sym} 500 1200 0 0 {name=l202 lab=r2_s}
C {lab_pin.sym} 540 1230 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 540 1200 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 800 1170 0 0 {name=l205 lab=rt2}
C {lab_pin.sym} 760 1200 0 0 {name=l206 lab=r2_s}
C {lab_pin.sym} 800 1230 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 800 1200 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 1060 1170 0 0 {name=l209 lab=r3m_x}
C {lab_pin.sym} 1020 1200 0 0 {name=l210 lab=d3}
C {lab_pin.sym} 1060 1230 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1060 1200 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1320 1170 0 0 {name=l213 lab=r3_m}
C {lab_pin.sym} 1280 1200 0 0 {name=l214 lab=rck90}
C {lab_pin.sym} 1320 1230 0 0 {name=l215 lab=r3m_x}
C {lab_pin.sym} 1320 1200 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 1580 1170 0 0 {name=l217 lab=r3_m}
C {lab_pin.sym} 1540 1200 0 0 {name=l218 lab=rck270}
C {lab_pin.sym} 1580 1230 0 0 {name=l219 lab=r3m_y}
C {lab_pin.sym} 1580 1200 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 1840 1170 0 0 {name=l221 lab=r3m_y}
C {lab_pin.sym} 1800 1200 0 0 {name=l222 lab=d3}
C {lab_pin.sym} 1840 1230 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1840 1200 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=r3_mi}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=r3_m}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 280 1370 0 0 {name=l229 lab=r3_mi}
C {lab_pin.sym} 240 1400 0 0 {name=l230 lab=r3_m}
C {lab_pin.sym} 280 1430 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 280 1400 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 540 1370 0 0 {name=l233 lab=r3s_x}
C {lab_pin.sym} 500 1400 0 0 {name=l234 lab=r3_mi}
C {lab_pin.sym} 540 1430 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 540 1400 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 800 1370 0 0 {name=l237 lab=r3_s}
C {lab_pin.sym} 760 1400 0 0 {name=l238 lab=rck270}
C {lab_pin.sym} 800 1430 0 0 {name=l239 lab=r3s_x}
C {lab_pin.sym} 800 1400 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 1060 1370 0 0 {name=l241 lab=r3_s}
C {lab_pin.sym} 1020 1400 0 0 {name=l242 lab=rck90}
C {lab_pin.sym} 1060 1430 0 0 {name=l243 lab=r3s_y}
C {lab_pin.sym} 1060 1400 0 0 {name=l244 lab=VSS}
C {lab_pin.sym} 1320 1370 0 0 {name=l245 lab=r3s_y}
C {lab_pin.sym} 1280 1400 0 0 {name=l246 lab=r3_mi}
C {lab_pin.sym} 1320 1430 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=l248 lab=VSS}
C {lab_pin.sym} 1580 1370 0 0 {name=l249 lab=rt3}
C {lab_pin.sym} 1540 1400 0 0 {name=l250 lab=r3_s}
C {lab_pin.sym} 1580 1430 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l252 lab=VDD}
C {lab_pin.sym} 1840 1370 0 0 {name=l253 lab=rt3}
C {lab_pin.sym} 1800 1400 0 0 {name=l254 lab=r3_s}
C {lab_pin.sym} 1840 1430 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1840 1400 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=sel0}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=ck0}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 280 1570 0 0 {name=l261 lab=sel0}
C {lab_pin.sym} 240 1600 0 0 {name=l262 lab=ck270}
C {lab_pin.sym} 280 1630 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 280 1600 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 540 1570 0 0 {name=l265 lab=sel0}
C {lab_pin.sym} 500 1600 0 0 {name=l266 lab=rt0}
C {lab_pin.sym} 540 1630 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 540 1600 0 0 {name=l268 lab=VDD}
C {lab_pin.sym} 800 1570 0 0 {name=l269 lab=sel0}
C {lab_pin.sym} 760 1600 0 0 {name=l270 lab=ck0}
C {lab_pin.sym} 800 1630 0 0 {name=l271 lab=w0_s0}
C {lab_pin.sym} 800 1600 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 1060 1570 0 0 {name=l273 lab=w0_s0}
C {lab_pin.sym} 1020 1600 0 0 {name=l274 lab=ck270}
C {lab_pin.sym} 1060 1630 0 0 {name=l275 lab=w0_s1}
C {lab_pin.sym} 1060 1600 0 0 {name=l276 lab=VSS}
C {lab_pin.sym} 1320 1570 0 0 {name=l277 lab=w0_s1}
C {lab_pin.sym} 1280 1600 0 0 {name=l278 lab=rt0}
C {lab_pin.sym} 1320 1630 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} 1580 1570 0 0 {name=l281 lab=sel1}
C {lab_pin.sym} 1540 1600 0 0 {name=l282 lab=ck90}
C {lab_pin.sym} 1580 1630 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 1580 1600 0 0 {name=l284 lab=VDD}
C {lab_pin.sym} 1840 1570 0 0 {name=l285 lab=sel1}
C {lab_pin.sym} 1800 1600 0 0 {name=l286 lab=ck0}
C {lab_pin.sym} 1840 1630 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1840 1600 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=sel1}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=rt1}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 280 1770 0 0 {name=l293 lab=sel1}
C {lab_pin.sym} 240 1800 0 0 {name=l294 lab=ck90}
C {lab_pin.sym} 280 1830 0 0 {name=l295 lab=w1_s0}
C {lab_pin.sym} 280 1800 0 0 {name=l296 lab=VSS}
C {lab_pin.sym} 540 1770 0 0 {name=l297 lab=w1_s0}
C {lab_pin.sym} 500 1800 0 0 {name=l298 lab=ck0}
C {lab_pin.sym} 540 1830 0 0 {name=l299 lab=w1_s1}
C {lab_pin.sym} 540 1800 0 0 {name=l300 lab=VSS}
C {lab_pin.sym} 800 1770 0 0 {name=l301 lab=w1_s1}
C {lab_pin.sym} 760 1800 0 0 {name=l302 lab=rt1}
C {lab_pin.sym} 800 1830 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 800 1800 0 0 {name=l304 lab=VSS}
C {lab_pin.sym} 1060 1770 0 0 {name=l305 lab=sel2}
C {lab_pin.sym} 1020 1800 0 0 {name=l306 lab=ck180}
C {lab_pin.sym} 1060 1830 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 1060 1800 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 1320 1770 0 0 {name=l309 lab=sel2}
C {lab_pin.sym} 1280 1800 0 0 {name=l310 lab=ck90}
C {lab_pin.sym} 1320 1830 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 1320 1800 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 1580 1770 0 0 {name=l313 lab=sel2}
C {lab_pin.sym} 1540 1800 0 0 {name=l314 lab=rt2}
C {lab_pin.sym} 1580 1830 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l316 lab=VDD}
C {lab_pin.sym} 1840 1770 0 0 {name=l317 lab=sel2}
C {lab_pin.sym} 1800 1800 0 0 {name=l318 lab=ck180}
C {lab_pin.sym} 1840 1830 0 0 {name=l319 lab=w2_s0}
C {lab_pin.sym} 1840 1800 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=w2_s0}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=ck90}
C {lab_pin.sym} 20 2030 0 0 {name=l323 lab=w2_s1}
C {lab_pin.sym} 20 2000 0 0 {name=l324 lab=VSS}
C {lab_pin.sym} 280 1970 0 0 {name=l325 lab=w2_s1}
C {lab_pin.sym} 240 2000 0 0 {name=l326 lab=rt2}
C {lab_pin.sym} 280 2030 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l328 lab=VSS}
C {lab_pin.sym} 540 1970 0 0 {name=l329 lab=sel3}
C {lab_pin.sym} 500 2000 0 0 {name=l330 lab=ck270}
C {lab_pin.sym} 540 2030 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 540 2000 0 0 {name=l332 lab=VDD}
C {lab_pin.sym} 800 1970 0 0 {name=l333 lab=sel3}
C {lab_pin.sym} 760 2000 0 0 {name=l334 lab=ck180}
C {lab_pin.sym} 800 2030 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 800 2000 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} 1060 1970 0 0 {name=l337 lab=sel3}
C {lab_pin.sym} 1020 2000 0 0 {name=l338 lab=rt3}
C {lab_pin.sym} 1060 2030 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1060 2000 0 0 {name=l340 lab=VDD}
C {lab_pin.sym} 1320 1970 0 0 {name=l341 lab=sel3}
C {lab_pin.sym} 1280 2000 0 0 {name=l342 lab=ck270}
C {lab_pin.sym} 1320 2030 0 0 {name=l343 lab=w3_s0}
C {lab_pin.sym} 1320 2000 0 0 {name=l344 lab=VSS}
C {lab_pin.sym} 1580 1970 0 0 {name=l345 lab=w3_s0}
C {lab_pin.sym} 1540 2000 0 0 {name=l346 lab=ck180}
C {lab_pin.sym} 1580 2030 0 0 {name=l347 lab=w3_s1}
C {lab_pin.sym} 1580 2000 0 0 {name=l348 lab=VSS}
C {lab_pin.sym} 1840 1970 0 0 {name=l349 lab=w3_s1}
C {lab_pin.sym} 1800 2000 0 0 {name=l350 lab=rt3}
C {lab_pin.sym} 1840 2030 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1840 2000 0 0 {name=l352 lab=VSS}
C {lab_pin.sym} 20 2170 0 0 {name=l353 lab=or01}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=sel0}
C {lab_pin.sym} 20 2230 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 20 2200 0 0 {name=l356 lab=VDD}
C {lab_pin.sym} 280 2170 0 0 {name=l357 lab=or01}
C {lab_pin.sym} 240 2200 0 0 {name=l358 lab=sel1}
C {lab_pin.sym} 280 2230 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 280 2200 0 0 {name=l360 lab=VDD}
C {lab_pin.sym} 540 2170 0 0 {name=l361 lab=or01}
C {lab_pin.sym} 500 2200 0 0 {name=l362 lab=sel0}
C {lab_pin.sym} 540 2230 0 0 {name=l363 lab=oa_u}
C {lab_pin.sym} 540 2200 0 0 {name=l364 lab=VSS}
C {lab_pin.sym} 800 2170 0 0 {name=l365 lab=oa_u}
C {lab_pin.sym} 760 2200 0 0 {name=l366 lab=sel1}
C {lab_pin.sym} 800 2230 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 800 2200 0 0 {name=l368 lab=VSS}
C {lab_pin.sym} 1060 2170 0 0 {name=l369 lab=or01}
C {lab_pin.sym} 1020 2200 0 0 {name=l370 lab=sel1}
C {lab_pin.sym} 1060 2230 0 0 {name=l371 lab=oa_v}
C {lab_pin.sym} 1060 2200 0 0 {name=l372 lab=VSS}
C {lab_pin.sym} 1320 2170 0 0 {name=l373 lab=oa_v}
C {lab_pin.sym} 1280 2200 0 0 {name=l374 lab=sel0}
C {lab_pin.sym} 1320 2230 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1320 2200 0 0 {name=l376 lab=VSS}
C {lab_pin.sym} 1580 2170 0 0 {name=l377 lab=or23}
C {lab_pin.sym} 1540 2200 0 0 {name=l378 lab=sel2}
C {lab_pin.sym} 1580 2230 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 1580 2200 0 0 {name=l380 lab=VDD}
C {lab_pin.sym} 1840 2170 0 0 {name=l381 lab=or23}
C {lab_pin.sym} 1800 2200 0 0 {name=l382 lab=sel3}
C {lab_pin.sym} 1840 2230 0 0 {name=l383 lab=VDD}
C {lab_pin.sym} 1840 2200 0 0 {name=l384 lab=VDD}
C {lab_pin.sym} 20 2370 0 0 {name=l385 lab=or23}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=sel2}
C {lab_pin.sym} 20 2430 0 0 {name=l387 lab=ob_u}
C {lab_pin.sym} 20 2400 0 0 {name=l388 lab=VSS}
C {lab_pin.sym} 280 2370 0 0 {name=l389 lab=ob_u}
C {lab_pin.sym} 240 2400 0 0 {name=l390 lab=sel3}
C {lab_pin.sym} 280 2430 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 280 2400 0 0 {name=l392 lab=VSS}
C {lab_pin.sym} 540 2370 0 0 {name=l393 lab=or23}
C {lab_pin.sym} 500 2400 0 0 {name=l394 lab=sel3}
C {lab_pin.sym} 540 2430 0 0 {name=l395 lab=ob_v}
C {lab_pin.sym} 540 2400 0 0 {name=l396 lab=VSS}
C {lab_pin.sym} 800 2370 0 0 {name=l397 lab=ob_v}
C {lab_pin.sym} 760 2400 0 0 {name=l398 lab=sel2}
C {lab_pin.sym} 800 2430 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 800 2400 0 0 {name=l400 lab=VSS}
C {lab_pin.sym} 1060 2370 0 0 {name=l401 lab=qb}
C {lab_pin.sym} 1020 2400 0 0 {name=l402 lab=or01}
C {lab_pin.sym} 1060 2430 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 1060 2400 0 0 {name=l404 lab=VSS}
C {lab_pin.sym} 1320 2370 0 0 {name=l405 lab=qb}
C {lab_pin.sym} 1280 2400 0 0 {name=l406 lab=or23}
C {lab_pin.sym} 1320 2430 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1320 2400 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 1580 2370 0 0 {name=l409 lab=qb}
C {lab_pin.sym} 1540 2400 0 0 {name=l410 lab=or01}
C {lab_pin.sym} 1580 2430 0 0 {name=l411 lab=nr_u}
C {lab_pin.sym} 1580 2400 0 0 {name=l412 lab=VDD}
C {lab_pin.sym} 1840 2370 0 0 {name=l413 lab=nr_u}
C {lab_pin.sym} 1800 2400 0 0 {name=l414 lab=or23}
C {lab_pin.sym} 1840 2430 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 1840 2400 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} 20 2570 0 0 {name=l417 lab=qb}
C {lab_pin.sym} -20 2600 0 0 {name=l418 lab=or23}
C {lab_pin.sym} 20 2630 0 0 {name=l419 lab=nr_v}
C {lab_pin.sym} 20 2600 0 0 {name=l420 lab=VDD}
C {lab_pin.sym} 280 2570 0 0 {name=l421 lab=nr_v}
C {lab_pin.sym} 240 2600 0 0 {name=l422 lab=or01}
C {lab_pin.sym} 280 2630 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 280 2600 0 0 {name=l424 lab=VDD}
C {lab_pin.sym} 540 2570 0 0 {name=l425 lab=q}
C {lab_pin.sym} 500 2600 0 0 {name=l426 lab=qb}
C {lab_pin.sym} 540 2630 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 540 2600 0 0 {name=l428 lab=VDD}
C {lab_pin.sym} 800 2570 0 0 {name=l429 lab=q}
C {lab_pin.sym} 760 2600 0 0 {name=l430 lab=qb}
C {lab_pin.sym} 800 2630 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 800 2600 0 0 {name=l432 lab=VSS}
C {lab_pin.sym} 0 3200 0 0 {name=l433 lab=ck0}
C {lab_pin.sym} 160 3200 0 0 {name=l434 lab=ck180}
C {lab_pin.sym} 320 3200 0 0 {name=l435 lab=ck270}
C {lab_pin.sym} 480 3200 0 0 {name=l436 lab=ck90}
C {lab_pin.sym} 640 3200 0 0 {name=l437 lab=d0}
C {lab_pin.sym} 800 3200 0 0 {name=l438 lab=d1}
C {lab_pin.sym} 960 3200 0 0 {name=l439 lab=d2}
C {lab_pin.sym} 1120 3200 0 0 {name=l440 lab=d3}
C {lab_pin.sym} 0 3300 0 0 {name=l441 lab=nr_u}
C {lab_pin.sym} 160 3300 0 0 {name=l442 lab=nr_v}
C {lab_pin.sym} 320 3300 0 0 {name=l443 lab=oa_u}
C {lab_pin.sym} 480 3300 0 0 {name=l444 lab=oa_v}
C {lab_pin.sym} 640 3300 0 0 {name=l445 lab=ob_u}
C {lab_pin.sym} 800 3300 0 0 {name=l446 lab=ob_v}
C {lab_pin.sym} 960 3300 0 0 {name=l447 lab=or01}
C {lab_pin.sym} 1120 3300 0 0 {name=l448 lab=or23}
C {lab_pin.sym} 0 3400 0 0 {name=l449 lab=q}
C {lab_pin.sym} 160 3400 0 0 {name=l450 lab=qb}
C {lab_pin.sym} 320 3400 0 0 {name=l451 lab=r0_m}
C {lab_pin.sym} 480 3400 0 0 {name=l452 lab=r0_mi}
C {lab_pin.sym} 640 3400 0 0 {name=l453 lab=r0_s}
C {lab_pin.sym} 800 3400 0 0 {name=l454 lab=r0m_x}
C {lab_pin.sym} 960 3400 0 0 {name=l455 lab=r0m_y}
C {lab_pin.sym} 1120 3400 0 0 {name=l456 lab=r0s_x}
C {lab_pin.sym} 0 3500 0 0 {name=l457 lab=r0s_y}
C {lab_pin.sym} 160 3500 0 0 {name=l458 lab=r1_m}
C {lab_pin.sym} 320 3500 0 0 {name=l459 lab=r1_mi}
C {lab_pin.sym} 480 3500 0 0 {name=l460 lab=r1_s}
C {lab_pin.sym} 640 3500 0 0 {name=l461 lab=r1m_x}
C {lab_pin.sym} 800 3500 0 0 {name=l462 lab=r1m_y}
C {lab_pin.sym} 960 3500 0 0 {name=l463 lab=r1s_x}
C {lab_pin.sym} 1120 3500 0 0 {name=l464 lab=r1s_y}
C {lab_pin.sym} 0 3600 0 0 {name=l465 lab=r2_m}
C {lab_pin.sym} 160 3600 0 0 {name=l466 lab=r2_mi}
C {lab_pin.sym} 320 3600 0 0 {name=l467 lab=r2_s}
C {lab_pin.sym} 480 3600 0 0 {name=l468 lab=r2m_x}
C {lab_pin.sym} 640 3600 0 0 {name=l469 lab=r2m_y}
C {lab_pin.sym} 800 3600 0 0 {name=l470 lab=r2s_x}
C {lab_pin.sym} 960 3600 0 0 {name=l471 lab=r2s_y}
C {lab_pin.sym} 1120 3600 0 0 {name=l472 lab=r3_m}
C {lab_pin.sym} 0 3700 0 0 {name=l473 lab=r3_mi}
C {lab_pin.sym} 160 3700 0 0 {name=l474 lab=r3_s}
C {lab_pin.sym} 320 3700 0 0 {name=l475 lab=r3m_x}
C {lab_pin.sym} 480 3700 0 0 {name=l476 lab=r3m_y}
C {lab_pin.sym} 640 3700 0 0 {name=l477 lab=r3s_x}
C {lab_pin.sym} 800 3700 0 0 {name=l478 lab=r3s_y}
C {lab_pin.sym} 960 3700 0 0 {name=l479 lab=rck0}
C {lab_pin.sym} 1120 3700 0 0 {name=l480 lab=rck0_b}
C {lab_pin.sym} 0 3800 0 0 {name=l481 lab=rck180}
C {lab_pin.sym} 160 3800 0 0 {name=l482 lab=rck180_b}
C {lab_pin.sym} 320 3800 0 0 {name=l483 lab=rck270}
C {lab_pin.sym} 480 3800 0 0 {name=l484 lab=rck270_b}
C {lab_pin.sym} 640 3800 0 0 {name=l485 lab=rck90}
C {lab_pin.sym} 800 3800 0 0 {name=l486 lab=rck90_b}
C {lab_pin.sym} 960 3800 0 0 {name=l487 lab=rt0}
C {lab_pin.sym} 1120 3800 0 0 {name=l488 lab=rt1}
C {lab_pin.sym} 0 3900 0 0 {name=l489 lab=rt2}
C {lab_pin.sym} 160 3900 0 0 {name=l490 lab=rt3}
C {lab_pin.sym} 320 3900 0 0 {name=l491 lab=sel0}
C {lab_pin.sym} 480 3900 0 0 {name=l492 lab=sel1}
C {lab_pin.sym} 640 3900 0 0 {name=l493 lab=sel2}
C {lab_pin.sym} 800 3900 0 0 {name=l494 lab=sel3}
C {lab_pin.sym} 960 3900 0 0 {name=l495 lab=w0_s0}
C {lab_pin.sym} 1120 3900 0 0 {name=l496 lab=w0_s1}
C {lab_pin.sym} 0 4000 0 0 {name=l497 lab=w1_s0}
C {lab_pin.sym} 160 4000 0 0 {name=l498 lab=w1_s1}
C {lab_pin.sym} 320 4000 0 0 {name=l499 lab=w2_s0}
C {lab_pin.sym} 480 4000 0 0 {name=l500 lab=w2_s1}
C {lab_pin.sym} 640 4000 0 0 {name=l501 lab=w3_s0}
C {lab_pin.sym} 800 4000 0 0 {name=l502 lab=w3_s1}
