* driver_side: one SST driver side with its pre-drivers

.subckt driver_side VDD VSS d00 d01 d10 d11 p00 p01 p10 p11 zo0 zo1 zo2 zo3 zo4 zm0 zm1 zm2 zm3 zm4
+ bpo0 bpo1 bpo2 bpo3 bpo4 bpo5 bno0 bno1 bno2 bno3 bno4 bno5
+ bpm0 bpm1 bpm2 bpm3 bpm4 bpm5 bnm0 bnm1 bnm2 bnm3 bnm4 bnm5
+ th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 f0 f1 f2 pad

* PRE-DRIVERS, CURRENT SYMBOL
xpd00 VDD VSS d00 pd predrv_pd
xpd11 VDD VSS d11 pu_b predrv_pu
xpd10 VDD VSS d10 hi hi_b predrv_hi
xpd01 VDD VSS d01 lo lo_b predrv_lo

* PRE-DRIVERS, PREVIOUS SYMBOL
* The post-cursor is the previous symbol inverted, so p11 pulls down, p00 pulls up,
* p01 drives the upper middle and p10 the lower middle.
xpp11 VDD VSS p11 ppd predrv_ppd
xpp00 VDD VSS p00 ppu_b predrv_ppu
xpp01 VDD VSS p01 phi phi_b predrv_phi
xpp10 VDD VSS p10 plo plo_b predrv_plo

* GATE WIRING
* Each gate net runs along about 50 units, estimated at 4 fF.
cw1 pu_b VSS {4f*cscale*wirescale}
cw2 pd VSS {4f*cscale*wirescale}
cw3 hi VSS {4f*cscale*wirescale}
cw4 hi_b VSS {4f*cscale*wirescale}
cw5 lo VSS {4f*cscale*wirescale}
cw6 lo_b VSS {4f*cscale*wirescale}
cw7 ppu_b VSS {2f*cscale*wirescale}
cw8 ppd VSS {2f*cscale*wirescale}
cw9 phi VSS {2f*cscale*wirescale}
cw10 phi_b VSS {2f*cscale*wirescale}
cw11 plo VSS {2f*cscale*wirescale}
cw12 plo_b VSS {2f*cscale*wirescale}
cw13 drv VSS {10f*cscale*wirescale}

* OUTER SET
xouter VDD VSS pu_b pd ppu_b ppd f0 f1 f2 zo0 zo1 zo2 zo3 zo4
+ bpo0 bpo1 bpo2 bpo3 bpo4 bpo5 bno0 bno1 bno2 bno3 bno4 bno5 drv sst_outer

* MIDDLE SET
xmiddle VDD VSS hi hi_b lo lo_b phi phi_b plo plo_b f0 f1 f2
+ th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 zm0 zm1 zm2 zm3 zm4
+ bpm0 bpm1 bpm2 bpm3 bpm4 bpm5 bnm0 bnm1 bnm2 bnm3 bnm4 bnm5 drv sst_middle

* SHARED SERIES RESISTOR
rs drv pad {5*rscale}
.ends
