v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/nfet.sym} 0 0 0 0 {name=Nlocaln model=nmos_lvt nfin=2080000 l=20n}
T {2.08M fins at about 0.096 fF each with the fin loads: 200 pF, undamped for the edges} -20 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 0 0 0 {name=Nlocalp model=pmos_lvt nfin=2080000 l=20n}
T {2.08M fins: 200 pF, undamped} 280 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 0 0 0 {name=Nbulk model=nmos_lvt nfin=8320000 l=20n}
T {8.32M fins: 800 pF behind Rdamp} 580 40 0 0 0.15 0.15 {}
C {res.sym} 600 -120 0 0 {name=Rdamp value="\{0.71*rscale\}" m=1}
T {sqrt(0.6 nH / 1.2 nF) of the package loop against the whole bank} 620 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bank}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 600 -150 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 600 -90 0 0 {name=l14 lab=bank}
C {iopin.sym} 0 400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 400 0 0 {name=p2 lab=VSS}
C {sym/wire.sym} 0 600 0 0 {name=C1}
C {lab_pin.sym} 0 600 0 0 {name=l15 lab=bank}
