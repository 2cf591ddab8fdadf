# Replica tables: cost of the comparator searches

Every bench that calibrates runs the replica stage of its own chain, so the nominal replica tables run 19 times in a CI run and the seed tables 12 times. Each part took about 50 CPU seconds, together about 26 CPU minutes of CI.

## Where the time went

From the file times of a driver bench run at tt_25c (schematic), the nominal part spent its time as follows.

| decks | analysis | time |
|---|---|---|
| states_sel4 to states_sel7 | 16 operating points, each from source stepping (about 70 Newton iterations on a replica with two set copies) | 13 s |
| settle_zq_1, settle_zq_3, settle_chain_1 and their start points | three operating points and three 12 ns transients | 10 s |
| decisions_ref | one 8 ns transient at a 2 ps step, about 4,000 time points | 12 s |
| offset_trim16, offset_trim24, offset_trim8 | 8, 8 and 6 trials, each an operating point and a 0.32 ns transient at a 2 ps step (174 time points) | 15 s |

The seed part spent about 14 s on its 36 operating points (four nominal ones from source stepping, the 32 seed ones from their nodesets) and about 40 s on the eight seed offset searches of seven trials each. The comparator transients were therefore about two thirds of the stage, and every one of their time points is device evaluation (the matrix of the 120-transistor comparator takes under 5 % of a trial).

## Changes

- **A trial ends once the latch has decided.** Each search trial pauses 0.10 ns after the clock edge and, if still undecided, again at 0.15 ns. It is decided at a pause when q is within 0.2 VDD of a rail and op and on have split by more than 0.8 VDD the way q shows, because a regenerated latch then holds its state until q is read at 0.25 ns. A trial that is undecided at the second pause resumes and reads q at 0.25 ns as before. Up to the first pause a trial's time points are those of the whole run. ngspice puts a time point at the pause itself, so the steps after it differ slightly. This applies at a common mode above 0.25 V, which covers every search of the tables (r50). The bench's searches at 0.17 V still run whole, because there the latch splits slowly (op was still at 0.34 V when q passed 0.9 VDD). Each search log prints `early`, the count of trials decided at a pause.
- **Seed searches span 8 mV.** A seed searches 8 mV about the nominal offset in six steps, where it searched 16 mV in seven. The bounds of its final intervals are the same, so it ends in the same 0.25 mV interval. A seed offset beyond 8 mV (2.4 times the seeds' sample sigma of 3.3 mV) ends at a bound and runs the whole span again.
- **Trim code 24 starts near its answer.** Its search spans 8 mV about the offset at code 16 plus eight steps of 1.7 mV, rounded to a bound of the whole search's intervals, in six steps in place of eight. The trim step is 1.5 to 2.1 mV over the corners, so code 24 lies within 4 mV of that centre, and a search that ends at a bound runs the whole span again.

A trial's result depends slightly on the trials run before it in the same ngspice session. A whole trial run after a paused one gave a q waveform up to 0.16 mV away from the same trial in a fresh session, so a change to the earlier trials of a search can move its flip point a little. With 16 steps (a 1 µV interval) the search at code 16 (tt_25c) ended in the same interval with the pauses as without them, at -213.4 µV, and every trial of it was decided at a pause. A search can therefore end in another 0.25 mV interval only where the flip point lies within about a microvolt of a bound.

## Tried, not kept

- **An earlier clock edge.** With the clock edge at 0.01 ns in place of 0.05 ns and the run ending 4 ps after the read time, a 16-step search at tt_25c put the flip at -168.5 µV in place of -213.4 µV, a fifth of the search's interval. The pre-edge time is part of the result, so the edge stays. A run that ends exactly at the read time also fails its `meas`.
- **A longer largest step.** With the step kept at 2 ps and a largest step of 10 or 20 ps, every trial of a 16-step search stopped with "Timestep too small" at node inp, 18 to 45 ps into the run and before the clock edge.
- **A pause on q or sn.** A breakpoint on q above 0.9 VDD fired at the first time point for seeds whose operating point holds q high, so the pause is on time.
- **States from a nodeset.** The code states of each forced path were run from the base state's operating point as a nodeset, with direct Newton ahead of source stepping. Newton failed on every state and fell back to source stepping, and states_sel7 took 8 s where it had taken 5 s. The states still run from source stepping.

## Results

Every run is on the schematic. The tables, codes and printed figures of each run after the change were compared line by line with a run of the unchanged code at the same corner. Where the two codes ran side by side (same machine load, one ngspice process each, the seed part with one worker), the CPU figures compare directly. The other runs shared the 8-core machine with other jobs at a load average of 4 to 8, which moves a CPU figure by 10 % or more.

| run | corner | view | CPU before | CPU after | largest change |
|---|---|---|---|---|---|
| nominal tables, side by side | tt_25c | schematic | 48.0 s | 41.3 s | none |
| seed tables, side by side | tt_25c | schematic | 51.4 s | 35.3 s | none |
| nominal tables, side by side | ss_100c | schematic | 30.7 s | 29.6 s | none |
| seed tables, side by side | ss_100c | schematic | 31.4 s | 22.5 s | none |
| the 11 offset searches of both parts, deck by deck side by side | tt_25c | schematic | 33.9 s | 18.6 s | none |
| the 11 offset searches of both parts, deck by deck side by side | ss_100c | schematic | 30.7 s | 19.0 s | none |
| driver bench, stages replica and replica_seeds | tt_25c | schematic | 50.3 s and 53.3 s | 39.6 s and 37.6 s | none (replica.tab, nine code files, 468 figures) |
| driver bench, stages replica and replica_seeds | ss_100c | schematic | 43.6 s and 40.1 s | 37.8 s and 35.6 s | none (replica.tab, nine code files, 468 figures) |
| calibration bench, `signoff sim` | tt_25c | schematic | 152.8 s | 109.7 s | none (93 figures, four rows) |

The resolutions against which a change would count are 1e-6 of G for the table's conductances and g_scale (the last printed digit), 0.25 mV for the offsets (the search's interval), 1 µV for the trim step, 1e-6 for the reference fractions and 1 ps for settle_ns and tau_ns. No value moved at all. In these runs every trial of a search above 0.25 V was decided at a pause, and the bench's two searches at 0.17 V ran whole.

The stage still spends about 35 s a corner in the states, settling and decision runs, which were left as they were. Their operating points and time steps are what the table's conductances, settle_ns and tau_ns are made of, and a change to the start or the step moves them (see the trials above).
