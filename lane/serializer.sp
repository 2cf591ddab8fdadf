.subckt serializer VDD VSS w0 w1 w2 w3 w4 w5 w6 w7 ck2g ck2gb c0 c90 c180 c270 main post

* HALF-RATE 2:1 MUXES
xmux0 VDD VSS w0 w4 ck2g ck2gb lane0 mux2
xmux1 VDD VSS w1 w5 ck2g ck2gb lane1 mux2
xmux2 VDD VSS w2 w6 ck2g ck2gb lane2 mux2
xmux3 VDD VSS w3 w7 ck2g ck2gb lane3 mux2

* LANE RETIMING
* The lanes change 40 (ff) to 140 ps (ss, doubled wires) after the c270 edge that clocks the
* divider, so lanes 0 and 1 are first retimed on c180, 187.5 ps after that edge, and lanes 2 and 3
* on the next c270. Lane 0 takes c180 because the main mux4 retimes it on c270, and lane 1 joins
* it so that every phase carries three flops.
xfirst0 VDD VSS lane0 c180 c0 early0 dff
xfirst1 VDD VSS lane1 c180 c0 early1 dff
xfirst2 VDD VSS lane2 c270 c90 early2 dff
xfirst3 VDD VSS lane3 c270 c90 early3 dff
xdummy VDD VSS VSS c0 c180 dummy_q dff

* PREVIOUS LANE 3
xhold VDD VSS early3 c90 c270 lane3_held dff

* QUARTER-RATE 4:1 MUXES
* With port ck0 on c90 the mux4 retimes lane k 62.5 ps (lane 0) to 187.5 ps (lane 3) after its
* first retiming edge, and the post mux4 takes each lane 62.5 ps later than the main one.
xmain VDD VSS early0 early1 early2 early3 c90 c180 c270 c0 main mux4
xpost VDD VSS lane3_held early0 early1 early2 c90 c180 c270 c0 post mux4

* ROUTING ESTIMATES
cw0 lane0 VSS {0.5f*cscale*wirescale}
cw1 lane1 VSS {0.5f*cscale*wirescale}
cw2 lane2 VSS {0.5f*cscale*wirescale}
cw3 lane3 VSS {0.5f*cscale*wirescale}
cwe0 early0 VSS {0.5f*cscale*wirescale}   $ to both mux4s
cwe1 early1 VSS {0.5f*cscale*wirescale}
cwe2 early2 VSS {0.5f*cscale*wirescale}
cwe3 early3 VSS {0.5f*cscale*wirescale}
cwm main VSS {1f*cscale*wirescale}     $ to the decode
cwp post VSS {1f*cscale*wirescale}
.ends serializer
