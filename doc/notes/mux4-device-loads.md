# mux4 sized for the device loads

The window NAND3s, the NAND2 and NOR2 tree and the output inverter of the mux4 are now sized for the per-fin device loads, which scale with wirescale. The window scheme is unchanged. Window k still opens when ck_k_t rises and closes when ck_(k+1)_c falls, and both edges come from rising phase edges through four equal splitters. Every phase pin carries the same 7 gate fins as before (the splitter's first inverter and the retiming buffer).

## Cause

At ss_100c with wires doubled the serializer bench made 3 main and 2 post-cursor errors with every retiming stage at 46.5 ps or more (run G_base_ss_ws2, schematic, at commit 462d69c, the same figures as F_v6_ss_ws2). The mux4 outputs had 31.2 ps 20-80 edges in a 62.5 ps UI and their crossings spread over 15.6 ps.

We probed a deck of four mux4s behind the clkbuf cells, driving two decodes with PRBS7 data (runs r_base_ss2 and r_v7_ss_100c_2.0, schematic, ss_100c, wirescale 2). It is not kept in the project. Its figures agree with the serializer bench within 0.4 ps (dj 16.0 ps, rise against fall 7.0 ps, output edge 31.1 ps). Every node of the old tree (sel, or01, qb, q) had 20-80 edges of 18 to 32 ps. A node that switched for one UI did not reach its rail before it turned back, so each crossing depended on the bits before it. The lone pull-ups and pull-downs were the slow ones. The table gives the mean delay of each stage between half-supply crossings, for window 0 of one mux4, old cells against the new ones:

| stage | rising output, old (ps) | falling output, old (ps) | rising output, new (ps) | falling output, new (ps) |
|---|---|---|---|---|
| phase to splitter copy | 24.9 | 25.0 | 28.5 | 25.9 |
| window NAND3 | 19.9 | 25.3 | 17.3 | 20.2 |
| NAND2 | 30.1 | 16.8 | 21.5 | 18.3 |
| NOR2 | 23.1 | 19.5 | 20.3 | 19.8 |
| output inverter | 20.5 | 24.3 | 14.2 | 15.5 |
| total | 118.5 | 110.9 | 101.8 | 99.7 |

The rising output took 7.6 ps longer than the falling one, mostly in the NAND2's single 2-fin pull-up. The old gates were sized before the device loads. At wirescale 2 and ss these add about 0.04 fF a fin on every gate net and 0.03 fF a fin from drain to gate.

## Change

| stage | devices (each window or stack) | old fins | new fins |
|---|---|---|---|
| splitter pass gate | Ns*gn, Ns*gp | 1, 1 | 2, 2 |
| window NAND3, series nmos | Nw*n0, n1, n2 | 3 | 6 |
| window NAND3, pmos on ck_k_t and rt_k | Nw*p0, Nw*p2 | 2 | 1 |
| window NAND3, pmos on ck_(k+1)_c | Nw*p1 | 2 | 5 |
| NAND2 pull-ups | Noapa, Noapb, Nobpa, Nobpb | 2 | 5 |
| NAND2 series stacks | Noan*, Nobn* | 2 | 3 |
| NOR2 pull-downs | Nnrna, Nnrnb | 3 | 6 |
| NOR2 series pull-ups | Nnrp* | 3 | 6 |
| output inverter | Nb2p, Nb2n | 7 / 4 | 14 / 11 |

- Only the NAND3's pull-up on the closing copy times an edge. The pull-ups on ck_k_t and rt_k only hold sel high outside the window, so they were cut to 1 fin to take load off sel.
- The NAND2's pull-up alone times every rising output, and both of its stacks pull down together, so the pull-up is larger than the stacks.
- The closing copy now drives 11 gate fins where it drove 5, so the pass gate went to 2 and 2 fins. Its size and the closing pmos set where the close lands against the open. The splitter's inverters and the retiming latches are unchanged.
- The mux4 grows from 293 to 393 fins. Its output edge at ss_100c with wires doubled is 14.7 ps, and the decode's output edge 9.1 ps (14.3 ps before). The decode was not changed.

## Results

Serializer bench, schematic, one run each. The F_v6 runs are at commit 462d69c (from the clock buffer change) and the G_v7 runs are on this change. Errors are main and post-cursor. The edge offset is the mean rising minus the mean falling mux4 crossing.

| corner, wirescale, clocks | run | errors | worst setup / hold (ps) | decode skew (ps) | dj_pp (ps) | edge offset (ps) | mux4 edge (ps) | power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_100c, 2 | G_base_ss_ws2 | 3 / 2 | 46.5 / 47.2 | 15.34 | 15.64 | 6.88 | 31.2 | 1.399 | 80.7 |
| ss_100c, 2 | G_v7_ss_ws2 | 0 / 0 | 46.6 / 47.2 | 5.37 | 5.58 | 1.27 | 14.7 | 1.510 | 93.7 |
| tt_25c, 2 | F_v6_tt_ws2 | 0 / 0 | 68.6 / 51.2 | 1.11 | 2.04 | −0.80 | 19.7 | 1.433 | 86.2 |
| tt_25c, 2 | G_v7_tt_ws2 | 0 / 0 | 68.6 / 51.2 | 2.09 | 2.37 | −1.79 | 9.3 | 1.539 | 98.4 |
| ff_0c, 2 | F_v6_ff_ws2 | 0 / 0 | 67.0 / 54.6 | 1.07 | 1.31 | −0.95 | 13.9 | 1.488 | 90.1 |
| ff_0c, 2 | G_v7_ff_ws2 | 0 / 0 | 67.0 / 54.6 | 2.08 | 2.25 | −1.96 | 6.6 | 1.603 | 114.0 |
| ss_100c, 1 | F_v6_ss_ws1 | 0 / 0 | 68.0 / 50.9 | 1.02 | 1.44 | −0.30 | 18.0 | 0.885 | 75.1 |
| ss_100c, 1 | G_v7_ss_ws1 | 0 / 0 | 68.0 / 50.9 | 2.31 | 2.71 | −2.09 | 8.9 | 0.952 | 109.1 |
| tt_25c, 1 | F_v6_tt_ws1 | 0 / 0 | 66.9 / 54.3 | 0.72 | 0.96 | −0.62 | 12.1 | 0.930 | 100.7 |
| tt_25c, 1 | G_v7_tt_ws1 | 0 / 0 | 66.9 / 54.3 | 2.14 | 2.33 | −2.06 | 6.0 | 1.003 | 104.8 |
| ff_0c, 1 | F_v6_ff_ws1 | 0 / 0 | 66.0 / 40.1 | 0.49 | 0.64 | −0.39 | 9.0 | 1.013 | 95.3 |
| ff_0c, 1 | G_v7_ff_ws1 | 0 / 0 | 66.0 / 40.1 | 1.80 | 1.97 | −1.77 | 4.6 | 1.094 | 104.3 |
| ss_100c, 1, 48 % duty, 3 ps skew | F_v6_ss_d48q | 0 / 0 | 75.5 / 48.2 | 0.85 | 4.67 | −0.21 | 18.0 | 0.885 | 72.1 |
| ss_100c, 1, 48 % duty, 3 ps skew | G_v7_ss_d48q | 0 / 0 | 75.6 / 48.2 | 2.26 | 5.87 | −2.04 | 8.9 | 0.951 | 106.5 |
| ss_100c, 1, 52 % duty, 3 ps skew | F_v6_ss_d52q | 0 / 0 | 65.6 / 47.5 | 0.87 | 4.81 | −0.15 | 18.0 | 0.884 | 69.1 |
| ss_100c, 1, 52 % duty, 3 ps skew | G_v7_ss_d52q | 0 / 0 | 65.5 / 47.5 | 2.12 | 5.68 | −1.86 | 8.9 | 0.950 | 95.9 |

Every run kept the 2 ps maximum step. The duty cycle measured at c0..c270 was 49.1 to 49.2 % in G_v7_ss_d48q and 53.1 to 53.2 % in G_v7_ss_d52q, and across that range and G_v7_ss_ws1 the edge offset stayed within 0.23 ps, so the windows still do not depend on the duty cycle.

The retiming margins (within 0.1 ps) and the latency in UI are unchanged, because the retiming latches and their local clocks are unchanged. The serializer's supply power rises by 0.07 to 0.12 mW.

## Rise against fall

The open and the close take different paths (the true inverter into the series nmos against the pass gate into one pmos), and the device loads slow them by different amounts. With these sizes the rising outputs come 1.3 ps late at ss_100c with wires doubled and about 2 ps early everywhere else. Before this change they were within 1 ps at every corner but that one. The close is sensitive to the pass gate. In the probed deck a 1-fin pass gate with a 4-fin closing pmos put the rising outputs 14.1 ps early at ss_100c with wires doubled (run r_v5_ss_100c_2.0), and 2 fins put them 4.4 ps early (r_v6_ss_100c_2.0).

We did not find sizes that bring both ends together. In the probed deck at ss_100c (wirescale 2 against 1) these cells gave +1.84 and −2.05 ps (runs r_v7_ss_100c_2.0 and r_v7_ss_100c_1.0). With 6-fin NAND2 pull-ups and a 10-fin inverter nmos the two came within 2.0 ps of each other but both early, at −2.95 and −4.96 ps (r_v10). Moving the close earlier with a 3-fin pass gate and the 11-fin nmos gave +2.03 and −1.87 ps (r_v11), the same spread as these cells.
