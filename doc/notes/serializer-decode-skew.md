# Serializer: MSB to LSB skew at the decode

The skew between the two streams at the decode inputs came from the duty cycle of the quarter-rate phases, not from the streams themselves. The first inverter of clkbuf now has 4 fins on both devices, and the skew is under the 2 ps budget at the three locked corners.

## What went wrong

The serializer bench measured 2.24 ps of MSB to LSB skew at ss_100c (wirescale 1) and 3.38 ps with doubled wires, against the 2 ps of the eye-width budget in the architecture (Budgets). The skew only appears where one stream rises and the other falls, and the falling one always crossed first.

## Cause

A mux4 output rises a fixed delay after the rising phase edge that opens the window of a 1, and falls a fixed delay after the falling phase edge that closes it. At ss_100c these delays were 43.1 and 42.4 ps with wirescale 1, and both 60 ps (within 0.5 ps) with wirescale 2. The phases were the larger part: clkbuf's first inverter (4-fin pmos, 3-fin nmos) switched above mid-supply on the bench's 15 ps edges, so the phases' falling edges came 1.3 ps early with wirescale 1 (duty cycle 49.4 % to 49.7 %) and 3 ps early with wirescale 2 (48.6 % to 49.0 %). A falling output therefore led a rising one by the sum.

## Change

The nmos of clkbuf's first inverter went from 3 to 4 fins. Its threshold moves toward VDD/2 and the phases' duty cycle to 50.3 % to 50.6 % (wirescale 1). The output stage and its load are unchanged. The divider change of serializer-wire-retiming alone left the skew at 3.45 ps (ss_100c, wirescale 2).

## Result

Serializer bench (schematic), skew as the worst over main and post, and the peak-to-peak spread of the main output crossings.

| run | corner, wirescale | skew before (ps) | skew after (ps) | dj_pp after (ps) | phase duty after (%) |
|---|---|---|---|---|---|
| wires/ser_tt_25c_ws1.0 | tt_25c, 1 | 0.94 | 1.29 | 1.57 | 50.4 to 50.6 |
| wires/ser_ss_100c_ws1.0 | ss_100c, 1 | 2.24 | 0.35 | 0.89 | 50.3 to 50.5 |
| wires/ser_ff_0c_ws1.0 | ff_0c, 1 | 0.97 | 0.87 | 1.11 | 50.4 to 50.6 |
| wires/ser_ss_100c_ws2.0 | ss_100c, 2 | 3.38 | 0.66 | 1.13 | 49.7 to 50.1 |

The figures before the change are from wires/exp/base1 and wires/base_ss_ws2 at ss_100c and from serializer-retiming at tt_25c and ff_0c. The skew now moves the other way at tt_25c, where the duty cycle overshoots by half a percent. A 4-fin nmos is the smallest step that the fin grid allows on this inverter. The lane bench drives the phases with 20 ps edges, so its duty cycle is not exactly this bench's, and the lane does not measure the skew.
