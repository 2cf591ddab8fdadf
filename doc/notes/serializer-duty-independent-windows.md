# Serializer: mux4 windows from rising edges alone

Window k of the mux4 is now selected while phase k is high and phase k+1 is low. It opens on the rising edge of phase k and closes on the rising edge of phase k+1, so one rising edge ends window k−1 and starts window k, and no falling edge of ck0..ck270 reaches the output. The duty cycle of the quarter-rate phases therefore no longer moves rising outputs against falling ones. A quadrature skew still moves the boundaries that its phase sets, rise and fall alike.

## Cause

Window k was the NAND3 of ck_k, ck_(k−1) and the retimed input rt_k, so it closed on the falling edge of phase k−1. Below 50 % duty a gap opened between two windows and above 50 % they overlapped, which moved rising outputs against falling ones by about 2.5 ps for each percent. With 48 % duty and 3 ps of skew at ss_100c the decode skew was 8.85 ps and the main outputs' crossings spread over 12.09 ps (run base_ss48 below).

## Change

- Every phase pin drives a splitter of its own. Its first inverter (ck_n) feeds a second inverter, which gives the true copy ck_t, and an always-on pass gate, which gives the complement ck_c. Both copies are two stages from the pin, and the pass gate takes the place of a second inversion.
- Window k is the NAND3 of ck_k_t (next to the output), ck_(k+1)_c and rt_k. The window opens when ck_k_t rises and closes when ck_(k+1)_c falls, and both edges come from a rising phase edge through equal splitters.
- The split's nmos (3 fins) and the true pmos (4 fins) set where the open and the close land against each other. They were chosen so that the mux4 output's rise and fall crossings agree within 0.6 ps at the three corners, on the side where neighbouring windows overlap slightly. A gap would dip the output between two 1s.
- The four splitters are equal, so every phase carries the same load: the splitter's inverter (2 and 3 fins) and the retiming buffer's first inverter (1 and 1 fin), 7 fins where it was 12.
- The retiming latches, the NAND3 sizes, the NAND2 and NOR2 tree and the output inverter were left as they were in this change (they were resized later for the device loads, mux4-device-loads.md). The added stages move the mux4 outputs 5.1 to 6.1 ps later at ff_0c, 7.5 to 8.6 ps at tt_25c and 11.1 to 13.7 ps at ss_100c. The retiming margins are measured on the local retiming clocks and moved by 0.6 ps or less.

The serializer bench now prints mux4_edge_offset_ps, the mean rising minus the mean falling crossing of each mux4 output against its own best-fitting UI grid, averaged over the main and post outputs of both streams. A positive value means that rising outputs come late.

## Result

Serializer bench (schematic), one run each, ideal clocks unless a duty cycle and skew are given. The runs base_* are on commit 3117ba6 and the runs final_* on this change. The edge offsets of the base runs come from the new check run afterwards on their own waves, because the bench did not print that figure before.

| run | clocks | main / post errors | worst setup / hold (ps) | decode skew (ps) | dj_pp (ps) | edge offset (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| base_ss | ss_100c | 0 / 0 | 55.5 / 50.5 | 2.38 | 2.78 | 1.46 | 93.7 |
| final_ss | ss_100c | 0 / 0 | 55.8 / 50.7 | 1.11 | 1.24 | −0.08 | 71.2 |
| base_tt | tt_25c | 0 / 0 | 65.9 / 54.2 | 0.32 | 0.79 | 0.08 | 101.2 |
| final_tt | tt_25c | 0 / 0 | 65.8 / 54.2 | 0.66 | 0.78 | −0.55 | 72.4 |
| base_ff | ff_0c | 0 / 0 | 64.6 / 55.0 | 0.28 | 0.59 | 0.11 | 98.0 |
| final_ff | ff_0c | 0 / 0 | 64.4 / 54.7 | 0.60 | 0.69 | −0.50 | 137.5 |
| base_ss48 | ss_100c, 48 %, 3 ps | 0 / 0 | 58.2 / 47.4 | 8.85 | 12.09 | 7.15 | 96.2 |
| final_ss48 | ss_100c, 48 %, 3 ps | 0 / 0 | 58.4 / 47.4 | 1.05 | 4.60 | 0.00 | 74.4 |
| base_ss52 | ss_100c, 52 %, 3 ps | 0 / 0 | 47.1 / 48.0 | 4.23 | 8.63 | −3.83 | 93.9 |
| final_ss52 | ss_100c, 52 %, 3 ps | 0 / 0 | 47.4 / 47.8 | 1.15 | 4.78 | 0.07 | 76.8 |

The measured duty cycle at c0..c270 was 48.9 to 49.1 % in final_ss48, 50.9 to 51.1 % in final_ss and 52.9 to 53.2 % in final_ss52. Across that range the edge offset stayed within 0.15 ps, where it spanned 11 ps before. The 4.6 to 4.8 ps of crossing spread left in the skewed runs is the 3 ps of quadrature skew on the boundaries set by c90 and c270.

At ff_0c the deck lost its step on a clock edge at the 2 ps maximum step (after 21.3 CPU s) and the bench ran it again at 1 ps, which gives the 137.5 s. The other runs kept the 2 ps step. The splitters add 8 to 10 % to the serializer's supply power (0.687 to 0.745 mW at ss_100c, 0.714 to 0.782 mW at tt_25c).

## Doubled wires

With wirescale 2 at ss_100c the serializer fails before and after this change, at the first retiming stage. Run base_ssws2 stopped in its check with no common msb and lsb transition, and final_ssws2 gave 8 main and 7 post errors with 11.4 ps of setup on lanes 0 and 1. In base_ssws2 the phases swing only from 0.03 to 0.62 V, ck2g comes 110 to 148 ps after c270 (79 to 95 ps with wirescale 1) and the lanes change 58 to 66 ps after ck2g (34 ps), so they change 173 to 215 ps after c270. Lanes 0 and 1 keep 15 ps of setup on c180 only up to about 172 ps. The per-fin device loads, which scale with wirescale, take this out of the range that the divider from c270 was chosen for. The mux4 is not in that path, and this change does not repair it.
