# Serializer: first retiming with doubled wires

The divider that makes ck2g is now clocked by c270 (with c90 as its inverted clock) in place of c0. The lanes change the same divider and mux2 delay after that edge as before, which puts their transitions between the c180 and c270 edges that first retime them at every corner and wire scale we ran.

## What went wrong

With every wire load doubled (wirescale 2) the serializer bench at ss_100c made 6 main and 6 post-cursor errors in 15 symbols (run wires/base_ss_ws2, schematic). Lanes 0 and 1, which are first retimed on c180, had 1.3 ps of setup and 1.3 ps of hold. The lane bench stops in its code chain on this failure, because the chain runs the same deck for the model's jitter table.

The lanes change a divider and a mux2 delay after the clock of the divider. At ss_100c that was 88 ps after c0 with wirescale 1 and 119 to 126 ps with wirescale 2: c0 to ck2g took 80 to 86 ps and ck2g to the lanes about 40 ps. The doubled clock nets slow both the phase buffers and the divider output. The c180 edge comes 125 ps after c0, so the lane transitions sat on it.

## Cause

From c0, lanes 0 and 1 keep 15 ps of setup only while the lanes change less than 110 ps after c0, and lanes 2 and 3 (on c270) while they change less than 172 ps after it. The first limit held 22 ps of margin at ss with the planned wires, and the doubled wires added 31 to 38 ps of delay.

## Fix

- xdiv1 takes c270 and c90 in place of c0 and c180, and the dummy flop that balances the phase loads moves from c90 and c270 to c0 and c180. The lanes now change 42 ps (ff_0c) to 129 ps (ss_100c, wirescale 2) after c270. Lanes 0 and 1 are retimed 187.5 ps after that edge and lanes 2 and 3 250 ps after it, so the first stage keeps 15 ps of setup and hold for any lane delay from 15 to 172 ps.
- Which data each retiming edge takes does not change, because every lane transition still falls between the same two first-stage edges. The stage table of the serializer bench, the bit order and the post-cursor path are unchanged.
- ck2g, the kit flip-flops and the 2:1 muxes move 62.5 ps earlier against the bench phases. The lane bench places its word changes by a fixed 140 ps estimate of ck0 to the flip-flops' clock. By the delays in lane-word-handoff (120 ps at tt, 176 ps at ss) the words now change 168 to 224 ps ahead of that clock in its 500 ps cycle, where they changed 230 to 286 ps ahead before. In the jitter-only deck, where sources replace the flip-flops, the word stage keeps 63.5 ps of setup at ff_0c. Its sources stay where they were while ck2g moves earlier, so this is the word stage that loses the 62.5 ps.

We did not speed up the divider instead. Taking 25 ps out of the 80 ps from c0 to ck2g would leave the first stage under the same limit with a little more wire or a slower corner.

## Result

Serializer bench (schematic), one run each, with the clkbuf change of serializer-decode-skew. Worst setup and hold over every retiming stage, with the stage that sets it.

| run | corner, wirescale | main / post errors | worst setup (ps) | worst hold (ps) | first0 setup / hold (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| wires/ser_tt_25c_ws1.0 | tt_25c, 1 | 0 / 0 | 63.9 (main0) | 56.0 (first3) | 123.7 / 118.3 | 90.3 |
| wires/ser_ss_100c_ws1.0 | ss_100c, 1 | 0 / 0 | 66.4 (main0) | 55.6 (post2) | 97.4 / 142.9 | 86.0 |
| wires/ser_ff_0c_ws1.0 | ff_0c, 1 | 0 / 0 | 63.3 (main0) | 41.6 (first3) | 139.4 / 103.9 | 93.9 |
| wires/ser_ss_100c_ws2.0 | ss_100c, 2 | 0 / 0 | 58.8 (first0) | 55.0 (post3) | 58.8 / 180.9 | 85.0 |

The first stage's hold at ff_0c (41.6 ps on lanes 2 and 3) is now the lowest margin of the locked corners, where it was 104 ps. A tt_25c run from the flipped divider state (wires/ser_tt_flipped) gave the same margins within 0.5 ps, no error and four more UI of latency. The jitter-only deck at ff_0c (wires/ser_ff_djonly) gave no error and the same margins apart from the word stage.
