# Lane profile

A lane run is one ngspice transient of the whole slice, the bench's 16 kit flip-flops and clock-tree buffers, the pads, the channel and the modulator load, started from the shared operating point. With the per-fin gate, drain and drain-to-gate loads on every FinFET, the lane at tt_25c takes about 3.2 CPU seconds a checked bit in its two runs, against a budget of 1.5. We profiled it to see where that time goes and tried what the profile pointed at. Tolerances, smooth bench sources and the number of runs are covered in the note on the lane's run time and are not repeated here.

## Baseline

The lane bench ran at tt_25c with the wire loads at 1.0 (build/signoff/E_lane_tt, schematic, the chain's codes) on a machine shared with other benches (load average 4 to 10).

| stage | CPU | Newton iterations | time points |
|---|---|---|---|
| shared operating point | 28.6 s | 828 | 59 |
| calibration blocks idle | 2.9 s | | |
| run0 (symbols 8 to 71, 5.70 ns) | 412.4 s | 12,612 | 3,215 |
| run1 (symbols 72 to 134, 5.64 ns) | 404.0 s | 12,404 | 3,168 |
| `lane_cpu_s` | 851.7 s | | |

The figures were 0 bit errors in 254, `eye_width_ui` 0.562887, `outer_swing_vppd` 0.456138 and 0.42115 pJ/bit. The two runs cost 816 s for 254 bits, that is 3.2 s a bit, at 32.6 ms a Newton iteration and 3.92 iterations a time point.

## Profile

The profile ran on a short deck in build/profile/short (schematic) with the same netlist, codes and shared operating point as that lane, but one run of 16 checked symbols (8 to 23, 2.70 ns), written by `lane_deck.py --symbols 16 --runs 1`. It costs about 170 CPU seconds, so that a trial fits in three minutes. Each trial is in its own folder under build/profile/trials.

ngspice's `rusage all` for the unchanged short deck (trial `base`):

| item | value |
|---|---|
| time points, accepted and rejected | 1,507 (1,499 and 8) |
| Newton iterations | 5,813, so 3.86 a point |
| CPU | 167.6 s, 28.8 ms an iteration |
| matrix load (device evaluation and stamping) | 146.4 s, 89 % |
| LU factorisation (KLU) | 5.3 s, 3.2 % |
| solve | 1.8 s, 1.1 % |
| truncation error | 7.3 s, 4.4 % |
| reordering | 0.01 s |
| circuit equations | 9,309 |
| matrix non-zeros | 65,834 |

The matrix holds 2,903 circuit nodes and two internal nodes for every FinFET (6,012, named `#di` and `#t` by ngspice), which the kit's BSIM-CMG model creates. The solver is therefore cheap, and nearly all of the time is spent loading the matrix.

`perf record` of the same deck (trial `perf_base`, 87,000 samples) split the CPU by shared object and function:

| where | share |
|---|---|
| bsimcmg.osdi, `eval` | 45.4 % |
| libm (`pow`, `log`, `exp`), nearly all called from the model | 15.1 % |
| bsimcmg.osdi, Jacobian and right-hand side stamping | 11.2 % |
| ngspice, capacitor load | about 7 % |
| ngspice, everything else (KLU, truncation error, the OSDI load loop) | about 19 % |
| libgomp, libc | 2.1 % |

ngspice is stripped, so its share is split by function ranges. The capacitor load was identified by profiling a deck of capacitors and resistors alone, whose time went to the same two functions. About 72 % of the CPU time is the FinFET model itself, which is evaluated for every FinFET at every Newton iteration. A second profile an hour later (trial `perf_base2`) gave 74 %.

## FinFETs by block

`lane_deck.py` counts 3,006 FinFETs a run, with the identical parallel legs of the outer and middle sets already merged (65 instances). There are no other FinFETs of equal size on the same four nodes in any subcircuit of the runs.

| block | FinFETs | share |
|---|---|---|
| driver sides, middle set | 2 x 432 | 28.7 % |
| serializers, msb and lsb (mux4 2 x 124, mux2 4 x 30, dff 6 x 12) | 2 x 440 | 29.3 % |
| driver sides, outer set | 2 x 190 | 12.6 % |
| driver sides, pre-drivers (8 x 20) | 2 x 160 | 10.6 % |
| bench flip-flops (16 x 24) and clock-tree buffers (4 x 4) | 400 | 13.3 % |
| decoders | 2 x 48 | 3.2 % |
| clocking | 64 | 2.1 % |
| pads | 2 | 0.1 % |

About 250 of the slice's FinFETs have a static gate and static drain: the inverters of every code bit in the outer and middle sets (88 a side) and the select inverters of the tap selects (36 a side). They cost as much to evaluate as the switching ones.

## Where the step is short

In run0 of the lane, 2,063 of the 3,179 steps take the full 2.25 ps and cover 4.64 of the 5.70 ns. Of the other 1,111 steps (762 of them under 1 ps), 772 lie in the 5 ps after the start or the end of a bench clock edge, where ngspice starts again at a tenth of the step after each corner of a `pulse` source, and 163 in the 2.5 ps before one, where the step is cut to land on the corner. Run1 has 1,087 shorter steps, placed alike. This is the picture that the note on the lane's run time found before the per-fin loads.

To see which waveforms are fastest where the step is short, the short deck ran once with every node saved (trial `allnodes`, 112 MB of vectors), and at every time point we ranked the node voltages by their second time derivative.

- At the shortest 10 % of the steps (150 steps of 0.005 to 0.225 ps) the fastest node was a bench clock source or the clock input behind its 100 ohm in 105 cases, a serializer node in 15, a bench flip-flop in 11, a divider in 10, a word source in 6, the bench's clock tree in 2 and a decoder in 1.
- At the 901 full-length steps it was a serializer node in 437 cases (373 of them in the mux4s), a driver side node in 199, the bench's clock tree in 74, a bench flip-flop in 71, a decoder in 55, a clock buffer in 43 and a divider in 22.

No slice node therefore holds the step down. The step is set by the 2.25 ps ceiling and by the corners of the bench clock sources, and the slowest blocks (code inverters, bias nodes, the channel) take the same step as the serializers, because ngspice has one step for the whole circuit.

## Trials

Every trial is the short deck with one change, against the unchanged deck run side by side on the same machine, because the load moved a Newton iteration of the unchanged deck from 29 to 36 ms over the afternoon. Two runs side by side still differ by a few percent, so a trial that changes less than that was run more than once. The limits of a change are the ones of the bench: 0.005 UI of `eye_width_ui`, 1 % of `outer_swing_vppd` and 1 % of the energy, and no new bit error.

| trial | iterations | time points | CPU, trial and unchanged | largest far-pad difference | `eye_width_ui` | `outer_swing_vppd` | energy |
|---|---|---|---|---|---|---|---|
| unchanged | 5,813 | 1,507 | | | 0.663337 | 0.475413 | 0.458912 pJ |
| parallel capacitors merged | 5,813 | 1,507 | 179.8 and 188.1 s, 198.6 and 194.3 s, 198.9 and 209.2 s | 3 nV | 0.663337 | 0.475413 | 0.458912 pJ |
| `.options bypass=1` | 5,813 | 1,507 | 206.8 and 208.7 s | 0 | 0.663337 | 0.475413 | 0.458912 pJ |
| bench flip-flops replaced by word sources | 5,901 | 1,555 | 168.5 and 182.5 s | 1.27 mV (0.16 mV rms) | 0.664366 | 0.475430 | 0.458912 pJ |
| step ceiling 10 ps | stopped with "timestep too small" at 154 ps (node ck0) | | | | | | |

**Parallel capacitors.** The per-fin loads add three capacitors to every FinFET, and with the wire loads a run holds 10,230 capacitors. Within one subcircuit many of them lie between the same two nodes, for example the gate loads of a gate's n and p FinFETs and the net's wire load, or the drain-to-gate loads of an inverter's two FinFETs. Linear capacitors in parallel are one capacitor of the summed value, so `lane_deck.py` now replaces each such group by one capacitor whose value is the sum of the group's expressions (multipliers included). A run then holds 5,903 capacitors. The time points, the iterations and every figure stayed the same, and the far pad moved by 3 nV at most. Three pairs of runs gave -4.4 %, +2.2 % and -4.9 % of CPU. The last pair ran under `perf record` (trials `perf_base2` and `perf_caps`), where the capacitor load fell from 5.2 to 3.8 % of the samples, and the samples of the whole run, taken against those of the model's `eval` (the same work in both), fell by 2.3 %. The saving is therefore 2 to 3 % of a run.

**Device bypass.** ngspice's OSDI interface evaluates every instance at every iteration and has no bypass for idle devices. With `bypass=1` the iterations and the far-pad waveform were exactly those of the unchanged deck, and the CPU per iteration moved only with the load.

**Lighter models.** The kit's model cards hold only the BSIM-CMG FinFETs (nmos_lvt, pmos_lvt and their threshold variants), so there is no lighter model that the kit allows for the slice's logic. As a measure of what the bench's logic stand-in costs, its 16 flip-flops were replaced by `pwl` sources with 200 ohm that reproduce the flip-flops' outputs of the unchanged run (their 50 % crossings and 11 ps edges), with the clock-tree buffers left as the load of ck2g and ck1g. That removes 384 FinFETs (12.8 %) and 9 % of the CPU time of an iteration, but the sources' corners fall between the clock corners and add 48 time points and 88 iterations, so the run took 7.7 % less CPU. The far pad moved by up to 1.27 mV. This removes the transistor-level word handoff from the logic's flip-flops into the serializer, which the lane checks, so we do not recommend it.

**Step ceiling.** ngspice takes one step for all nodes, so a larger ceiling for slow blocks cannot be set apart from the fast ones. With a ceiling of 10 ps the run stopped with "timestep too small" at 154 ps. The global ceiling was studied in the note on the lane's transient step.

### Shared operating point

The shared operating point fails in Newton's direct iteration, then in dynamic and in true gmin stepping, and converges only in the source stepping that ngspice tries last. Starting with source stepping (`.options noopiter gminsteps=0`, as the driver DC bench does) gave the same node voltages to the last digit of `wrnodev` in every case we ran. The cases other than tt_25c used the tt_25c codes.

| operating point deck | iterations, gmin path and source stepping | CPU, gmin path and source stepping |
|---|---|---|
| tt_25c, divider state 0 | 828, 280 | 22.2 s, 9.4 s |
| tt_25c, divider state 1 | 723, 309 | 23.4 s, 10.9 s |
| tt_25c, divider state 3 | 657, 309 | 21.6 s, 11.6 s |
| ss_100c | 735, 200 | 27.7 s, 9.9 s |
| ff_0c | 1,010, 271 | 33.9 s, 10.2 s |
| ss_100c, wire loads doubled | 735, 200 | 26.1 s, 8.7 s |

This saves 13 to 24 CPU seconds a lane bench. `lane_deck.py` now gives the option to the operating point deck alone, because the runs must keep the direct iteration from their nodeset (4 iterations), and the test of the shared operating point allows that one line to differ.

### Whole lane

The lane bench ran again at tt_25c with the capacitors merged and the operating point from source stepping (build/signoff/E_lane_tt_caps_op, schematic, the same chain codes as the baseline).

| | baseline | capacitors merged, source stepping |
|---|---|---|
| operating point | 828 iterations, 28.6 s | 279 iterations, 9.1 s |
| run0 | 12,612 iterations, 3,215 points, 412.4 s | 12,611 iterations, 3,215 points, 397.6 s |
| run1 | 12,404 iterations, 3,168 points, 404.0 s | 12,403 iterations, 3,168 points, 398.1 s |
| `lane_cpu_s` | 851.7 s | 810.4 s |
| bit errors | 0 of 254 | 0 of 254 |
| `eye_width_ui` | 0.562887 | 0.562887 |
| `outer_swing_vppd` | 0.456138 | 0.456138 |
| energy | 0.42115 pJ/bit | 0.42115 pJ/bit |
| `model_error_pct` | 6.1396 | 6.1396 |

Every printed figure was the same, the far-pad samples of both runs agreed within 3 nV, and the shared operating point within 0.14 nV. The two benches ran about 35 minutes apart at different loads, so their CPU seconds compare only roughly (-4.8 % for the bench, -2.5 % for the runs).

## Conclusions

- About 72 % of a run is the BSIM-CMG evaluation of 3,006 FinFETs at 3.9 Newton iterations a point, and the points are set by the 2.25 ps ceiling and the clock sources' corners. The matrix solution is under 5 %.
- Merging parallel capacitors is exact and saves 2 to 3 % of a run. `lane_deck.py` does it for the lane. The chain's transition and driver table decks also merge parallel legs but were not tried with it.
- Starting the shared operating point with source stepping is exact at every corner we ran and saves 13 to 24 s a bench. `lane_deck.py` does it.
- ngspice gives no device bypass for OSDI models and no step by block, and the kit has no lighter model, so options of the deck cannot bring the lane to 1.5 CPU seconds a bit. With both changes above it stays near 3.1 s a bit at tt_25c.
