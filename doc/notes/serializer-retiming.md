# Serializer: lanes retimed twice

Each stream's four 2:1 mux outputs (lanes) are now retimed by a row of four flops before the mux4s, and every flop-to-flop transfer in the serializer spans 62.5, 125 or 187.5 ps between two quarter-rate edges. No transfer depends any longer on where the divider and mux2 delay puts the lane transitions inside one 62.5 ps slot.

## What went wrong

The first lane made 35 bit errors in 254 at ss_100c (lane-ss-errors). The lanes change on both edges of ck2g, a divider and a mux2 delay after c0 rises, and the mux4 retimed each lane once, on four different phases. The lane transitions therefore had to fall in the 62.5 ps between the lane-3 and the lane-0 retiming edges, and their place in that slot moved with the corner. Under the slice's clock-net loads the lanes change about 88 ps after c0 at ss (serializer bench, below), and the main mux4 missed setup on lane 0.

## Change

- Four first-stage flops (the `dff` cell) per stream retime the lanes: lanes 0 and 1 on c180 and lanes 2 and 3 on c270, 125 and 187.5 ps after the c0 edge that launches them. The lanes are stable for 250 ps, so this stage has 37 ps of setup left at ss and over 100 ps of hold at ff.
- The four lanes cannot all take one phase. The main mux4 retimes its four inputs on all four phases, so one input would be retimed on the phase that launched it, a race of clock-to-q against the mux4's retiming delay. Lane 0, which the main mux4 retimes on c270, takes c180, and lane 1 joins it so that each phase carries three flops a stream (a dummy flop fills c0 and c180).
- The mux4 ports ck0, ck90, ck180, ck270 moved from c270, c0, c90, c180 to c90, c180, c270, c0. Every mux4 input is then retimed at least 62.5 ps after its first-stage edge and at least 62.5 ps before the next one (table below).
- The register that holds lane 3 of the previous group for the post mux4 now takes the first-stage lane 3 on c90, 125 ps after it is launched and 125 ps before the post mux4 retimes it on c270. The post symbol stays the main symbol one UI late across the group boundary.
- The leaf cells and their ports are unchanged. From the last retiming edge to the decode both paths still pass the same gates (window NAND3, NAND2, NOR2, inverter).
- By the phase timing the data now reach the decode 125 ps (2 UI) later than before.

| stage | data | retiming edge | after its launch edge |
|---|---|---|---|
| first0, first1 | lane0, lane1 | c180 | 125 ps after c0 |
| first2, first3 | lane2, lane3 | c270 | 187.5 ps after c0 |
| held | early3 | c90 | 125 ps |
| main0 | early0 | c270 | 62.5 ps |
| main1, main2 | early1, early2 | c0, c90 | 125 ps |
| main3 | early3 | c180 | 187.5 ps |
| post0 | lane3_held | c270 | 125 ps |
| post1 | early0 | c0 | 125 ps |
| post2, post3 | early1, early2 | c90, c180 | 187.5 ps |
| word | mux2 inputs | ck2g falling | from the kit flip-flops on ck2g |

The mux4 stages are measured on the mux4's own buffered copy of each phase, about 20 ps behind it.

## Result

Serializer bench (schematic, transistors), one run a corner, with the slice's 8 fF on every phase and on ck2g and ck2gb. The bench prints each margin as the time from a data transition at the flop's input to the next retiming edge (setup) and from the edge before (hold), the worst over both streams, without the flop's own setup and hold time.

| stage | tt_25c setup / hold (ps) | ss_100c setup / hold (ps) | ff_0c setup / hold (ps) |
|---|---|---|---|
| word | 156.7 / 341.1 | 123.4 / 375.1 | 177.3 / 320.5 |
| first0 | 62.8 / 180.8 | 37.2 / 205.5 | 78.3 / 166.3 |
| first1 | 62.8 / 182.5 | 37.2 / 205.8 | 78.3 / 167.9 |
| first2 | 125.0 / 118.8 | 98.9 / 143.5 | 140.5 / 104.4 |
| first3 | 126.5 / 118.5 | 101.7 / 143.1 | 142.0 / 104.1 |
| held | 104.6 / 144.2 | 96.6 / 153.2 | 110.1 / 138.7 |
| main0 | 65.7 / 182.6 | 67.2 / 180.9 | 64.9 / 183.5 |
| main1 | 128.3 / 120.2 | 129.8 / 119.0 | 127.4 / 121.0 |
| main2 | 128.2 / 120.5 | 130.8 / 118.6 | 127.3 / 121.4 |
| main3 | 190.9 / 58.3 | 193.6 / 56.5 | 190.0 / 59.1 |
| post0 | 132.6 / 115.8 | 138.0 / 111.2 | 130.4 / 118.2 |
| post1 | 128.3 / 120.1 | 129.8 / 118.4 | 127.4 / 121.0 |
| post2 | 190.7 / 57.8 | 192.4 / 56.7 | 189.9 / 58.7 |
| post3 | 190.8 / 57.8 | 193.6 / 55.4 | 189.9 / 58.7 |

| figure | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| main / post symbol errors, of 15 | 0 / 0 | 0 / 0 | 0 / 0 |
| worst setup / hold (ps) | 62.8 / 57.8 | 37.2 / 55.4 | 64.9 / 58.7 |
| dj_pp_ps, main outputs | 0.99 | 2.44 | 1.07 |
| MSB to LSB skew at the decode (ps) | 0.94 | 2.31 | 0.97 |
| CPU time of the run (s) | 124.6 | 122.0 | 120.6 |

The flop-to-flop margins stay within 3 ps of each other over the corners, because launch and capture are both quarter-rate edges. Only the first stage moves with the corner (41 ps between ss and ff), and its worst case (37 ps of setup at ss) is on lanes 0 and 1. A tt run from the flipped divider state gave the same margins, no error and four more UI of latency (180.6 CPU s for its 2.2 ns). The lane itself has not been rerun with this change.

The divider has since moved from c0 to c270 (serializer-wire-retiming), so the lanes now change after c270 and the first-stage margins above are those of the c0 divider.
