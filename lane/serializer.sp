.subckt serializer VDD VSS w0 w1 w2 w3 w4 w5 w6 w7 ck2g ck2gb c0 c90 c180 c270 main post

* HALF-RATE 2:1 MUXES
xmux0 VDD VSS w0 w4 ck2g ck2gb lane0 mux2
xmux1 VDD VSS w1 w5 ck2g ck2gb lane1 mux2
xmux2 VDD VSS w2 w6 ck2g ck2gb lane2 mux2
xmux3 VDD VSS w3 w7 ck2g ck2gb lane3 mux2

* QUARTER-RATE 4:1 MUXES
* The lanes change 44 to 50 ps after c0 rises (tt), and the mux4 flops retime about 20 ps after
* their phase. With port ck0 on c270, lane 3 is retimed after c0 and lane 0 after c90, which puts
* the lane transitions between the two.
xmain VDD VSS lane0 lane1 lane2 lane3 c270 c0 c90 c180 main mux4

* Lane 3 is retimed once more on the lane-3 phase, so the post mux4 sees the previous group's
* lane 3 in its window 0 after lane 3 itself has moved on.
xhold VDD VSS lane3 c0 c180 lane3_held dff
xdummy VDD VSS VSS c270 c90 dummy_q dff
xpost VDD VSS lane3_held lane0 lane1 lane2 c270 c0 c90 c180 post mux4

* ROUTING ESTIMATES
cw0 lane0 VSS {0.5f*cscale*wirescale}
cw1 lane1 VSS {0.5f*cscale*wirescale}
cw2 lane2 VSS {0.5f*cscale*wirescale}
cw3 lane3 VSS {0.5f*cscale*wirescale}
cwm main VSS {1f*cscale*wirescale}     $ to the decode
cwp post VSS {1f*cscale*wirescale}
.ends serializer
