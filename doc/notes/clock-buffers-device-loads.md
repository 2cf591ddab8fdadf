# Clock buffers and dividers under the device loads

Each quarter-rate phase now has a buffer of two inverters of 14/14 and 50/44 fins (pmos/nmos). The divide-by-2 keeps its C2MOS master and slave, but the slave's state node drives a single 16/14-fin inverter (nstate) and no longer the output branches. Both outputs start from nstate: ck2g through an always-on pass gate and a 50/44-fin inverter, ck2gb through a 16/14-fin inverter and a 50/44-fin inverter. lane/clocking.sp is unchanged, so ck2g is still divided from c270.

| cell | stage | old fins | new fins | load |
|---|---|---|---|---|
| clkbuf | input inverter | 4/4 | 14/14 | output inverter (FO3.4) |
| clkbuf | output inverter | 12/10 | 50/44 | 56 to 69 gate fins and 10 fF of wire (20 fF doubled) |
| div2 | master stack | 2 | 3 | master inverter |
| div2 | master inverter | 2/2 | 6/6 | slave stack (25 gate fins) |
| div2 | slave pull-up, pull-down | 4, 4 | 14, 11 | state buffer and master input |
| div2 | state buffer (new) | | 16/14 | pass gate and qb branch inverter |
| div2 | branch inverter, pass gate | 4/3, 4/3 | 16/14, 16/14 | output inverters (FO3) |
| div2 | output inverters | 12/10 | 50/44 | 80 mux2 gate fins, the second divider and 10 fF of wire |

The slave's pull-down is smaller than its pull-up because state falls faster than it rises. With equal stacks of 16 fins (run F_v4_ss_ws2) state fell 7.8 ps earlier than it rose at ss_100c with wires doubled, and with 14 and 11 fins (F_v6_ss_ws2) it falls 4.8 ps earlier. The earlier edge sets the lanes' first change at ff_0c, which is the first stage's hold there.

The second divider (ck1g) is the same cell and is now larger than its own load needs. It adds 14 gate fins on ck2g and 17 on ck2gb. The divider puts 14 and 17 gate fins on c270 and c90 against the dummy flop's 4 on c0 and c180, and the phases stay within 0.5 ps of quadrature in every run below that has no skew of its own.

## What went wrong

The per-fin device loads scale with wirescale, like the wires. At ss_100c with wirescale 2 (run F_base_ss_ws2, schematic, at commit 61cbe40) the serializer bench made 8 main and 7 post-cursor errors:

- The 12/10-fin buffer outputs gave phases that swung only from 0.027 to 0.628 V of 0.665 V, with 20-80 edges of 61 ps.
- ck2g's 20-80 edge was longer than 62.5 ps. It fell 110 ps and rose 148 ps after c270.
- The lanes changed 171 to 213 ps after c270. Lanes 0 and 1 are first retimed on c180, 187.5 ps after c270, so first0 had 11.4 ps of setup.

The divider's old output branches made a second problem. The always-on pass gate that drives the qb inverter hung that inverter's gates on the slave's state node. In the first resize, with 30/26-fin outputs and an 8-fin slave (F_v1_ss_ws2, rerun with the divider's nodes probed), state reached only 0.55 V. It crossed half supply 46 ps after c270 on its rise against 19 ps on its fall, and ck2g rose 30 ps later than it fell. The state buffer removes that load.

## First-stage window

The lanes change a divider and a mux2 delay after c270. The first stage keeps 40 ps of setup on c180 and 40 ps of hold on c270 only while that delay stays between 40 and 147.5 ps. With these cells it runs from 40 ps (ff_0c) to 140 ps (ss_100c, wires doubled), and a larger divider trades one end against the other:

| run | divider | first-stage setup, ss_100c, wirescale 2 (ps) | first-stage hold, ff_0c (ps) |
|---|---|---|---|
| F_v3 | slave 12 and 12, branches 18/16 | 41.8 | 41.3 |
| F_v4 | slave 16 and 16, branches 16/14 | 48.4 | 38.2 |
| F_v6 | slave 14 and 11, branches 16/14 | 47.3 | 40.1 |

Note that 40 ps of setup is not enough for the dff at ss_100c with wires doubled. In F_v3 (41.8 ps) the first-stage flops of lanes 0 and 1 resolved late, main0 kept only 16.7 ps of setup, and each of the four mux4 outputs carried one or two wrong bits. From 47.3 ps on (F_v4, F_v5, F_v6) every bit is right.

## Results

Serializer bench, schematic, one run each, with the cells above (F_v6). The phase swing is the lowest and highest level of c0 to c270 after 0.75 ns, and the edge the slowest 20-80 edge among them. The worst setup and hold are over every retiming stage.

| run | corner | wirescale, clocks | main / post errors | worst setup / hold (ps) | first-stage setup / hold (ps) | word setup / hold (ps) |
|---|---|---|---|---|---|---|
| F_base_ss_ws2 (old cells) | ss_100c | 2 | 8 / 7 | 11.4 / 20.7 | 11.4 / 20.7 | 151.2 / 351.2 |
| F_v6_ss_ws1 | ss_100c | 1 | 0 / 0 | 68.0 / 50.9 | 99.2 / 82.5 | 192.6 / 305.9 |
| F_v6_tt_ws1 | tt_25c | 1 | 0 / 0 | 66.9 / 54.3 | 127.7 / 55.7 | 205.8 / 293.6 |
| F_v6_ff_ws1 | ff_0c | 1 | 0 / 0 | 66.0 / 40.1 | 144.3 / 40.1 | 213.1 / 286.7 |
| F_v6_ss_ws2 | ss_100c | 2 | 3 / 2 | 46.5 / 47.2 | 47.3 / 132.2 | 187.7 / 310.6 |
| F_v6_tt_ws2 | tt_25c | 2 | 0 / 0 | 68.6 / 51.2 | 96.2 / 86.0 | 202.5 / 296.8 |
| F_v6_ff_ws2 | ff_0c | 2 | 0 / 0 | 67.0 / 54.6 | 124.9 / 58.8 | 211.2 / 288.6 |
| F_v6_ss_d48q | ss_100c | 1, 48 % duty, 3 ps skew | 0 / 0 | 75.5 / 48.2 | 97.6 / 79.8 | 198.1 / 300.3 |
| F_v6_ss_d52q | ss_100c | 1, 52 % duty, 3 ps skew | 0 / 0 | 65.6 / 47.5 | 90.9 / 82.3 | 187.1 / 311.4 |

| run | phase swing (V) | phase edge (ps) | ck2g after c270 (ps) | lanes after c270 (ps) | decode skew (ps) | mux4 edge offset (ps) | supply power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| F_base_ss_ws2 | 0.027 to 0.628 | 61.3 | 110 to 148 | 171 to 213 | 20.30 | 10.37 | 1.056 | 67.8 |
| F_v6_ss_ws1 | −0.018 to 0.686 | 12.2 | 52 to 54 | 82 to 88 | 1.02 | −0.30 | 0.885 | 75.1 |
| F_v6_tt_ws1 | −0.020 to 0.723 | 7.8 | 36 to 37 | 56 to 60 | 0.72 | −0.62 | 0.930 | 100.7 |
| F_v6_ff_ws1 | −0.019 to 0.754 | 5.5 | 26 to 27 | 40 to 43 | 0.49 | −0.39 | 1.013 | 95.3 |
| F_v6_ss_ws2 | −0.018 to 0.684 | 21.2 | 82 to 83 | 132 to 140 | 15.34 | 6.88 | 1.399 | 75.0 |
| F_v6_tt_ws2 | −0.019 to 0.720 | 13.1 | 54 to 55 | 86 to 91 | 1.11 | −0.80 | 1.433 | 86.2 |
| F_v6_ff_ws2 | −0.020 to 0.756 | 8.7 | 37 to 38 | 59 to 63 | 1.07 | −0.95 | 1.488 | 90.1 |
| F_v6_ss_d48q | −0.018 to 0.686 | 12.2 | 48 to 53 | 80 to 87 | 0.85 | −0.21 | 0.885 | 72.1 |
| F_v6_ss_d52q | −0.018 to 0.686 | 12.2 | 52 to 59 | 82 to 94 | 0.87 | −0.15 | 0.884 | 69.1 |

At ss_100c with wires doubled the serializer's supply power rose from 1.056 to 1.399 mW. The phases' duty cycle from the bench's 50 % source is 50.4 % (ff_0c) to 51.7 % (ss_100c, wires doubled). The lane bench, whose word changes are placed by an estimate of the delay from ck0 to the kit flip-flops' clock, was not rerun with these cells.

## ss_100c with wires doubled

With these cells, F_v6_ss_ws2 still gave 3 main and 2 post-cursor errors, with every retiming stage at 46.5 ps or more. Sampled at the centres of its own crossings, each of the four mux4 outputs carries the right bits at one common latency. Their crossings spread over 13 to 17 ps (dj_pp_ps 15.64, decode skew 15.34 ps, rise against fall 6.88 ps), so the decode lines glitch at the symbol boundaries and the UI grid that the bench fits to the decode transitions falls near the transitions. The phases do not set this spread. A rerun of the F_v4_ss_ws2 deck with 150/130-fin buffer outputs, which gave the phases 15 ps edges in place of 21 ps, kept a dj_pp_ps of 15.50. The F_v4_ss_ws2 deck, rerun with the mux4's nodes probed, shows the window NAND3 output switching 74 ps before a rising output and 55 ps before a falling one, so the spread came from the mux4's output gates, which these cells do not touch. The mux4 was resized for the device loads afterwards (mux4-device-loads.md), and the serializer then held every row at ss_100c with wires doubled.
