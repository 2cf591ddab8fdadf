# Driver DC bench: cost of an operating point

The driver DC bench took about 4 s an operating point, and with 136 points about 9 CPU minutes a corner. The nodes behind disabled legs, where both FETs of a stack are off, were the suspect. They were not the cause.

## Cause

- A 1 Mohm hold from every unit's inner nodes to its rail changed nothing: three operating points of the first-cut driver took 18.7 s with the holds and 15.3 s without, and each still needed dynamic gmin stepping.
- A lone 3/2-fin inverter with its input at VDD needs about 130 Newton iterations from the zero start, against the default limit of 100, so ngspice gives up on the direct iteration and steps gmin. A single unit leg with floating inner nodes converges directly.
- In the driver every point therefore spent 100 failed direct iterations and about 480 more in gmin stepping. The pre-drivers, the tap selects and the code inverters are what the direct iteration trips on.

## Fix

- The bench skips the direct iteration and goes to source stepping (`.option noopiter gminsteps=0`), which converges in about 64 iterations. On the first-cut driver it gave pad voltages within 0.2 uV of the gmin-stepped points.
- KLU took a state of the present driver from about 167 to 70 iterations, with impedances equal to 1e-6 ohm.
- Each state is one two-point DC sweep of the far-end source, so the second point starts from the first and costs about 6 iterations. Against two separate operating points it gave 50.3515 ohm where they gave 50.3570 ohm (tt_25c, level 0).
- A reltol tighter than the default never converges, because the inner nodes of disabled legs do float on leakage alone. The default is kept.

A driver side now has 979 transistors against about 690 in the first lane (tap legs and fine legs in both sets). The driver bench took 105 to 113 CPU seconds a corner in all, of which 73 to 76 s went to the 68 DC states (four levels and 64 trim codes), 10 to 17 s to the five states of the set deck (fine ranges and coarse reach) and 17 s to the 310 ps edge transient (tt_25c, schematic, with five or six other ngspice runs on the 8-core machine, which spreads these figures). The edge transient had run 450 ps with 0.5 ps steps; with 1 ps steps and 50 ps less warm-up the edges moved by less than 0.05 ps.

A DC state still costs about 1 s, so the bench is near two CPU minutes a corner and not one. Eight mismatch seeds at three corners would fit if the seed runs kept to the four level states and the set deck, which we estimate at about 15 s a seed.

## Level table

The model's level table needs 94 levels. Simulated one by one they took 83 CPU seconds at tt_25c. Since a trim leg only moves between pull-up and pull-down, the level is linear in the trim code's bits. The table command therefore simulates codes 0, 16, 17, 18, 20, 24 and 31 of each trim code and sums the bit steps for the others, and fails if the sum misses the simulated level at code 31 by more than 0.5 mV. At tt_25c the summed levels were within 8 uV of the full simulation of all 94. The table command then took 39 CPU seconds at tt_25c (30 s for its 32 operating points, 9 s for the 300 ps step) and 40 s at ss_100c.

## Trim states from the level state (tried, not kept)

Each trim deck was once given the seed's own solution at its level as `.nodeset`, with Newton's direct iteration ahead of source stepping. On the c01 deck (seed 5, tt_25c, from the CI run of commit 7784b64) the iterations fell from 3,353 to 341 and the CPU from 40 to 13 s. The c10 deck hit a singular matrix at an inner node of a disabled leg in every state, fell back to source stepping, and gained nothing. The whole bench then gave impedances up to 6 milliohm away from the figures of the unchanged bench (50.8365 against 50.8308 ohm at the top), for about a minute of CPU over CI. It was not kept.

## Run time of the seed and trim decks

In a driver bench run at tt_25c (schematic) the seed levels took 55 CPU seconds and the trim states of the worst seed 89 s. Almost all of it is the first point of each state's two-point sweep. Source stepping takes about 70 Newton iterations on a flattened seed deck (1,043 transistor instances), at about 20 ms an iteration, and the second point about 6. Writing each state's raw file (3,109 vectors, 264 kB) costs next to nothing.

The solver's start cannot change without moving the impedance figures. The impedance is a 5 mV pad step over a 0.1 mA current step, so 1 µV at the pad (ngspice's vntol) is 0.01 ohm. A start other than source stepping leaves the floating nodes of disabled legs elsewhere within the tolerance, and the nodeset trial above moved impedances by up to 6 milliohm. We tried one more start:

- **One sweep over the trim codes.** The 32 upper trim states of seed 5 (tt_25c) ran as one two-dimensional DC sweep, the far end inside and a trim index outside, with each trim bit a B source of the index behind the usual 1 kohm. Newton from the first state did not converge on the second, source stepping inside the sweep failed twice, and the sweep aborted after 384 CPU seconds. The raw file it left held two states, the second 1.4 ohm away from its own run.

The decks therefore keep their start. The measurement's reading of the raw files was made cheaper instead. read_raw parses the values with numpy, and fet_drops groups the leg nodes of a raw table once for all its points, where fet_drop matched all 3,109 names at every point. On the tt_25c run's files measure_seeds took 2.3 s in place of 3.6 s and printed the same figures, byte for byte.

The table gives the driver bench's own parts, as it prints them (`cpu_*_s`), for a run of the unchanged code and a run with the changes in this note and in the replica tables. The decks are the same, so the DC parts move only with the load of the shared machine (load average 4 to 8). Every run is on the schematic, and every one of the 468 printed figures, the replica table and the nine code files were the same in both runs of a corner.

| part | tt_25c before | tt_25c after | ss_100c before | ss_100c after | largest change |
|---|---|---|---|---|---|
| nominal levels | 7.0 s | 7.7 s | 4.5 s | 3.6 s | none |
| seed levels | 55.3 s | 56.2 s | 49.6 s | 41.6 s | none |
| trim states of the worst seed | 89.1 s | 92.9 s | 83.3 s | 69.9 s | none |
| set deck | 15.0 s | 16.4 s | 13.6 s | 13.3 s | none |
| edge deck | 14.0 s | 11.6 s | 15.9 s | 10.8 s | none |
