# Flow: CI routes the logic in detail

Bench flow stopped at global routing and reported the global router's overflow as the route violations, with the slacks timed on OpenROAD's estimate from the global routes. The rows name the detailed router's violations and routed parasitics. At 8 % routing usage the overflow is always zero, while the detailed router's first pass leaves several hundred violations, so CI never saw them.

## Fix

- The bench runs the flow to its final report: detailed routing, fill and extraction (OpenRCX, one SPEF). `flow/sta.tcl` reads `6_final.odb` and `6_final.spef` and times each corner with its own Liberty and the SDC read again with propagated clocks.
- route_violations is the count after the last iteration of the detailed router's last run. The router runs again when antennas are repaired after it, so the report takes the last "Start detail routing" section, which must reach "Complete detail routing" and print a count.
- The clock periods and the derate come from the SDC that each corner's timing run wrote back, and the smaller derate of the two is printed.
- The bench also prints cells and area_um2 (placed cells without fill and taps, from the cell type report), and wall_min, cpu_min and threads from GNU time over the flow and both timing runs. No row reads them.
- A timing run that reports an error, or an object that the SDC names and the netlist lacks, fails the bench. OpenSTA only warns about an unknown port and drops its constraint.
- The monitor port now has a request and acknowledge. mon_ack enters a two-flop synchronizer, and mon_value, mon_ack_sel and mon_ack_tag are read only while the synchronized acknowledge is high, so all four are false paths like cmp_out. mon_req and mon_tag are word outputs like mon_sel.

## Where the time goes

CPU seconds from the flow's own step logs:

| logic, floorplan, threads | up to the clock tree | global route | detailed route: pass 1, pass 2, rest | fill, final report | first-pass violations |
|---|---|---|---|---|---|
| 511 reset flops, 25 %, 2 | 245 | 87 | 549, 522, 187 | 49 | 662 |
| 103 reset flops, 25 %, 2 | 203 | 71 | 411, 478, 241 | 61 | 712 |
| 103 reset flops, 35 %, 1 | 189 | 74 | 420, 445, 247 | 45 | 753 |
| later calibration logic (472 flip-flops), 35 %, 2 | 224 | 72 | 384, 415, 452 | 60 | 693 |
| 472 flip-flops, 35 %, 1, stock flow (kahlevel.sim.flow) | 207 | 74 | 353, 419, 476 | 56 | 693 |
| 472 flip-flops, 35 %, 1, settings kept below (flow_cand) | 78 | 60 | 379, 342, 127 | 15 | 610 |

The first pass leaves 650 to 770 violations spread over half of the die (mostly end-of-line keep-outs on M2, then rechecks and shorts). The second pass reroutes the nets of every worker that holds one, which is nearly every worker, so it costs as much as the first. The passes after it meet a few dozen violations and cost much less. The reset change took about 10 % off the route, and the first two passes still cost about 14 CPU minutes.

## Settings tried

Each row is one run on one thread, unless said, and the pairs compare the same logic:

| setting | first-pass violations | pass 1 | whole detailed route | flow |
|---|---|---|---|---|
| stock (25 %, density 0.50, M2 to M7), two threads | 712 | 411 s | 1,130 s | 25.1 min |
| M2 to M5 only, same placement | 712 | 370 s | not run | |
| M2 global-route adjustment 0.5 (stock 0.25), same placement | 668 | 357 s | 1,032 s | |
| M2 global-route adjustment 0.8, same placement | 624 | 333 s | 991 s | |
| 35 % utilization, density 0.65 | 651 | 345 s | 998 s | 22.4 min |
| 35 %, later calibration logic | 765 | 433 s | 1,163 s | 25.4 min |
| 35 %, same logic, complex AND-OR cells kept out | 523 | 403 s | 979 s | 22.3 min |

- The two top layers carry no signal wire, and dropping them changed nothing.
- Taking capacity off M2 in the global router moved more than half of its demand to M4 and cut the first pass by 10 %, but the second pass took it back.
- A smaller floorplan made the route a little cheaper and the die 14 % narrower (38.2 against 44.4 um) with the same slacks, so the flow now uses 35 % utilization and a density of 0.65.
- The number of iterations is no lever, since the row counts what the last one leaves.

The first-pass violations sit at the multi-input AND-OR and OR-AND cells. AO221x1 has about one violation per instance, AO32x1 and OA211x2 one for every two, against one for every ten on the flip-flops and fewer on simple gates.

## Cheaper runs for CI

CI pays the flow twice, once in the bench and once in the hold-repair fault, and the last whole CI run took 229 CPU minutes against a budget of 150. We timed the settings below on the logic as it stands (472 flip-flops), each run on one thread (NUM_CORES=1) with three runs and other work on the machine at once. The CPU times go with that load, by up to a fifth between flow_cand and flow_final below. Every run is the flow through extraction, and the slacks are timed on the extracted layout.

| run | setting | first-pass violations | pin access, pass 1, pass 2, later passes (CPU s) | detailed router in all (CPU s) | flow (CPU min) |
|---|---|---|---|---|---|
| kahlevel.sim.flow | stock | 693 | 34, 353, 419, 416 | 1,190 | 26.9 |
| flow_du | complex AND-OR cells kept out, no metric reports | 518 | 42, 429, 507, 101 | 1,039 | 23.3 |
| flow_du_area | as flow_du, ABC area script | 536 | 35, 408, 486, 154 | 1,050 | 23.2 |
| flow_du_m3 | as flow_du, signal routing from M3 up | | | router stopped | |
| flow_cand | as flow_du, Liberty without the dont-use cells | 610 | 40, 379, 342, 71 | 793 | 17.3 |
| flow_pad2 | as flow_cand, padding 3 sites in global and 2 in detailed placement | 533 | 38, 372, 342, 86 | 802 | 17.3 |
| flow_vip | as flow_cand, via in pin on M1 only | 636 | 25, 418, 334, 86 | 839 | 17.5 |
| flow_u50 | as flow_cand, 50 % utilization, density 0.72 | 567 | 43, 439, stopped | | |

- Keeping out the complex AND-OR cells cut the first-pass violations by a tenth to a quarter in every run (518 to 636 against 693, and 523 against 765 in the pair above). The first two passes did not get cheaper, but the passes after them took 71 to 154 CPU seconds against 416, so we keep the list. The logic takes 2 % more cells and area (3,663 cells of 473.2 um2 in flow_cand against 3,599 of 462.8 um2).
- The kit's AO and OA Liberty files hold 22 and 20 MB, almost all of it in cells on the dont-use list (AO333x1, AOI333xp33 and their kind). Every step of the flow reads both corners, about 9 CPU seconds at each of about twenty tool starts. Without those cells the ten files read in 0.44 s, and the steps other than the detailed router took 154 CPU seconds against 261 in flow_du and 336 in the stock run. The detailed router also ran with 180 MB less memory.
- The flow's metric reports time the design again after every step, and no bench reads them, so they are off.
- More padding, via-in-pin access on M1 and a smaller die (33.8 against 39.7 um) did not make the first two passes cheaper beyond the spread. Pin access on M1 alone took 25 against 40 CPU seconds. The first pass costs the same at 50 % utilization, so its time goes with the pins and not with the area.
- With M3 as the lowest signal layer, the router found no path to many M1 pins (DRT-0255) and stopped.

We keep the dont-use list, the Liberty copy without the dont-use cells and the metric reports off (flow_cand). A run then costs 14 to 17 CPU minutes against 27. That is still above the 12 aimed at, because the first two passes of the detailed router alone take about 12 CPU minutes. The platform sets its dont-use list after the design's configuration, so `flow/config.mk` sets the list with `override` and repeats the platform's patterns. `flow/run.sh` has `flow/liberty_subset.py` write the Liberty copy into the run's own folder, keeping the cells that the synthesis map files instantiate (HAxp5 and FAx1), and the timing script stops when a placed cell has no Liberty cell.

## Threads

signoff sets OMP_NUM_THREADS=1 for every bench, so nproc gave 1 and the bench routed on one thread. The bench now takes half of the machine's online cores from getconf, at least one and at most four, unless NUM_CORES is set. On the 8-core CI machine that is four threads.

## Runs with the kept settings

| run | threads | wall (min) | CPU (min) | setup slow, hold slow, setup fast, hold fast (ps) | route violations |
|---|---|---|---|---|---|
| kahlevel.sim.flow, stock flow (timed again on its result) | 1 | 27.3 | 26.9 | 48.4, 31.9, 123.1, 17.6 | 0 |
| flow_final, bench under signoff | 2 | 8.2 | 14.3 | 48.3, 36.7, 122.7, 17.2 | 0 |
| flow_fault, bench with the hold-repair fault | 1 | 13.4 | 13.5 | 48.3, -70.8, 122.7, -38.0 | 0 |

All figures are from the extracted layout. flow_final gave the same slacks, cells and violation counts as flow_cand to the last digit, so the route repeats for a given setting, also on two threads. It cost less CPU than flow_cand while the machine carried less other work (load average about 5 against 8), and its first pass took 296 against 379 CPU seconds. The fault still fails flow_hold_fast, and the logic without hold repair has 3,475 cells.

## Threads

In the CI run of commit 773ee26 the flow bench ran on four threads and took 21.1 CPU minutes and 14.6 minutes of wall time at a load average of 9 to 15, and the hold-repair fault 18.7 CPU minutes and 7.7 minutes. Two runs of the same flow side by side on four threads, at a load average of about 8, took 1,158 CPU seconds and 462 s of wall time with libgomp's default wait policy and 1,131 s and 451 s with `OMP_WAIT_POLICY=PASSIVE`, so idle threads spinning is not where the extra time goes. On two threads the bench took 14.3 CPU minutes and 8.2 minutes of wall time (flow_final above). Four threads therefore cost about a third more CPU than two, and in that CI run the flow was no longer CI's longest run (the lane benches took up to 20.7 minutes). The bench now takes at most two threads.
