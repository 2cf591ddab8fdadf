# Chain run time on the block tables

The first model bench on the block tables (tt_25c, one run) spent 383 CPU seconds in its table stage before it failed: 251 s in the replica and comparator tables, 91 s in the serializer bench, 30 s in the driver tables at the start codes and 9 s in the channel step. The driver tables then ran a second time at the calibrated codes. The chain runs in every lane bench, in the model bench and now in the driver bench, so it had to come down to about 200 s for the lane's nominal chain and about 60 s for the codes that the driver bench needs.

## Where the time went

Almost all of it is device evaluation in ngspice. An operating point of a replica deck with two set copies took about 70 Newton iterations under source stepping, about 1 s, and the tables held 72 of them for the conductance grids and 36 more for the seeds. Every comparator offset search is eight short transients at a 2 ps step.

## Changes

- **Grids.** With the path node forced, every leg of a set sees the same voltages whatever the codes, so the set's conductance is linear in zc and in each fine code. The per-code steps of the bit-toggle grids agreed within 0.1 % over every bit at tt_25c. Each path now takes the start codes, zc moved to 0 and the fine code moved to 63, three or four operating points in place of 15 to 21. The idle copy on zq is left out of these decks, because the forced node takes its current. Against the bit-toggle grids of the calibration bench's own table runs, the linear grids differ by at most 0.027 % at tt_25c, 0.048 % at ss_100c and 0.018 % at ff_0c, which is 0.19, 0.28 and 0.13 of a fine code, largest at the ends of the code range.
- **Table size.** replica.tab holds every zc and every eighth fine code (0, 8 to 56, 63). The model's linear interpolation between them differs from the whole grid by at most 6e-5 of G at each corner, a twentieth of a fine code. The params files shrank from 573 kB to 217 kB.
- **Windows.** The sel 2 and sel 3 thresholds come from two more operating points of the sel 4 run. The bench still runs the three zq cases for its figures.
- **Settling.** The tables run the three steps that were the slowest at every corner (sel 0 to 4, sel 4 to 2, sel 0 to 5), each from an operating point at the codes before it, and leave out the idle middle copy, since zq starts every run at its operating point. At tt_25c this gave the same 4.01 ns as the whole sequence. The bench still runs every step. The comparator's recovery run stops at 8 ns in place of 11 ns, 2.9 ns after the last decision against a recovery of at most 1.3 ns.
- **Comparator.** q is read 0.25 ns after the clock edge in place of 0.4 ns at a common mode above 0.25 V. Reading at 0.15, 0.2, 0.25 and 0.4 ns gave the same search bounds at tt_25c. A search whose result can be foreseen spans 8 mV about it in six steps, which ends in the same 0.25 mV interval as the eight steps over 64 mV, and runs again over the whole span if it ends at a bound: code 8 from codes 16 and 24, the swapped case and the other common modes at code 16 from the offset at r50, code 24 at 0.17 V from the step at r50, and each seed over 16 mV about the nominal offset in seven steps. The figures moved by at most half that interval.
- **Calibration bench.** The comparator's decisions at 0.17 V run to 5.7 ns, since their recovery is not used, and the grid checks, the three zq cases and every settling step stay in the bench.
- **Seeds.** Each seed deck starts from the nominal deck's operating point as a nodeset, which converges in a few Newton iterations (0.23 s against 0.78 s for one seed deck of sel 5 at tt_25c). This also ended a 5 minute stall of source stepping seen at ss_100c on seed 4, sel 5. A seed that does not converge from the nodeset runs again with the nominal start.
- **Split.** `benches/replica_tables.sh OUTDIR nominal` writes the table without seeds, and `seeds` adds the seed lines to it. Only the model bench runs the seeds.
- **Serializer.** `SERIALIZER_DJ_ONLY=1` drives the words from sources in place of the 16 kit flip-flops, whose extracted parasitics were 6,300 of the deck's 7,500 nodes. dj_pp_ps and level_delay_ps were the same as the full bench's at tt_25c and ff_0c and 0.01 ps apart at ss_100c (2.45 against 2.44 ps).
- **Calibration first.** The logic calibrates on params that hold the replica alone, so the driver tables run once, at the calibrated codes.
- **Channel.** The channel step runs at a 0.5 ps largest step, 0.07 % of its final value off a 0.25 ps run.

## Results

CPU seconds from the stage times that the chain prints and from `time` around `signoff sim`, three benches of one kind at a time on a shared machine (schematic tables):

| stage or bench | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| replica and comparator, nominal | 28.1 | 28.9 | 29.3 |
| calibration run | 0.7 | 0.6 | 0.8 |
| serializer (DJ only), driver tables, channel | 72.4 | 78.4 | 92.3 |
| params and nominal run | 1.0 | 1.1 | 1.0 |
| replica seeds and params | 40.0 | 39.1 | 39.8 |
| eight seed runs | 5.4 | 5.8 | 5.5 |
| model bench | 145.8 | 152.0 | 166.9 |
| driver bench (its codes step) | 111.8 (38.1) | 110.2 (36.6) | 113.9 (39.3) |
| calibration bench | 115.6 | 114.7 | 116.8 |

The lane's nominal chain is the first four rows, 102 to 123 s. With more load on the machine (model benches run beside two other benches) the same stages took up to 46 s, 120 s and 55 s, and the model bench 226 s.

## Sharing between benches

In one sign-off run the lane, model and driver benches each ran the same replica tables and calibration at a corner, and the lane and model benches the same link tables as well. The last CI run spent about 170 CPU seconds a corner on the lane's chain and 50 s on the driver's, all of it a repeat of the model bench's stages. The chain now keeps each stage's products (the tables folder, the params, the codes and the logic runs) in the run's own `chain-cache` folder beside `spec`, keyed by the corner's header, the cells that the stage simulates, the logic bench, the bench scripts and the stages before it. Each bench's netlist names its bench and holds only its own cells, so a stage keys on the subcircuits that its decks reach (`benches/netlist_key.py`), without comments and repeated definitions: the replica, calibration and seed stages on the replica, the comparator and the pad, the link tables on every cell. The first CI run with the cache keyed the whole netlist file and shared nothing, 162 CPU minutes in all. A chain that finds its key takes a copy, and one that finds the key locked waits for the chain that is computing it. The seed tables are keyed by the nominal replica table alone, so the driver bench's seeds (after calibration) and the model bench's (after the link tables) are run once. The folder is emptied with the run, faults run in their own folders, and a chain given other tables or another logic bench takes no copy. `cpu.txt` shows a copied stage as 0.0 s, and the chain's log names the entry it copied.

## Side by side within a bench

The planted faults run after the sign-off rows, each in its own copy with two of the eight cores, so a fault's three corners run as two rounds. In the CI run of commit d9c76c8 the replica fault's driver bench took 5 to 5.5 minutes a corner and the fault 10 minutes, the trim-order fault's model bench about 4 minutes a corner and the fault 8 minutes, while four to six cores stood idle. Within a bench the runs that do not depend on each other now run side by side:

- the chain's link tables run the serializer's DJ deck beside the driver tables,
- the replica seed tables run two seed decks and two offset searches at a time,
- the driver bench runs its seed decks as two rows (odd and even seeds), and the worst seed's trim states as two decks (c10, then c01).

Every deck is the one that ran before, one ngspice thread each.

The CI run of commit ae9df77, the first with the flow, took 27 min 54 s of wall time but 162.8 CPU minutes, over the limit of 150. The four lane benches took 84 CPU minutes there, about a quarter more than the same decks on a quiet machine, and the driver benches 15.5 (13.6 in the run of commit e183885). Two further changes remove repeated work:

- The serializer's DJ run is a stage of its own, keyed by the serializer's cells alone. It takes no codes, so a nominal chain starts it ahead of the replica tables and waits for it at the link tables.
- A planted fault's run takes stages from the cache of the run that it belongs to, where the keys of the stages whose cells the fault leaves alone match. The trim-order fault then takes the DJ run of each corner instead of running it again. Every other stage of the replica and trim-order faults reaches a patched cell and runs again.

With these and the lane runs' stored vectors cut to the three that they read (note lane-run-time), the CI run of commit 7784b64 took 24 min 14 s and 151.1 CPU minutes, and that of commit 71e8267 (documents only changed) 23 min 12 s and 145.8 CPU minutes, the trim-order fault 7.9 CPU minutes against about 12.5. At tt_25c the driver bench gave every figure as before (figures compared line by line with the CI run) in 3 min 11 s of wall time for 4.6 CPU minutes, and the model bench every figure as before in 2 min 38 s for 3.6 CPU minutes, each with the other benches' stages not cached and one other job on the machine.
