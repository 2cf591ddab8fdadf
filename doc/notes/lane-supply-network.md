# Lane supply network

Every lane deck now feeds the slice through a package and bump model on both rails, and the slice carries its own decoupling. The supply droop at the slice is printed with the lane's other figures.

## Network

Each rail (VDD and VSS) reaches the bench supply through a series R and L, which stand for the package planes, vias and ball and the slice's share of flip-chip bumps. The values sit in `benches/lane_deck.py` and nowhere else.

| element | value | note |
|---|---|---|
| package and bumps, each rail | 50 mohm, 0.3 nH | 0.1 ohm and 0.6 nH around the loop |
| decoupling, undamped (`decap`) | 400 pF | 2.08M fins of nmos and 2.08M of pmos gate capacitors, straight across the rails |
| decoupling, damped (`decap`) | 800 pF behind 0.71 ohm | 8.32M fins of nmos gate capacitors, the resistor with rscale |

The `decap` cell is a leaf cell of three FinFETs, instanced once in the slice. A fin of LVT gate in inversion gives 0.067 fF in the model at tt (nmos and pmos alike), and its gate and drain-to-gate fin loads add 0.029 fF, so a fin gives about 0.096 fF. An AC run of the first cut of the cell (300 pF) alone at tt_25c gave 299 pF at 10 MHz and 0.10 ohm at 16 GHz.

The cell holds 12.5M fins. At the ASAP7 fin pitch of 27 nm and gate pitch of 54 nm that is 18,200 um², a square of about 135 um, before well taps and the rail straps.

The damping resistor is sqrt(L/C) of the whole loop, sqrt(0.6 nH / 1.2 nF) = 0.71 ohm. We did not damp the whole bank, because the resistor would then be all that the slice sees at the data rate. With a third of the bank undamped the slice sees 0.025 ohm at 16 GHz and 0.050 ohm at 8 GHz, and from the element values the impedance at the slice peaks at 1.51 ohm near 200 MHz.

### Size of the decoupling

The first cut held 300 pF (100 pF undamped, 200 pF behind 1.4 ohm, 4,550 um²), the top of the range that the plan named. Its impedance peaked at 3.45 ohm at 403 MHz, and a larger damping resistor lowered the peak only a little (3.12 ohm at 2 ohm). The slice's current moves with the pattern between about 11 and 23 mA, because the middle levels draw more than the outer ones, so that peak cost the worst eye at ss_100c nearly a tenth of a UI. We ran the lane at ss_100c with three sizes, each in its own worktree of commit ceaace3 with the ss codes of that commit's chain through LANE_CODES (schematic, `--at wirescale=1.0`, runs dec_ss):

| decoupling | impedance peak | worst eye | worst eye, 48 % duty and 3 ps skew | supply_droop_mv |
|---|---|---|---|---|
| ideal supply (run main_lane_ss_a353192, chain's codes) | | 0.532 UI | | |
| 300 pF, 1.4 ohm | 3.45 ohm, 403 MHz | 0.426 UI | 0.436 UI | 15.1 |
| 1.2 nF, 0.71 ohm | 1.51 ohm, 203 MHz | 0.497 UI | 0.472 UI | 6.5 |
| 2.4 nF, 0.5 ohm | 0.98 ohm, 144 MHz | 0.518 UI | 0.478 UI | 5.0 |

The 300 pF cut misses the eye-width row. The slice keeps 1.2 nF, which meets it with 0.047 UI to spare and the impaired clocks with 0.022 UI, in 0.018 mm². Doubling it again gains 0.021 UI with clean clocks and 0.006 UI with impaired ones for another 0.018 mm².

## Start at the running mean

The network rings for several ns, far longer than the part of a run before its first checked symbol, so the runs must not start it with a step. The bench takes three steps before the transistor runs:

- The operating-point deck gives the slice's current with the clocks stopped (`supply_op_ma`).
- A mean deck runs the slice on an ideal supply from the shared operating point and sends a de Bruijn sequence of the four levels, in which every ordered pair of symbols occurs once in 16 symbols. Its current over one cycle of that sequence, as it passes the driver, is the running mean (`supply_mean_ma`).
- Each run gets a load across the slice's rails (`bstart`, in `start.sp`) that carries the running mean less the slice's own current, averaged over a clock period, from the start of the run. The load fades to zero over one clock period and is zero from the moment the mean deck's window opens, before the first checked symbol reaches the driver.

In the operating point the inductors therefore carry the running mean and the decoupling sits at the supply that the running mean leaves. The slice together with the load then draws that mean until the data reach the driver. The load is a bench element and draws nothing while any checked symbol passes the slice.

The load was added after the first run at ss_100c. Without it, with the inductors started at the running mean but the slice drawing its start-up current, the 11.6 mA between the two rang the network. The rails rose 13 mV above the bench supply in the first ns and swung by about 12 mV through the first 3 ns of checked symbols. That run, with the ss codes of the results below, found an eye of 0.335 UI and a droop of 22.1 mV. Its folder was overwritten by the run in the table.

## Droop

`supply_droop_mv` is the worst dip of the slice's VDD less its VSS below the bench supply over every run's checked symbols as they pass the far pad (the window of the energy figure). It includes the DC drop of the package, 1.9 mV at ss_100c. `supply_checked_ma` is the mean bench current over the same windows, which can be set beside `supply_mean_ma`.

## First results, 300 pF

These runs held the first cut of the decoupling (300 pF) on commit 3117ba6, before the pre-drivers, clock buffers and mux4 were resized for the device loads. All runs are lane benches on the schematics, `--at wirescale=1.0`, in build/signoff/. At ss_100c the code chain stopped in its driver step table on that commit (chain-step-table-window.md), so both ss benches ran the chain's calibrated ss codes from its calibration stage (zc_o 23, zc_m 21, bp_o 39, bn_o 32, bp_m 27, bn_m 46, c10 and c01 untrained at 16, ffe 6) through LANE_CODES, without the model. The tt bench ran the chain.

| figure | ss_100c, ideal supply (C_base_ss_codes) | ss_100c, supply model (C_supply_ss) | tt_25c, supply model (C_supply_tt) |
|---|---|---|---|
| bit errors | 0 of 254 | 0 of 254 | 0 of 254 |
| eye_width_ui (worst eye) | 0.516 (lower) | 0.402 (upper) | 0.479 (lower) |
| eye heights, lower, middle, upper | 119.8, 130.5, 119.8 mV | 114.8, 128.2, 115.7 mV | 134.0, 116.0, 141.0 mV |
| outer_swing_vppd | 0.4453 | 0.4477 | 0.4683 |
| energy_pj_per_bit | 0.3901 | 0.3917 | 0.4229 |
| latency | 1,090.3 ps | 1,092.9 ps | 1,015.2 ps |
| supply_droop_mv | | 14.6 | 15.1 |
| supply_op_ma, supply_mean_ma, supply_checked_ma | | 7.27, 18.78, 18.79 | 7.61, 19.27, 19.33 |
| model_error_pct | not run | not run | 19.2 (lower eye width, model 0.571 UI) |
| lane_cpu_s | 756 | 1,050 | 1,121 |

At ss_100c the supply model costs 0.115 UI of the worst eye and 5 mV of the outer eye heights. Over the checked symbols the bench current, taken over 250 ps, moves between 10.6 and 23.0 mA with the pattern, and the rails, taken over 250 ps, between 12.6 mV below and 11.3 mV above the bench supply, so most of the droop is the pattern's slow current into the impedance peak near 400 MHz and not the edges. We did not measure how much of the eye it takes through the levels and how much through the delays. The running mean from the mean deck is within 0.06 mA of the mean over the checked symbols at both corners.

At ff_0c (C_supply_ff, the chain's codes) the mean deck ran through at its 2 ps step (5,150 iterations, supply_op_ma 7.84, supply_mean_ma 20.32), but both runs stopped with "timestep too small" at 650.375 ps at the runs' 2.25 ps step, under KLU and again under the default solver. The mean deck at 2.25 ps had stopped at the same instant in every variant above. The first 800 ps of run0 of the bench without the supply model, on the same netlist and codes with its own operating point, ran through. Run0 of C_supply_ff by hand at a 2 ps step ran through (14,878 iterations, 3,533 time points, 407 CPU s). We have not found the cause, and the lane has no ff_0c figures with the supply model.

At tt_25c the model, which knows nothing of the supply, gives a lower eye 0.092 UI wider than the transistors, and `model_error_pct` reaches 19.2% against its 20% row. `vpi_to_swing` came to 1.939 against its 1.94 minimum. We have no tt bench with the ideal supply on this design to set beside it.

## Cost

The mean deck runs 2.09 ns of the whole lane on one simulator process between the operating point and the runs. Most of the cost of the supply model is there. At ss_100c (C_supply_ss, a 2.25 ps step) it took 4,245 Newton iterations against 23,407 for the two runs of the ideal-supply bench, and the runs themselves took 24,026 (2.6% more) with the same time points. The bench's CPU therefore grows by about a fifth, and its wall time by about 2.5 minutes.

The start load is a B source, whose points set no breakpoint. As a current source with a `pwl` it added 107 time points to each run. The mean deck keeps the runs' `pulse` and `pwl` sources and a 2 ps step, because at a 4 ps step the tt_25c deck stopped with "timestep too small" at 46 ps, and at 2.25 ps the ff_0c deck stopped at 650 ps. The same ff_0c deck stopped at the same instant with the package in place of the ideal supply, with ideal capacitors in place of the decoupling cell, and with the words of run0 in place of the pattern.

## Impaired clocks

The bench takes the corner parameters duty (high fraction of every phase) and qskew (ck90 and ck270 late, in s), as the serializer bench does. The rising edges stay on the quarter-rate grid and the falling edges move with the duty cycle. ck90 and ck180 start high, so their pulses are placed by their rising edges and their pw is the low time. `signoff sim` takes them as separate `--at` options (`--at wirescale=1.0 --at duty=0.48 --at qskew=3e-12`), since a comma in one `--at` makes a sweep.

The lane with the supply model at ss_100c, 48% duty and 3 ps of skew (C_impaired_ss, the same ss codes, today's mux4), against the same bench with clean clocks (C_supply_ss):

| figure | clean clocks | 48% duty, 3 ps skew |
|---|---|---|
| bit errors | 0 of 254 | 0 of 254 |
| eye widths, lower, middle, upper | 0.406, 0.593, 0.402 UI | 0.540, 0.501, 0.175 UI |
| eye heights, lower, middle, upper | 114.8, 128.2, 115.7 mV | 107.2, 108.1, 63.4 mV |
| outer_swing_vppd | 0.4477 | 0.4383 |
| supply_droop_mv | 14.6 | 14.6 |
| supply_mean_ma | 18.78 | 18.54 |
| lane_cpu_s (mean deck) | 1,050 (169 s) | 1,114 (191 s) |

The upper eye closes to 0.175 UI while the lower one opens. The runs took 26,783 iterations against 24,026 with clean clocks, and the mean deck at the 2 ps step 4,980.
