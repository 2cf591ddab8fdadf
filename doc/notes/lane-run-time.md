# Lane run time

CI runs the lane bench four times (tt_25c, ss_100c, ff_0c, and ss_100c with the wire loads doubled), so one bench's transistor runs must stay near 1,000 CPU seconds, and its wall time under about 15 minutes on a loaded 8-core machine. The bench now checks the 127 symbols in three ngspice runs that start together from one shared operating point, on a netlist with the driver's parallel legs merged, at a 2.25 ps maximum step. At tt_25c that costs 880 to 930 CPU seconds and 6 minutes of wall time, against about 1,390 CPU seconds for the four runs of the previous bench.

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

The bench takes the CPU of each ngspice run from the shell's `times` and prints `op_cpu_s`, `cal_cpu_s`, `run0_cpu_s` to `run2_cpu_s`, the time points of each run, `codes_cpu_s` for the code chain, `lane_cpu_s` for all that follows the chain, and `lane_wall_s`. ngspice's own "Transient analysis time" is elapsed time and reads high on a loaded machine.

## Stored vectors

A lane run kept every node of the slice at every time point, about 190 MB of vectors a run, although the measurement reads only the far-pad pair and the supply current. With `.save` of those three the same run (run2 of the tt_25c lane in the CI run of commit ae9df77, repeated side by side with the unchanged deck on a loaded machine) took 372 against 382 CPU seconds, the same 9,571 iterations, and wrote the same far-pad and supply files, byte for byte. Its memory fell from 194 to 55 MB.
