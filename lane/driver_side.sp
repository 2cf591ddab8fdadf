* driver_side: one SST driver side with its pre-drivers and FFE tap selects

.subckt driver_side VDD VSS d00 d01 d10 d11 p00 p01 p10 p11 zo0 zo1 zo2 zo3 zm0 zm1 zm2 zm3
+ bp_o bn_o bp_m bn_m th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 f0 f1 f2 pad

* PRE-DRIVERS, CURRENT SYMBOL
xpd00 VDD VSS d00 pd pd_nc predrv
xpd11 VDD VSS d11 pu_nc pu_b predrv
xpd10 VDD VSS d10 hi hi_b predrv
xpd01 VDD VSS d01 lo lo_b predrv

* PRE-DRIVERS, PREVIOUS SYMBOL
* The post-cursor is the previous symbol inverted, so p11 pulls down, p00 pulls up,
* p01 drives the upper middle and p10 the lower middle.
xpp11 VDD VSS p11 ppd ppd_nc predrv
xpp00 VDD VSS p00 ppu_nc ppu_b predrv
xpp01 VDD VSS p01 phi phi_b predrv
xpp10 VDD VSS p10 plo plo_b predrv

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
xouter VDD VSS pu_b pd zo0 zo1 zo2 zo3 bp_o bn_o drv sst_outer

* outer tap groups of 1, 2 and 4 units
xtou0 VDD VSS pu_b ppu_b f0 ou0 tapsel
xtod0 VDD VSS pd ppd f0 od0 tapsel
xuo0 VDD VSS ou0 od0 bp_o bn_o drv sst_unit
xtou1 VDD VSS pu_b ppu_b f1 ou1 tapsel
xtod1 VDD VSS pd ppd f1 od1 tapsel
xuo1a VDD VSS ou1 od1 bp_o bn_o drv sst_unit
xuo1b VDD VSS ou1 od1 bp_o bn_o drv sst_unit
xtou2 VDD VSS pu_b ppu_b f2 ou2 tapsel
xtod2 VDD VSS pd ppd f2 od2 tapsel
xuo2a VDD VSS ou2 od2 bp_o bn_o drv sst_unit
xuo2b VDD VSS ou2 od2 bp_o bn_o drv sst_unit
xuo2c VDD VSS ou2 od2 bp_o bn_o drv sst_unit
xuo2d VDD VSS ou2 od2 bp_o bn_o drv sst_unit

* MIDDLE SET
xmiddle VDD VSS hi hi_b lo lo_b th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 zm0 zm1 zm2 zm3
+ bp_m bn_m drv sst_middle

* middle tap groups: 1 F unit, then 1 F and 1 R, then 3 F and 1 R
* At the default tap code (groups 2 and 4) the post units split 4 F to 2 R, exactly 2:1.
xthb0 VDD VSS hi_b phi_b f0 hb0 tapsel
xtlo0 VDD VSS lo plo f0 lo0 tapsel
xum0 VDD VSS hb0 lo0 bp_m bn_m drv sst_unit
xthb1 VDD VSS hi_b phi_b f1 hb1 tapsel
xtlo1 VDD VSS lo plo f1 lo1 tapsel
xtlb1 VDD VSS lo_b plo_b f1 lb1 tapsel
xthi1 VDD VSS hi phi f1 hd1 tapsel
xum1f VDD VSS hb1 lo1 bp_m bn_m drv sst_unit
xum1r VDD VSS lb1 hd1 bp_m bn_m drv sst_unit
xthb2 VDD VSS hi_b phi_b f2 hb2 tapsel
xtlo2 VDD VSS lo plo f2 lo2 tapsel
xtlb2 VDD VSS lo_b plo_b f2 lb2 tapsel
xthi2 VDD VSS hi phi f2 hd2 tapsel
xum2f1 VDD VSS hb2 lo2 bp_m bn_m drv sst_unit
xum2f2 VDD VSS hb2 lo2 bp_m bn_m drv sst_unit
xum2f3 VDD VSS hb2 lo2 bp_m bn_m drv sst_unit
xum2r VDD VSS lb2 hd2 bp_m bn_m drv sst_unit

* SHARED SERIES RESISTOR
rs drv pad {5*rscale}
.ends
