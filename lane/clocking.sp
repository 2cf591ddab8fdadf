.subckt clocking VDD VSS ck0 ck90 ck180 ck270 c0 c90 c180 c270 ck2g ck2gb ck1g

* QUADRATURE BUFFERS
xbuf0 VDD VSS ck0 c0 clkbuf
xbuf90 VDD VSS ck90 c90 clkbuf
xbuf180 VDD VSS ck180 c180 clkbuf
xbuf270 VDD VSS ck270 c270 clkbuf

* The divider loads c270 and c90 only, so a dummy flop loads c0 and c180 alike.
xdummy VDD VSS VSS c0 c180 dummy_q dff

* 2 GHZ AND 1 GHZ DIVIDERS
* ck2g is divided from c270, not c0. The lanes then change 40 to 140 ps after c270 (ff to ss
* with doubled wires), between the c180 edge 187.5 ps later and the c270 edge 250 ps later that
* first retime them. From c0 the slow end crossed the c180 edge.
xdiv1 VDD VSS c270 c90 ck2g ck2gb div2
xdiv2 VDD VSS ck2g ck2gb ck1g ck1gb div2

* ROUTING ESTIMATES
cw0 c0 VSS {2f*cscale*wirescale}       $ both streams, about 60 um
cw90 c90 VSS {2f*cscale*wirescale}
cw180 c180 VSS {2f*cscale*wirescale}
cw270 c270 VSS {2f*cscale*wirescale}
cw2g ck2g VSS {2f*cscale*wirescale}
cw2gb ck2gb VSS {2f*cscale*wirescale}
cw1g ck1g VSS {1f*cscale*wirescale}    $ to the logic
.ends clocking
