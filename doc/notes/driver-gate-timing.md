# Driver gate-net timing

Each driver side has eight pre-drivers, one on each decode line. A pre-driver half is a chain of five stages. The inverting half is an input inverter and four inverters, and the non-inverting half is an always-on pass gate in place of the input inverter and the same four inverters. Every half is sized for the gate net it drives, and a pre-driver whose other half would drive nothing has a single output.

| cell | input | output (gate net) | gate load, fins | output stage P/N, fins |
|---|---|---|---|---|
| predrv_pu | d11 | yb (pu_b) | 1,830 PMOS | 1,001/699 |
| predrv_pd | d00 | y (pd) | 1,220 NMOS | 779/774 |
| predrv_hi | d10 | y (hi), yb (hi_b) | 510 NMOS, 1,400 PMOS | 289/256, 899/649 |
| predrv_lo | d01 | y (lo), yb (lo_b) | 940 NMOS, 770 PMOS | 760/550, 486/346 |
| predrv_ppu | p00 | yb (ppu_b) | 310 PMOS | 392/296 |
| predrv_ppd | p11 | y (ppd) | 210 NMOS | 267/256 |
| predrv_phi | p01 | y (phi), yb (phi_b) | 74 NMOS, 220 PMOS | 177/174, 274/216 |
| predrv_plo | p10 | y (plo), yb (plo_b) | 150 NMOS, 110 PMOS | 222/165, 232/132 |

The gate loads count the switch fins on the net at the default tap code (ffe = 6), the tap units included. The current-symbol output stages work at a fan-out of 0.8 to 1.2 and the previous-symbol ones at 0.5 to 0.65, with a taper of about 3.5 in front.

## Cause

The old pre-driver had one size for every half (a 340/270-fin output stage), while its loads ranged from 74 to 1,830 fins. The inverting half also had one more inverter than the pass-gate half. Four halves (pd_nc, pu_nc, ppd_nc, ppu_nc) switched on every edge and drove nothing. With the per-fin device loads, the new edge deck run by hand on the old cells gave:

| figure | tt_25c (base_tt_25c) | ss_100c (base_ss_100c) |
|---|---|---|
| level_delay_ps | 8.06 | 11.03 |
| gate_skew_ps | 7.20 | 9.83 |
| predrv_edge_ps | 11.15 (pu_b falling) | 16.92 (pu_b falling) |
| pu_b delay, rising / falling | 52.4 / 51.0 | 72.9 / 72.8 |
| pd delay, rising / falling | 46.2 / 46.5 | 65.4 / 65.8 |

These hand runs used the codes of earlier bench runs (schematic). The ff_0c corner was not run on the old cells.

The old edge deck also could not measure at ss_100c with the device loads. It toggled 00 and 11 for 310 ps and took the second rising edge of pu_b, which came after the end of the run (run driver_loads_ss, edge.log), so the bench failed there.

## Fix

- The pre-driver was replaced by the eight cells above. The chains were scaled from each net's load, and the delays were then matched on the edge deck at all three corners.
- A pass-gate half is slowed or sped up by its pass gate and by the size of the first inverter behind it. The P/N split of that inverter sets the rising against the falling delay.
- The P/N split of each output stage is the fine trim. A wider PMOS loads the stage in front and delays the falling output, and a wider NMOS delays the rising output.
- The outer pairs (pu_b with pd, ppu_b with ppd) come from two decode lines and switch in the same direction, and their skew moved most between corners. For ppu_b against ppd, two PMOS fins in the ppd pass gate and a smaller NMOS behind it brought the rising edges within 0.1 ps of each other at every corner.

## Bench

The edge deck drives the current symbol through 00 01 00 10 00 11 01 10 01 11 10 11 00 00, which contains every ordered pair of levels once. The previous symbol is the same sequence one UI (62.5 ps) later. Every decode line is a 15 ps PWL edge behind 100 ohm, and the run is 1.04 ns long. Delays run from the decode line's 50 % crossing to the gate net's 50 % crossing. At ss_100c the delay is about 70 ps, longer than a UI, so each gate net is followed for 1.5 UI after its input crossing. Its next edge in the same sense comes two UI later at the earliest.

| figure | definition |
|---|---|
| gate_delay_ps_NET_r, _f | worst 50 % delay of NET, rising or falling |
| gate_edge_ps_NET_r, _f | worst 20-80 % edge of NET |
| level_delay_ps | largest difference between the delay of an outer-set gate net (pu_b, pd) and that of a middle-set gate net (hi, hi_b, lo, lo_b) switching in the same current-symbol transition between an outer and a middle level |
| gate_skew_ps | largest difference between the 50 % crossings of a unit's pull-up and pull-down gate nets in the same transition (pu_b and pd, hi_b and hi, lo_b and lo, ppu_b and ppd, phi_b and phi, plo_b and plo) |
| predrv_edge_ps | slowest 20-80 % edge of the twelve nets |

The measurement fails when a vector is missing, the run ends early, a decode line does not cross, or a net does not reach its 20 % and 80 % levels within the window.

## Results

Driver bench, schematic, calibrated codes, runs A_drv_ss_100c, A_drv_tt_25c and A_drv_ff_0c.

| figure | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| level_delay_ps | 1.41 | 1.52 | 1.55 |
| gate_skew_ps | 0.86 | 0.97 | 0.90 |
| predrv_edge_ps | 6.14 | 9.52 | 4.45 |
| current-symbol delays, ps | 49.7 to 51.1 | 69.6 to 72.0 | 37.1 to 38.6 |
| previous-symbol delays, ps | 45.0 to 48.3 | 62.3 to 68.4 | 33.9 to 36.6 |

The skew margin is thin on the outer pairs, which switch together only between 00 and 11. At ss_100c pu_b leads pd by 0.97 ps when both rise and trails it by 0.87 ps when both fall. At tt_25c and ff_0c the signs are reversed (0.73 and 0.90 ps rising, 0.68 and 0.41 ps falling). The balance of rising against falling delay in the inverting half and in the pass-gate half moves with the corner, so a fixed trim can only centre the pair. ppu_b against ppd has the same pattern on its falling edges (0.83, 0.86 and 0.54 ps at ss_100c, tt_25c and ff_0c). The middle pairs stay within 0.76 ps.

The previous-symbol nets switch up to 10 ps ahead of the current-symbol nets at ss_100c and up to 6 ps at tt_25c. No row holds them together.

## Lane

Lane bench at tt_25c with wirescale 1.0, schematic, with the device loads, before the change (run A_lane_tt_base) and after it (run A_lane_tt):

| figure | before | after |
|---|---|---|
| bit_errors | 0 | 0 |
| eye_width_ui | 0.5629 | 0.5697 |
| outer_swing_vppd | 0.4561 | 0.4586 |
| energy_pj_per_bit | 0.4212 | 0.4300 |
| rlm_pct | 89.39 | 89.57 |
| latency_ps | 1011.1 | 1012.2 |

The energy rose by 2.1 %. The pre-drivers have 5 % more fins than before, even with the four idle halves gone, because the output stages were widened for the edge budget and the previous-symbol cells work at a fan-out of only 0.5 to 0.65. Those cells are the place to win the energy back, at the price of timing them again.

## Input load

The decode lines see about the same load as before. From the delay of each line's 50 % crossing behind the bench's 100 ohm source, the effective input capacitance is 0.6 to 1.8 fF on the eight lines, against 1.6 fF on each line before, 9.5 fF against 12.8 fF in all (hand runs s10_tt_25c and base_tt_25c). The largest rise is on d01 (predrv_lo), 1.6 to 1.8 fF. Counted in fins, the pre-drivers have 14,185 fins a side against 13,472 before.

## Not checked

- Only the default tap code (ffe = 6) was timed. Other tap codes move up to 360 fins of tap-unit gates between a current-symbol net and its previous-symbol net.
- Mismatch seeds were not run on the edge deck.
