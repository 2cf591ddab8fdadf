v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Np0 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=sel_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=VDD}
T {static select} 120 -10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 120 0 0 {name=Nn0 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 sel=true lab=sel_b}
C {lab_pin.sym} -20 120 0 0 {name=l6 sel=true lab=sel}
C {lab_pin.sym} 20 150 0 0 {name=l7 sel=true lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l8 sel=true lab=VSS}
T {static select} 120 110 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 240 0 0 {name=C1}
C {lab_pin.sym} -300 240 0 0 {name=l9 sel=true lab=sel_b}
C {sym/nfet.sym} 0 360 0 0 {name=Nmn model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 330 0 0 {name=l10 sel=true lab=y}
C {lab_pin.sym} -20 360 0 0 {name=l11 sel=true lab=sel_b}
C {lab_pin.sym} 20 390 0 0 {name=l12 sel=true lab=main}
C {lab_pin.sym} 20 360 0 0 {name=l13 sel=true lab=VSS}
T {pass gate into up to 206 switch fins, 5.7 unit gates} 120 350 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=Nmp model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l14 sel=true lab=y}
C {lab_pin.sym} -20 480 0 0 {name=l15 sel=true lab=sel}
C {lab_pin.sym} 20 510 0 0 {name=l16 sel=true lab=main}
C {lab_pin.sym} 20 480 0 0 {name=l17 sel=true lab=VDD}
T {pass gate into up to 206 switch fins, 5.7 unit gates} 120 470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=Npn model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l18 sel=true lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l19 sel=true lab=sel}
C {lab_pin.sym} 20 630 0 0 {name=l20 sel=true lab=post}
C {lab_pin.sym} 20 600 0 0 {name=l21 sel=true lab=VSS}
T {pass gate into up to 206 switch fins, 5.7 unit gates} 120 590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 720 0 0 {name=Npp model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 690 0 0 {name=l22 sel=true lab=y}
C {lab_pin.sym} -20 720 0 0 {name=l23 sel=true lab=sel_b}
C {lab_pin.sym} 20 750 0 0 {name=l24 sel=true lab=post}
C {lab_pin.sym} 20 720 0 0 {name=l25 sel=true lab=VDD}
T {pass gate into up to 206 switch fins, 5.7 unit gates} 120 710 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 840 0 0 {name=C2}
C {lab_pin.sym} -300 840 0 0 {name=l26 sel=true lab=main}
C {sym/wire.sym} -300 960 0 0 {name=C3}
C {lab_pin.sym} -300 960 0 0 {name=l27 sel=true lab=post}
C {sym/wire.sym} -300 1080 0 0 {name=C4}
C {lab_pin.sym} -300 1080 0 0 {name=l28 sel=true lab=sel}
C {sym/wire.sym} -300 1200 0 0 {name=C5}
C {lab_pin.sym} -300 1200 0 0 {name=l29 sel=true lab=y}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=main}
C {ipin.sym} -600 120 0 0 {name=p4 lab=post}
C {ipin.sym} -600 160 0 0 {name=p5 lab=sel}
C {opin.sym} -600 200 0 0 {name=p6 lab=y}
