# Lane run time

CI runs the lane bench four times (tt_25c, ss_100c, ff_0c, and ss_100c with the wire loads doubled), so one bench's transistor runs must stay near 1,000 CPU seconds, and its wall time under about 15 minutes on a loaded 8-core machine. The bench now checks the 127 symbols in two ngspice runs that start together from one shared operating point, on a netlist with the driver's parallel legs merged, at a 2.25 ps maximum step. At tt_25c the two runs take 26,495 Newton iterations against 30,324 for three runs, which is 670 to 830 CPU seconds depending on the machine's load, and about 8 minutes of wall time with the code chain (Two runs, below).

## Where the time goes

A profile of the first 600 ps of a tt run (`rusage all`, KLU) gave 85% of the time in loading the matrix, that is in evaluating the FinFETs, 7.5% in factoring and 2% in solving. A run costs 30 to 55 ms a Newton iteration on this machine, depending on its load, and about 4 iterations a time point. The CPU time of a run is therefore close to the product of its FinFETs, its time points and its iterations a point, and each measure below cuts one of them.

| measure | what it cuts | saving at tt |
|---|---|---|
| parallel legs merged | FinFETs evaluated, 3,378 to 2,858 a run | 13 to 16% of a run |
| kit schematic flip-flops (configuration change, below) | 6,100 nodes of extracted wiring | 14 to 21% of a run |
| 2.25 ps maximum step, from 2 ps | time points (see the note on the transient step) | 7% of a run |
| latency search range 1.15 ns, from 1.3 ns | 0.15 ns a run | 4% of a run |
| shared operating point | one operating point a run, about 30 s, less one | about 60 s a bench |

## Parallel legs

ngspice evaluates every device at every iteration, whether it switches or not, and it has no device bypass for the OSDI FinFET model. The outer and middle sets hold their unit legs as separate instances of `sst_unit`, and many of them are identical copies on the same nets (for example the 16 units of the outer set's top coarse group). Without mismatch such copies carry exactly the same voltages and currents, so `lane_deck.py` replaces each group by one instance of a copy of the leg in which every FinFET, resistor and capacitor has its multiplier `m` raised by the group's size. Only subcircuits made of FinFETs, resistors, capacitors and such subcircuits are merged, and only instances that share every node and take no parameter. The bench prints how many instances it merged (65) and how many FinFETs a run holds. A lane run with mismatch must keep the legs apart (`lane_deck.py --no-merge`), because each leg then draws its own threshold offset.

On the first split run at tt the merged netlist gave the far-pad samples within 4 uV of the whole one, and the same eyes to 1 uV. Two runs of each, started together so that they shared the load, cost:

| netlist (first split run, 1.5 ns, tt_25c) | CPU, first pair | CPU, second pair | ms an iteration |
|---|---|---|---|
| kit extracted flip-flops, legs apart (previous bench) | 145 s | 186 s | 43 to 55 |
| kit extracted flip-flops, legs merged | 126 s | 157 s | 37 to 46 |
| kit schematic flip-flops, legs apart | 124 s | 147 s | 37 to 43 |
| kit schematic flip-flops, legs merged | 102 s | 124 s | 30 to 36 |

The second pair ran under more load from other jobs, which is why the same deck costs 20% more. The ratios hold: merging saves 13 to 16%, the schematic flip-flops 14 to 21%, both together 30 to 34%.

## Kit flip-flops

signoff gives the bench the kit's extracted netlist of DFFHQNx1_ASAP7_75t_L, whose 24 FinFETs come with about 380 nodes of extracted wiring each. The kit's schematic netlist has the same 24 FinFETs and no wiring. With the lane's 16 flip-flops the lane has 3,712 nodes against 9,856, and the far-pad samples of the first split run agree within 4 uV, because each word is held for 500 ps around the capture edge. signoff takes the schematic netlist for a kit cell when a `[[cell]]` entry names it, and it keeps that netlist's port order (CLK D QN VDD VSS, where the extracted one has VSS VDD CLK D QN). The lane deck connects the kit cells by port name, so it runs with either.

## Number of runs

Every run pays about 1.7 ns for its warm-up word and the pipeline and channel latency before its last checked symbol reaches the far pad, so fewer runs cost less CPU but take longer. All runs below are at tt_25c with the codes of lane/codes.txt, and the load is the one-minute load average at the start and end of each bench.

| bench | runs | CPU of the transistor runs | wall | load |
|---|---|---|---|---|
| previous bench | 1 | 1,118 s (5,886 time points) | 19.6 min | 2.1 to 4.7 |
| previous bench | 2 | 1,290 s (634 and 653 s) | 11.8 min | 2.1 to 5.0 |
| previous bench | 4 | 1,391 s (336 to 358 s a run) | 6.0 min | 0.3 to 3.9 |
| this bench | 2 | 863 s (op 33 s, 411 and 414 s) | 7.5 min | 3.9 to 2.4 |
| this bench | 3 | 933 s (op 31 s, 275 to 321 s) | 5.9 min | 5.7 to 3.9 |
| this bench | 4 | 1,031 s (op 42 s, 241 to 254 s) | 5.0 min | 1.6 to 5.7 |

Three runs meet the budget with the shortest wall time. Four runs would save another minute of wall time for about 100 CPU seconds more a bench, 400 over CI. Under the load of CI every figure grows by about a fifth, as the second pair of the table above did.

## Every corner

These are the bench with three runs at each corner of CI, on the schematics, with the codes of lane/codes.txt and the kit's schematic flip-flops. The tt codes give about 60 ohm at ss, so the errors there are the codes'.

| corner | bit errors | operating point | calibration idle | runs | bench CPU | wall | load |
|---|---|---|---|---|---|---|---|
| tt_25c | 0 of 254 | 38 s | 2.6 s | 298, 272, 264 s | 878 s | 5.7 min | 2.9 to 4.6 |
| ss_100c | 3 of 254 | 45 s | 2.4 s | 300, 266, 262 s | 878 s | 5.8 min | 4.6 to 2.6 |
| ff_0c | 0 of 254 | 38 s | 1.5 s | 275, 243, 237 s | 798 s | 5.3 min | 2.6 to 4.3 |
| ss_100c, wire loads doubled | 113 of 254 | 35 s | 1.7 s | 234, 212, 209 s | 694 s | 4.5 min | 4.3 to 4.1 |

The four benches come to 3,250 CPU seconds (54 CPU minutes), against the 67 CPU minutes of four benches at 1,000 s. Every run finished under KLU.

At ss with the wire loads doubled the far pad stays at one level for several UI at a time and the outer swing measures 83 mV. The previous bench (four runs, the kit's extracted flip-flops, 2 ps, every run its own operating point) gives the same 113 bit errors and the same latency (1,078.8 ps), and so does this bench with the extracted flip-flops, so the failure is the slice's and not the bench's.

## CPU figures of the bench

The bench takes the CPU of each ngspice run from the shell's `times` and prints `op_cpu_s`, `cal_cpu_s`, a `runN_cpu_s` and the time points of each run, `codes_cpu_s` for the code chain, `lane_cpu_s` for all that follows the chain, and `lane_wall_s`. ngspice's own "Transient analysis time" is elapsed time and reads high on a loaded machine.

## Stored vectors

A lane run kept every node of the slice at every time point, about 190 MB of vectors a run, although the measurement reads only the far-pad pair and the supply current. With `.save` of those three the same run (run2 of the tt_25c lane in the CI run of commit ae9df77, repeated side by side with the unchanged deck on a loaded machine) took 372 against 382 CPU seconds, the same 9,571 iterations, and wrote the same far-pad and supply files, byte for byte. Its memory fell from 194 to 55 MB.

## Profile and trials against the bench sources

We profiled the lane at tt_25c on run0 of the sign-off run of commit f9ea127 (symbols 8 to 55, 4.70 ns, 382 CPU s, 2,699 time points, 10,987 iterations, so 4.07 iterations a point). A run holds 3,006 FinFETs:

| block | FinFETs |
|---|---|
| clocking | 64 |
| serializers, msb and lsb | 2 x 440 |
| decoders | 2 x 48 |
| driver sides (pre-drivers 160, outer set 190, middle set 432) | 2 x 782 |
| pads | 2 |
| kit flip-flops and clock-tree buffers of the bench | 400 |

Every identical parallel leg is already merged (12 groups in the outer and middle sets). The only other identical parallel devices are the comparator's, which sit in the calibration deck and not in the runs.

Of the 2,650 steps of that run, 1,619 take the full 2.25 ps and cover 3.64 ns. The 1,031 shorter steps are not set by the slice's own edges. They fall within 2.5 ps after the start and the end of a bench clock edge (0 and 20 ps into every UI), where ngspice restarts at order one with a tenth of the last step at each corner of the `pulse` sources, and 626 of them are under 1 ps. Elsewhere in the UI the truncation error almost never cuts the step (at most one shortened step in any 2.5 ps of the UI from 35 to 55 ps). The time points are therefore set by the maximum step and by the source corners, and the iterations by Newton's own count of about 4 a point.

The trials ran on a short deck (one run, symbols 8 to 23, 2.7 ns, the shared operating point and codes of that sign-off run), side by side with the unchanged deck. Sample differences are taken at the unchanged deck's sampling instants.

| trial (tt_25c unless named) | iterations | time points | CPU, trial and unchanged | largest sample difference | eye heights | eye widths |
|---|---|---|---|---|---|---|
| unchanged deck | 6,104 | 1,529 | 220 to 233 s | | 146.7, 142.1, 149.4 mV | 0.749, 0.717, 0.741 UI |
| `abstol=1e-10` | 6,077 | 1,531 | 219 and 233 s | 2 uV | 0 | 0.0001 UI |
| `vntol=1e-5` | 6,029 | 1,529 | 225 s | 1 uV | 0 | 0 |
| clocks and words from B sources | 5,290 | 1,238 | 186 and 220 s | 1.56 mV | 0.06 mV | 0.0041 UI |
| clocks only from B sources | 5,334 | 1,259 | 189 and 220 s | 1.61 mV | 0.14 mV | 0.0019 UI |
| B sources, `trtol=1` | 8,837 | 2,281 | 327 s | 2.01 mV | 0.45 mV | 0.0060 UI |
| B sources, ss_100c | 4,933 against 5,727 | 1,224 against 1,507 | 172 and 215 s | 0.68 mV | 0.31 mV | 0.0012 UI |
| B sources, ff_0c | 5,812 against 6,637 | 1,319 against 1,610 | 222 and 246 s | 1.09 mV | 0.17 mV | 0.0012 UI |
| unchanged deck at a 1 ps step | 10,597 | 2,969 | 397 s | | 146.7, 141.9, 148.8 mV | 0.747, 0.716, 0.740 UI |

The tolerances do not pay. `abstol` and `vntol` cut fewer than 1.2% of the iterations, and `reltol=2e-3` cut 2.5% in the step study. ngspice counts an iteration in which any FinFET model limits its bias as not converged, so the count follows the switching devices more than the tolerances. `noopiter` and `gminsteps` act only on an operating point, and a run's takes 4 iterations from the shared start.

A B source whose value is `pwl()` of time gives the same 100 ohm and 200 ohm sources, the same levels and the same 20 ps and 15 ps edges, but it sets no breakpoint. The step then stays at 2.25 ps nearly everywhere, and a run needs 18 to 19% fewer time points and 12 to 14% fewer iterations at every corner, though each point takes a few more iterations (4.27 against 3.99). The price is accuracy at the clock corners. Against the 1 ps run the unchanged deck differs by 2.52 mV at most and its latency by 1.06 ps, the deck with B sources by 4.00 mV and 1.49 ps. Tightening `trtol` to win the corners back costs more points than the breakpoints did. Note that `pwl()` in a B source extrapolates its last segment, so a table must end on a flat point. A word source that ended on its last edge ramped past the supply, and the run stopped with "timestep too small" at 659 ps.

The bench with B sources at full length (tt_25c, three runs, the same codes as that sign-off run) gave 26,170 iterations against 30,266 and 6,034 time points against 7,454, for a `lane_cpu_s` of 929 s (op 21 s, runs 323, 296 and 282 s) against 1,082 s (op 20 s, runs 382, 336 and 338 s) under the heavier load of the whole sign-off run. Every bit was right in both. The eye heights moved by +0.45, -0.20 and +0.52 mV, the swing by 0.03 mV, the energy by -0.12% and the latency by 0.45 ps. The middle eye width moved by -0.0056 UI (0.6997 to 0.6942), although `eye_width_ui`, the lower eye, moved by only 0.0001 UI. The far-pad samples moved by 2.77 mV at most and 1.03 mV rms. That is outside the 1 mV and 0.005 UI that a change of the bench must hold, so the bench keeps its `pulse` and `pwl` sources and their breakpoints.

Two runs in place of three, with the bench otherwise unchanged (tt_25c, full length, the same codes), simulate 11.3 ns in place of 13.0 ns and took 26,469 iterations against 30,266, for a `lane_cpu_s` of 905 s (op 18 s, runs 451 and 430 s) and 7.9 minutes of wall time. Every bit was right again, but the lower and upper eyes opened by 2.7 and 2.4 mV, the swing by 2.2 mV, and `eye_width_ui` fell by 0.0026 UI. The samples of the two benches differ by 1.29 mV at most, and the largest differences are all at the first four symbols that runs 1 and 2 of the three-run bench check (symbols 56 to 59 and 96 to 100). One lead word is therefore not quite enough history for the channel, and the first symbols of a run sit about 1 mV off. At tt those symbols set the lower and upper eye heights, so moving the run boundaries moves those figures by more than their resolution, and the bench stays at three runs.

## Smooth bench sources

We replaced every `pulse` and `pwl` source of the run decks by a B source of a smooth function of time, so that a run had no breakpoint after its start. Each clock phase was vdd/2 (1 + tanh(k (sin(2 pi f (t - t0)) - cos(pi d)))) with f = 4 GHz and duty cycle d. At d = 0.5, k = 5.50 gives the 16 ps from 10 to 90 % of the 20 ps ramps, and t0 puts the first half-supply crossing of each phase where its ramp had it. A second tanh term held each phase at its start level until 12 ps, because ck0 and ck180 would otherwise still be ending an edge of the previous period at t = 0. Each word source became a sum of tanh steps with the 12 ps 10-90 % time of the 15 ps ramps.

Both decks ran as a short deck (one run of symbols 8 to 23, 2.7 ns, tt_25c, schematic, with the chain's codes of the tt_25c lane bench in build/signoff/kahlevel.sim.lane), each at 2.25 ps and at 1 ps from the same shared operating point. The runs are in build/signoff/lane_short_trials, and the smooth deck at 2.25 ps in build/signoff/lane_short_new. Each row is against the same deck at 1 ps. Sample differences are taken at the 1 ps run's sampling instants, with the difference at each run's own instants in brackets, and the eye columns list the lower, middle and upper eye. The machine's load was 7 to 11, so the CPU seconds run high for the iterations.

| deck, maximum step | iterations | time points | CPU | largest and rms sample difference | eye heights | eye widths | latency |
|---|---|---|---|---|---|---|---|
| pulse and pwl, 2.25 ps | 6,100 | 1,528 | 229 s | 2.51, 1.28 mV (1.60, 0.65 mV) | +0.05, +0.17, +0.54 mV | +0.0020, +0.0018, +0.0014 UI | +1.06 ps |
| smooth, 2.25 ps | 5,281 | 1,239 | 172 s | 3.94, 1.92 mV (2.02, 0.76 mV) | +0.19, +0.18, +0.50 mV | +0.0034, +0.0005, +0.0046 UI | +1.48 ps |
| smooth, 2 ps | 5,729 | 1,379 | 203 s | 3.13, 1.56 mV (1.54, 0.60 mV) | +0.15, +0.10, +0.32 mV | +0.0008, 0.0000, +0.0038 UI | +1.19 ps |
| smooth, 2.25 ps, `trtol=3` | 6,238 | 1,500 | 235 s | 2.14, 1.25 mV (1.71, 0.69 mV) | +0.19, +0.03, +0.62 mV | +0.0101, +0.0084, +0.0004 UI | +1.04 ps |
| smooth, 2.5 ps, `trtol=2` | 7,086 | 1,731 | 258 s | 2.12, 1.15 mV (1.17, 0.52 mV) | +0.63, -0.23, +0.61 mV | +0.0130, +0.0094, -0.0056 UI | +0.70 ps |
| pulse and pwl, 1 ps | 10,601 | 2,969 | 360 s | | 146.56, 137.77, 152.44 mV | 0.7466, 0.7075, 0.7467 UI | 949.92 ps |
| smooth, 1 ps | 9,890 | 2,713 | 336 s | | 146.58, 137.77, 152.42 mV | 0.7470, 0.7077, 0.7478 UI | 949.46 ps |

At 2.25 ps the smooth deck takes 13% fewer iterations and 19% fewer time points, as the B sources of `pwl()` did, and it falls as far behind its own 1 ps run as they did (3.94 against 2.51 mV, 1.48 against 1.06 ps). The pulse deck takes 537 steps shorter than 2.2 ps, 468 of them within 2.5 ps of a clock corner, and the smooth deck takes 73. Without those steps on the clock edges the lag of Gear's rule grows with the step. At 2 ps the smooth deck still lags 0.13 ps more and its upper eye width is 0.0038 UI off, for 6% fewer iterations. A tighter `trtol` costs more iterations than the pulse deck and moves the eye widths by up to 0.013 UI. No smooth deck is as accurate as the pulse deck for fewer iterations, so the bench keeps its `pulse` and `pwl` sources.

## Two runs

With the sources unchanged, the whole bench ran at tt_25c with one run, with two runs of one or two lead words, and with three runs, on the schematics and with the chain's codes (the same codes in every bench). One run has no run boundary and serves as the reference. A Newton iteration took 25 to 38 ms as the load of the machine changed, so the iterations compare the benches better than the CPU seconds. The wall time includes the code chain (143 to 254 CPU seconds on two simulator processes in these benches), and the load is the one-minute load average seen during the bench.

| bench (build/signoff/) | runs, lead words | simulated | iterations | time points | CPU of the runs | `lane_cpu_s` | wall | load |
|---|---|---|---|---|---|---|---|---|
| kahlevel.sim.lane | 3, 1 | 13.05 ns | 30,324 | 7,472 | 929 s | 959 s | 9.1 min | not recorded |
| lane_three | 3, 1 | 13.05 ns | 30,324 | 7,472 | 833 s | 859 s | 8.0 min | 8 |
| lane_two | 2, 1 | 11.34 ns | 26,495 | 6,512 | 668 s | 691 s | 7.7 min | 8 to 4 |
| lane_two_lead2 | 2, 2 | 12.34 ns | 28,970 | 7,101 | 1,086 s | 1,115 s | 14.7 min | 8 to 10 |
| lane_one | 1, 1 | 9.64 ns | 22,800 | 5,561 | 862 s | 894 s | 18.2 min | 6 to 10 |

The samples of each bench against those of the one run, at the one run's sampling instants, with symbols k and k + 127 taken as the same symbol:

| bench | largest sample difference | rms | largest at |
|---|---|---|---|
| three runs | 1.46 mV | 0.56 mV | the first symbols of run2 (96 to 101) |
| two runs | 1.19 mV | 0.33 mV | the first symbols of run1 (72 to 76) |
| two runs, two lead words | 1.04 mV | 0.29 mV | symbols 91 and 136 to 139 |

Every figure of the four benches (eyes lower, middle and upper):

| figure | one run | three runs | two runs | two runs, two lead words |
|---|---|---|---|---|
| bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| eye heights (mV) | 138.95, 120.46, 141.97 | 137.56, 119.98, 141.15 | 140.18, 120.02, 143.47 | 139.87, 120.02, 143.47 |
| eye widths (UI) | 0.6226, 0.6928, 0.6820 | 0.6232, 0.6915, 0.6825 | 0.6207, 0.6930, 0.6820 | 0.6204, 0.6928, 0.6812 |
| outer swing (mVppd) | 452.1 | 451.3 | 453.5 | 453.6 |
| latency (ps) | 946.72 | 946.52 | 947.07 | 947.07 |
| energy (pJ/bit) | 0.30476 | 0.30473 | 0.30476 | 0.30573 |
| model error (%) | 6.71 | 6.77 | 6.69 | 6.62 |
| Vpi over outer swing | 2.0082 | 2.0118 | 2.0022 | 2.0019 |

The benches find their latencies up to 0.55 ps apart on the flat optimum of the latency search, and that alone moves the heights and the swing by up to 1.5 mV. Taken at the one run's latency (946.72 ps) every bench is within 1.0 mV and 0.0015 UI of the one run:

| at 946.72 ps | eye heights (mV) | eye widths (UI) | outer swing (mVppd) |
|---|---|---|---|
| one run | 138.95, 120.46, 141.96 | 0.6226, 0.6928, 0.6820 | 452.14 |
| three runs | 138.42, 119.85, 142.04 | 0.6224, 0.6914, 0.6818 | 452.17 |
| two runs | 138.74, 119.46, 141.98 | 0.6221, 0.6931, 0.6832 | 452.11 |
| two runs, two lead words | 138.34, 119.46, 141.98 | 0.6218, 0.6928, 0.6824 | 452.17 |

One run takes 25% fewer iterations than three, but the bench took 18.2 minutes at a load of 6 to 10, over the 15 minutes that it may take under the load of CI. Its operating point and run alone, with the codes given and no chain, took 9.5 minutes on a machine whose load fell from 6 to 1 (build/signoff/lane_one_again, 552 CPU seconds for the run), so even a quiet machine leaves little room. A second lead word costs 2,500 iterations for no gain in the figures. Two runs with one lead word take 12.6% fewer iterations and 12.8% fewer time points than three runs, and their samples are closer to the one run's (0.33 against 0.56 mV rms), because only one run starts part way through the pattern. Their longest run takes 13,383 iterations against 11,010, so the runs' share of the wall time grows by about a fifth. The bench therefore runs two runs (run0 checks symbols 8 to 71, run1 symbols 72 to 134). Against three runs its tt figures move by +2.6, +0.0 and +2.3 mV of eye height and -0.0025 UI of `eye_width_ui`, and at a common sampling instant by less than 0.4 mV and 0.002 UI, so the moves come from the latency search and not from the run boundaries. The earlier trial of two runs (Profile and trials against the bench sources) saw moves of the same size, 2.7 and 2.4 mV.

At ss_100c the two-run bench (build/signoff/lane_ss_two, schematic, the chain's codes at that corner) found no bit error in 254, a worst eye of 0.6145 UI, eye heights of 126.7, 113.8 and 129.7 mV, an outer swing of 0.4299 Vppd, 0.2699 pJ/bit, a latency of 986.8 ps and a model error of 3.87%. The three runs of the CI run of commit c491aed gave 0.6144 UI, 127, 113 and 130 mV, 0.4303 Vppd, 0.270 pJ/bit and 4.22% (kahlevel, Results). Its runs took 12,580 and 12,362 iterations, 301 and 293 CPU seconds after an operating point of 55 s, for a `lane_cpu_s` of 654 s and 8.0 minutes of wall time at a load of about 5.

At ff_0c two runs and three ran one after the other with the chain's codes at that corner (build/signoff/lane_ff_two and lane_ff_three, schematic). Every run finished under Gear's rule and KLU.

| ff_0c | two runs | three runs |
|---|---|---|
| iterations | 14,801 and 14,626 | 12,095, 10,830 and 10,611 |
| CPU of the runs | 546 and 527 s | 386, 330 and 338 s |
| `lane_cpu_s`, wall | 1,113 s, 12.3 min | 1,102 s, 9.8 min |
| load | 2 to 5 | 5 to 15 |
| bit errors | 0 of 254 | 0 of 254 |
| eye heights (mV) | 153.4, 123.9, 154.8 | 148.9, 124.1, 151.0 |
| eye widths (UI) | 0.6372, 0.6886, 0.6797 | 0.6409, 0.6865, 0.6819 |
| outer swing (Vppd) | 0.4791 | 0.4752 |
| latency (ps) | 924.45 | 923.50 |
| energy (pJ/bit) | 0.3576 | 0.3576 |
| model error (%) | 5.35 | 5.66 |

Two runs take 12.3% fewer iterations at ff_0c, but a run took 37 ms an iteration against 31 ms for the three runs, so the CPU seconds came out alike. The latencies lie 0.95 ps apart, and at the three runs' latency the two benches differ by 0.35, -1.98 and -0.08 mV of eye height, up to 0.0022 UI of eye width and 0.05 mV of swing. The samples differ by 1.99 mV at most and 0.50 mV rms at the three runs' sampling instants. The two-run bench at ff_0c is the longest lane bench, 12.3 minutes on a lightly loaded machine, so under the load of CI it may come close to the 15 minutes.
