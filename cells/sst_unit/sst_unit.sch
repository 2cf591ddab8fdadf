v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Nbp model=pmos_lvt nfin=56 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=pm}
C {lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=bp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sel=true lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=VDD}
T {enable, static, sized up to keep the switch gate small} 120 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 120 0 0 {name=Nsp model=pmos_lvt nfin=36 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l5 sel=true lab=pd}
C {lab_pin.sym} -20 120 0 0 {name=l6 sel=true lab=up_b}
C {lab_pin.sym} 20 150 0 0 {name=l7 sel=true lab=pm}
C {lab_pin.sym} 20 120 0 0 {name=l8 sel=true lab=VDD}
C {res.sym} 0 240 0 0 {name=Rp value="\{1420*rscale\}" m=1}
C {lab_pin.sym} 0 210 0 0 {name=l9 sel=true lab=pd}
C {lab_pin.sym} 0 270 0 0 {name=l10 sel=true lab=out}
T {ballast, 4/5 of the leg drop at tt, 3/4 at ss} 120 230 0 0 0.2 0.2 {}
C {res.sym} 0 360 0 0 {name=Rn value="\{1400*rscale\}" m=1}
C {lab_pin.sym} 0 330 0 0 {name=l11 sel=true lab=out}
C {lab_pin.sym} 0 390 0 0 {name=l12 sel=true lab=nd}
T {ballast, 4/5 of the leg drop at tt, 3/4 at ss} 120 350 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 480 0 0 {name=Nsn model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l13 sel=true lab=nd}
C {lab_pin.sym} -20 480 0 0 {name=l14 sel=true lab=dn}
C {lab_pin.sym} 20 510 0 0 {name=l15 sel=true lab=nm}
C {lab_pin.sym} 20 480 0 0 {name=l16 sel=true lab=VSS}
C {sym/nfet.sym} 0 600 0 0 {name=Nbn model=nmos_lvt nfin=40 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l17 sel=true lab=nm}
C {lab_pin.sym} -20 600 0 0 {name=l18 sel=true lab=bn}
C {lab_pin.sym} 20 630 0 0 {name=l19 sel=true lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l20 sel=true lab=VSS}
T {enable, static, sized up to keep the switch gate small} 120 590 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 720 0 0 {name=C1}
C {lab_pin.sym} -300 720 0 0 {name=l21 sel=true lab=pm}
C {sym/wire.sym} -300 840 0 0 {name=C2}
C {lab_pin.sym} -300 840 0 0 {name=l22 sel=true lab=bp}
C {sym/wire.sym} -300 960 0 0 {name=C3}
C {lab_pin.sym} -300 960 0 0 {name=l23 sel=true lab=pd}
C {sym/wire.sym} -300 1080 0 0 {name=C4}
C {lab_pin.sym} -300 1080 0 0 {name=l24 sel=true lab=up_b}
C {sym/wire.sym} -300 1200 0 0 {name=C5}
C {lab_pin.sym} -300 1200 0 0 {name=l25 sel=true lab=out}
C {sym/wire.sym} -300 1320 0 0 {name=C6}
C {lab_pin.sym} -300 1320 0 0 {name=l26 sel=true lab=nd}
C {sym/wire.sym} -300 1440 0 0 {name=C7}
C {lab_pin.sym} -300 1440 0 0 {name=l27 sel=true lab=dn}
C {sym/wire.sym} -300 1560 0 0 {name=C8}
C {lab_pin.sym} -300 1560 0 0 {name=l28 sel=true lab=nm}
C {sym/wire.sym} -300 1680 0 0 {name=C9}
C {lab_pin.sym} -300 1680 0 0 {name=l29 sel=true lab=bn}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=up_b}
C {ipin.sym} -600 120 0 0 {name=p4 lab=dn}
C {ipin.sym} -600 160 0 0 {name=p5 lab=bp}
C {ipin.sym} -600 200 0 0 {name=p6 lab=bn}
C {opin.sym} -600 240 0 0 {name=p7 lab=out}
