v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R-2R on inverted bits, so out falls as the code rises (bp: stronger, bn: weaker)} -600 -200 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=Rt value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sel=true lab=n0}
C {lab_pin.sym} 0 30 0 0 {name=l2 sel=true lab=VSS}
T {ladder termination 2R} 120 -10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 120 0 0 {name=Np0 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 90 0 0 {name=l3 sel=true lab=sw0}
C {lab_pin.sym} -20 120 0 0 {name=l4 sel=true lab=code0}
C {lab_pin.sym} 20 150 0 0 {name=l5 sel=true lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l6 sel=true lab=VDD}
T {switch, 2.5k against 80k} 120 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 240 0 0 {name=Nn0 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 210 0 0 {name=l7 sel=true lab=sw0}
C {lab_pin.sym} -20 240 0 0 {name=l8 sel=true lab=code0}
C {lab_pin.sym} 20 270 0 0 {name=l9 sel=true lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l10 sel=true lab=VSS}
T {switch, 2.5k against 80k} 120 230 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 360 0 0 {name=C1}
C {lab_pin.sym} -300 360 0 0 {name=l11 sel=true lab=sw0}
C {res.sym} 0 480 0 0 {name=R2r0 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 450 0 0 {name=l12 sel=true lab=sw0}
C {lab_pin.sym} 0 510 0 0 {name=l13 sel=true lab=n0}
T {2R leg} 120 470 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=Rr0 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l14 sel=true lab=n0}
C {lab_pin.sym} 0 630 0 0 {name=l15 sel=true lab=n1}
T {R} 120 590 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 720 0 0 {name=C2}
C {lab_pin.sym} -300 720 0 0 {name=l16 sel=true lab=code0}
C {sym/wire.sym} -300 840 0 0 {name=C3}
C {lab_pin.sym} -300 840 0 0 {name=l17 sel=true lab=n0}
C {sym/pfet.sym} 0 960 0 0 {name=Np1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l18 sel=true lab=sw1}
C {lab_pin.sym} -20 960 0 0 {name=l19 sel=true lab=code1}
C {lab_pin.sym} 20 990 0 0 {name=l20 sel=true lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l21 sel=true lab=VDD}
T {switch, 2.5k against 80k} 120 950 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1080 0 0 {name=Nn1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1050 0 0 {name=l22 sel=true lab=sw1}
C {lab_pin.sym} -20 1080 0 0 {name=l23 sel=true lab=code1}
C {lab_pin.sym} 20 1110 0 0 {name=l24 sel=true lab=VSS}
C {lab_pin.sym} 20 1080 0 0 {name=l25 sel=true lab=VSS}
T {switch, 2.5k against 80k} 120 1070 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 1200 0 0 {name=C4}
C {lab_pin.sym} -300 1200 0 0 {name=l26 sel=true lab=sw1}
C {res.sym} 0 1320 0 0 {name=R2r1 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l27 sel=true lab=sw1}
C {lab_pin.sym} 0 1350 0 0 {name=l28 sel=true lab=n1}
T {2R leg} 120 1310 0 0 0.2 0.2 {}
C {res.sym} 0 1440 0 0 {name=Rr1 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l29 sel=true lab=n1}
C {lab_pin.sym} 0 1470 0 0 {name=l30 sel=true lab=n2}
T {R} 120 1430 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 1560 0 0 {name=C5}
C {lab_pin.sym} -300 1560 0 0 {name=l31 sel=true lab=code1}
C {sym/wire.sym} -300 1680 0 0 {name=C6}
C {lab_pin.sym} -300 1680 0 0 {name=l32 sel=true lab=n1}
C {sym/pfet.sym} 0 1800 0 0 {name=Np2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l33 sel=true lab=sw2}
C {lab_pin.sym} -20 1800 0 0 {name=l34 sel=true lab=code2}
C {lab_pin.sym} 20 1830 0 0 {name=l35 sel=true lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l36 sel=true lab=VDD}
T {switch, 2.5k against 80k} 120 1790 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1920 0 0 {name=Nn2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1890 0 0 {name=l37 sel=true lab=sw2}
C {lab_pin.sym} -20 1920 0 0 {name=l38 sel=true lab=code2}
C {lab_pin.sym} 20 1950 0 0 {name=l39 sel=true lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l40 sel=true lab=VSS}
T {switch, 2.5k against 80k} 120 1910 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 2040 0 0 {name=C7}
C {lab_pin.sym} -300 2040 0 0 {name=l41 sel=true lab=sw2}
C {res.sym} 0 2160 0 0 {name=R2r2 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 2130 0 0 {name=l42 sel=true lab=sw2}
C {lab_pin.sym} 0 2190 0 0 {name=l43 sel=true lab=n2}
T {2R leg} 120 2150 0 0 0.2 0.2 {}
C {res.sym} 0 2280 0 0 {name=Rr2 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 2250 0 0 {name=l44 sel=true lab=n2}
C {lab_pin.sym} 0 2310 0 0 {name=l45 sel=true lab=n3}
T {R} 120 2270 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 2400 0 0 {name=C8}
C {lab_pin.sym} -300 2400 0 0 {name=l46 sel=true lab=code2}
C {sym/wire.sym} -300 2520 0 0 {name=C9}
C {lab_pin.sym} -300 2520 0 0 {name=l47 sel=true lab=n2}
C {sym/pfet.sym} 0 2640 0 0 {name=Np3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 2610 0 0 {name=l48 sel=true lab=sw3}
C {lab_pin.sym} -20 2640 0 0 {name=l49 sel=true lab=code3}
C {lab_pin.sym} 20 2670 0 0 {name=l50 sel=true lab=VDD}
C {lab_pin.sym} 20 2640 0 0 {name=l51 sel=true lab=VDD}
T {switch, 2.5k against 80k} 120 2630 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2760 0 0 {name=Nn3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2730 0 0 {name=l52 sel=true lab=sw3}
C {lab_pin.sym} -20 2760 0 0 {name=l53 sel=true lab=code3}
C {lab_pin.sym} 20 2790 0 0 {name=l54 sel=true lab=VSS}
C {lab_pin.sym} 20 2760 0 0 {name=l55 sel=true lab=VSS}
T {switch, 2.5k against 80k} 120 2750 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 2880 0 0 {name=C10}
C {lab_pin.sym} -300 2880 0 0 {name=l56 sel=true lab=sw3}
C {res.sym} 0 3000 0 0 {name=R2r3 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l57 sel=true lab=sw3}
C {lab_pin.sym} 0 3030 0 0 {name=l58 sel=true lab=n3}
T {2R leg} 120 2990 0 0 0.2 0.2 {}
C {res.sym} 0 3120 0 0 {name=Rr3 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l59 sel=true lab=n3}
C {lab_pin.sym} 0 3150 0 0 {name=l60 sel=true lab=n4}
T {R} 120 3110 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 3240 0 0 {name=C11}
C {lab_pin.sym} -300 3240 0 0 {name=l61 sel=true lab=code3}
C {sym/wire.sym} -300 3360 0 0 {name=C12}
C {lab_pin.sym} -300 3360 0 0 {name=l62 sel=true lab=n3}
C {sym/pfet.sym} 0 3480 0 0 {name=Np4 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 3450 0 0 {name=l63 sel=true lab=sw4}
C {lab_pin.sym} -20 3480 0 0 {name=l64 sel=true lab=code4}
C {lab_pin.sym} 20 3510 0 0 {name=l65 sel=true lab=VDD}
C {lab_pin.sym} 20 3480 0 0 {name=l66 sel=true lab=VDD}
T {switch, 2.5k against 80k} 120 3470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3600 0 0 {name=Nn4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3570 0 0 {name=l67 sel=true lab=sw4}
C {lab_pin.sym} -20 3600 0 0 {name=l68 sel=true lab=code4}
C {lab_pin.sym} 20 3630 0 0 {name=l69 sel=true lab=VSS}
C {lab_pin.sym} 20 3600 0 0 {name=l70 sel=true lab=VSS}
T {switch, 2.5k against 80k} 120 3590 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 3720 0 0 {name=C13}
C {lab_pin.sym} -300 3720 0 0 {name=l71 sel=true lab=sw4}
C {res.sym} 0 3840 0 0 {name=R2r4 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 3810 0 0 {name=l72 sel=true lab=sw4}
C {lab_pin.sym} 0 3870 0 0 {name=l73 sel=true lab=n4}
T {2R leg} 120 3830 0 0 0.2 0.2 {}
C {res.sym} 0 3960 0 0 {name=Rr4 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 3930 0 0 {name=l74 sel=true lab=n4}
C {lab_pin.sym} 0 3990 0 0 {name=l75 sel=true lab=n5}
T {R} 120 3950 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 4080 0 0 {name=C14}
C {lab_pin.sym} -300 4080 0 0 {name=l76 sel=true lab=code4}
C {sym/wire.sym} -300 4200 0 0 {name=C15}
C {lab_pin.sym} -300 4200 0 0 {name=l77 sel=true lab=n4}
C {sym/pfet.sym} 0 4320 0 0 {name=Np5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 4290 0 0 {name=l78 sel=true lab=sw5}
C {lab_pin.sym} -20 4320 0 0 {name=l79 sel=true lab=code5}
C {lab_pin.sym} 20 4350 0 0 {name=l80 sel=true lab=VDD}
C {lab_pin.sym} 20 4320 0 0 {name=l81 sel=true lab=VDD}
T {switch, 2.5k against 80k} 120 4310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 4440 0 0 {name=Nn5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 4410 0 0 {name=l82 sel=true lab=sw5}
C {lab_pin.sym} -20 4440 0 0 {name=l83 sel=true lab=code5}
C {lab_pin.sym} 20 4470 0 0 {name=l84 sel=true lab=VSS}
C {lab_pin.sym} 20 4440 0 0 {name=l85 sel=true lab=VSS}
T {switch, 2.5k against 80k} 120 4430 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 4560 0 0 {name=C16}
C {lab_pin.sym} -300 4560 0 0 {name=l86 sel=true lab=sw5}
C {res.sym} 0 4680 0 0 {name=R2r5 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 0 4650 0 0 {name=l87 sel=true lab=sw5}
C {lab_pin.sym} 0 4710 0 0 {name=l88 sel=true lab=n5}
T {2R leg} 120 4670 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 4800 0 0 {name=C17}
C {lab_pin.sym} -300 4800 0 0 {name=l89 sel=true lab=code5}
C {sym/wire.sym} -300 4920 0 0 {name=C18}
C {lab_pin.sym} -300 4920 0 0 {name=l90 sel=true lab=n5}
C {res.sym} 0 5040 0 0 {name=Rlim value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 0 5010 0 0 {name=l91 sel=true lab=n5}
C {lab_pin.sym} 0 5070 0 0 {name=l92 sel=true lab=ref}
T {range 1/5 of VDD from ref, keeps 0.3 V overdrive} 120 5030 0 0 0.2 0.2 {}
C {res.sym} 0 5160 0 0 {name=Rout value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 5130 0 0 {name=l93 sel=true lab=n5}
C {lab_pin.sym} 0 5190 0 0 {name=l94 sel=true lab=out}
T {isolates the decap} 120 5150 0 0 0.2 0.2 {}
C {capa.sym} 0 5280 0 0 {name=Cdec value="\{2p*cscale\}" m=1}
C {lab_pin.sym} 0 5250 0 0 {name=l95 sel=true lab=out}
C {lab_pin.sym} 0 5310 0 0 {name=l96 sel=true lab=VSS}
T {decap, holds the bias against gate kicks} 120 5270 0 0 0.2 0.2 {}
C {sym/wire.sym} -300 5400 0 0 {name=C19}
C {lab_pin.sym} -300 5400 0 0 {name=l97 sel=true lab=ref}
C {sym/wire.sym} -300 5520 0 0 {name=C20}
C {lab_pin.sym} -300 5520 0 0 {name=l98 sel=true lab=out}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=code0}
C {ipin.sym} -600 120 0 0 {name=p4 lab=code1}
C {ipin.sym} -600 160 0 0 {name=p5 lab=code2}
C {ipin.sym} -600 200 0 0 {name=p6 lab=code3}
C {ipin.sym} -600 240 0 0 {name=p7 lab=code4}
C {ipin.sym} -600 280 0 0 {name=p8 lab=code5}
C {ipin.sym} -600 320 0 0 {name=p9 lab=ref}
C {opin.sym} -600 360 0 0 {name=p10 lab=out}
