* kahlevel transmit slice

.subckt slice VDD VSS ck0 ck90 ck180 ck270 ck2g ck1g
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ zo0 zo1 zo2 zo3 zo4 zm0 zm1 zm2 zm3 zm4
+ bpo0 bpo1 bpo2 bpo3 bpo4 bpo5 bno0 bno1 bno2 bno3 bno4 bno5
+ bpm0 bpm1 bpm2 bpm3 bpm4 bpm5 bnm0 bnm1 bnm2 bnm3 bnm4 bnm5
+ c10_0 c10_1 c10_2 c10_3 c10_4 c01_0 c01_1 c01_2 c01_3 c01_4
+ f0 f1 f2 txp txn

* CLOCKS
xclock VDD VSS ck0 ck90 ck180 ck270 c0 c90 c180 c270 ck2g ck2gb ck1g clocking

* SERIALIZERS
xmsb VDD VSS msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 ck2g ck2gb c0 c90 c180 c270
+ msb_main msb_post serializer
xlsb VDD VSS lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 ck2g ck2gb c0 c90 c180 c270
+ lsb_main lsb_post serializer

* DECODE
xdmain VDD VSS msb_main lsb_main d00 d01 d10 d11 decode
xdpost VDD VSS msb_post lsb_post p00 p01 p10 p11 decode

* DRIVER SIDES
* The N side sends the complementary level, so its one-hot lines are swapped
* end for end, and c10 trims its lower middle level, c01 its upper.
xdrvp VDD VSS d00 d01 d10 d11 p00 p01 p10 p11 zo0 zo1 zo2 zo3 zo4 zm0 zm1 zm2 zm3 zm4
+ bpo0 bpo1 bpo2 bpo3 bpo4 bpo5 bno0 bno1 bno2 bno3 bno4 bno5 bpm0 bpm1 bpm2 bpm3 bpm4 bpm5 bnm0 bnm1 bnm2 bnm3 bnm4 bnm5
+ c10_0 c10_1 c10_2 c10_3 c10_4 c01_0 c01_1 c01_2 c01_3 c01_4 f0 f1 f2 txp driver_side
xdrvn VDD VSS d11 d10 d01 d00 p11 p10 p01 p00 zo0 zo1 zo2 zo3 zo4 zm0 zm1 zm2 zm3 zm4
+ bpo0 bpo1 bpo2 bpo3 bpo4 bpo5 bno0 bno1 bno2 bno3 bno4 bno5 bpm0 bpm1 bpm2 bpm3 bpm4 bpm5 bnm0 bnm1 bnm2 bnm3 bnm4 bnm5
+ c01_0 c01_1 c01_2 c01_3 c01_4 c10_0 c10_1 c10_2 c10_3 c10_4 f0 f1 f2 txn driver_side

* PADS
xpadp VSS txp esd_pad
xpadn VSS txn esd_pad

* DECOUPLING
xdecap VDD VSS decap

* WIRE LOADS
* Estimated from the planned floorplan at 0.2 fF/um: clock phases run about
* 40 um across both streams, and the decode lines 25 um to both driver sides.
cw_c0 c0 VSS {8f*cscale*wirescale}
cw_c90 c90 VSS {8f*cscale*wirescale}
cw_c180 c180 VSS {8f*cscale*wirescale}
cw_c270 c270 VSS {8f*cscale*wirescale}
cw_ck2g ck2g VSS {8f*cscale*wirescale}
cw_ck2gb ck2gb VSS {8f*cscale*wirescale}
cw_d00 d00 VSS {5f*cscale*wirescale}
cw_d01 d01 VSS {5f*cscale*wirescale}
cw_d10 d10 VSS {5f*cscale*wirescale}
cw_d11 d11 VSS {5f*cscale*wirescale}
cw_p00 p00 VSS {5f*cscale*wirescale}
cw_p01 p01 VSS {5f*cscale*wirescale}
cw_p10 p10 VSS {5f*cscale*wirescale}
cw_p11 p11 VSS {5f*cscale*wirescale}
.ends slice
