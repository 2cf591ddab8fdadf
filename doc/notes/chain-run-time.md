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

## Side by side within a bench

The planted faults run after the sign-off rows, each in its own copy with two of the eight cores, so a fault's three corners run as two rounds. In the CI run of commit d9c76c8 the replica fault's driver bench took 5 to 5.5 minutes a corner and the fault 10 minutes, while four to six cores stood idle. Within a bench the runs that do not depend on each other now run side by side:

- the serializer's DJ run takes no codes, so a chain with link tables starts it ahead of the replica tables and waits for it at the driver tables,
- the replica seed tables run two seed decks and two offset searches at a time,
- the driver bench runs its seed decks as two rows (odd and even seeds), and the worst seed's trim states as two decks (c10, then c01).

Every deck is the one that ran before, one ngspice thread each.

## Every bench runs its own chain

For a few CI runs the lane, model and driver benches of one sign-off run shared their chain stages through a cache in the run folder, and a planted fault took the stages of the cells it left alone from the main run's cache. The key held the corner's header, the cells that a stage reached, the logic bench and the scripts of three folders. It left out the kit's model files, the OSDI model, signoff's `.spiceinit` and every other file, so a fault in one of those would have reused the main run's results, and the benches did not stand on their own. The cache, its key and `CHAIN_TABLES` (finished tables from another folder) are removed.

Every bench and every planted fault now runs its whole chain in its own run folder, and the chain refuses a folder outside `$SIGNOFF_DIR`. The chain's log (`chain.log`, in the lane's `codes` folder) has one line a stage with the stage's name, the folder it ran in and its CPU seconds, and `cpu.txt` holds the same seconds. The DJ run counts its own CPU, because bash adds a background job to the children's time whenever it reaps it, and the stage that it ended in leaves that time out of its own line.

The logic bench is now a corner bench at tt_25c. It runs the nominal stages up to the params in its own folder and every case on them. The model bench runs the logic bench's corner cases on its own params at each corner. Its `seeds` stage calibrates each seed alone, takes that seed's driver levels at its codes (`benches/seed_levels.sh`), builds the params again with them and then runs the seeds.

## Cost of the chains

CPU seconds from `cpu.txt` at tt_25c, one bench at a time, while a whole sign-off run held the other cores (load average about 20 on 8 cores):

| stage | model | driver | logic |
|---|---|---|---|
| replica | 45.9 | 40.8 | 39.6 |
| calibrate | 1.2 | 0.7 | 0.7 |
| dj | 71.7 | | 57.3 |
| tables | 46.2 | | 34.0 |
| params | 0.4 | | 0.4 |
| run | 1.0 | | |
| replica_seeds | 48.6 | 38.5 | |
| calibration_seeds | 4.5 | 4.1 | |
| seed_levels | 58.2 | | |
| params_seeds | 0.7 | | |
| seed_runs | 8.4 | | |
| chain | 286.8 | 84.1 | 132.0 |

The chains of one CI run are the lane's at four corners, the model's and the driver's at three, the logic bench's once, and those of the faults: the replica fault's driver bench and the trim-order fault's model bench at three corners each, and the logic bench once for each of the two logic faults. With the nominal chain at 166 s, the seed stages at 120 s, the driver's chain at 84 s and the logic bench's at 132 s, they come to about 3,300 CPU seconds (55 minutes). About 950 s of it runs again where the cache had shared it (the lane's chain at three corners, the driver's replica stages, the trim-order fault's DJ run), and about 770 s is new (the logic bench's three chains, and the seed calibration and seed levels of each model run). These figures come from a loaded machine. On a quiet one the replica stage took 28 s (Results, above) against 40 to 46 s here, and a second model bench at a load average of about 8 gave 122.5 s for the nominal stages and 94.5 s for the seed stages.

## Driver tables, DJ run and transition run

In a model bench run at tt_25c before the changes below, these three stages took 84 s (transition run), 70 s (DJ run) and 44 s (the tables stage, which holds the driver tables and the channel step) of every nominal chain. CI runs that chain 13 times. We measured each deck alone on the corner headers and schematic netlist of the model bench's runs at tt_25c and ss_100c, with the codes of their calibrate stage (c10 = c01 = 16, which is what the tables are built at). The machine was loaded by other benches, so CPU times drift by 10 to 20 % from run to run, and the Newton iterations are the steadier measure.

### Where the time went

- The level deck solved 32 operating points from scratch, each in about 65 iterations of source stepping, on a driver side whose identical parallel legs were not merged (1,042 FinFETs against 782 merged). The step deck ran the same unmerged side over 300 ps (181 time points, 580 iterations).
- The DJ deck spent 771 of its 5,173 iterations on the operating point, in dynamic gmin stepping, and the rest on 1,168 time points, most of them set by the 2 ps largest step.
- The transition deck already merges its legs (1,662 FinFETs). Its operating point takes 94 iterations, and the 1,159 time points take 4,127, so nearly all of it is the transient at its 2 ps largest step.

### Changes

- **Merged legs.** The level and step decks run on the netlist with identical parallel legs merged, as the lane and transition decks do. The 32 levels stayed within 1 µV and the step's time points and iterations did not change.
- **DJ operating point.** The DJ deck goes straight to source stepping (`noopiter gminsteps=0`), which converged in 76 iterations in place of 771 and gave the same waves (dj_pp_ps and level_delay_ps equal to 0.1 fs at tt_25c). A DJ deck whose source stepping fails runs once more with gmin stepping. None of the DJ runs at tt_25c, ss_100c and ff_0c needed it.
- **DJ step and saved nets.** The DJ deck runs at the lane's 2.25 ps largest step and saves only the 67 vectors that its check writes. The serializer bench's own deck is unchanged.

Two more cuts of the level deck were tried and not kept. Solving codes 0 and 31 only and drawing straight lines through code 16 kept every level within 0.02 mV of the single-bit sums at tt_25c and ss_100c, and taking the ffe 0 levels from the ffe 6 states whose post symbol is the complement of the main one matched them to 1 µV. Both would give 20 operating points in place of 32. But a straight line hides the weight of each trim bit from the model, so a trim whose bits were out of order or off weight would stop the chain at its linearity check instead of showing in the trained eye, and the ffe 0 states would rest on the tap select working as drawn. The deck keeps its 32 measured states.

The transition deck is unchanged. At a 2.25 ps largest step it took 9 % fewer iterations, but one delay moved by 0.136 ps at ff_0c, over our limit of 0.1 ps.

### Trials

Each row is one deck against the same deck before the change, on the schematic. Limits of a change: 0.1 mV for a level, 0.2 mV for a step sample, 0.1 ps for dj_pp_ps, level_delay_ps and a transition delay.

| run | corner | CPU before and after | Newton iterations | largest change of the table |
|---|---|---|---|---|
| level deck, legs merged (32 points) | tt_25c | 28.3 s, 21.3 s | 2,082, 2,082 | 0.001 mV |
| level deck, each point from the previous solution (no `noopiter`) | tt_25c | 21.3 s, 38.9 s | 2,082, 5,023 | not kept |
| level deck, fixed source steps (`srcsteps` 4 or 10) | tt_25c | | | no operating point, not kept |
| driver tables (levels and step), legs merged, 20 states (not kept) | tt_25c | 36.7 s, 15.6 s | | level +0.011 mV (level 2 at c10 = 11), step 0.000 mV |
| driver tables (levels and step), legs merged, 20 states (not kept) | ss_100c | 15.3 s after | | level −0.020 mV (level 1 at c01 = 11), step 0.001 mV |
| DJ deck, source stepping | tt_25c | 68.5 s, 59.8 s | 5,173, 4,478 | none |
| DJ deck, 2.25 ps | tt_25c | 68.5 s, 64.2 s | 5,173, 4,930 | level_delay_ps −0.026 ps |
| DJ deck, all changes | tt_25c | 68.5 s, 59.1 s | 5,173, 4,235 | level_delay_ps −0.026 ps, dj_pp_ps −0.008 ps |
| DJ deck, all changes | ss_100c | 59.8 s after | 4,362 after | dj_pp_ps +0.033 ps (0.743 to 0.776 ps) |
| DJ deck, all changes | ff_0c | 49.7 s, 37.4 s | 5,277, 4,356 | dj_pp_ps +0.039 ps (1.099 to 1.138 ps) |
| transition deck, 2.25 ps | tt_25c | 88.2 s, 65.7 s | 4,127, 3,747 | −0.083 ps (1 to 2) |
| transition deck, 2.25 ps | ss_100c | 67.0 s after | 3,742 after | −0.038 ps (2 to 0) |
| transition deck, 2.25 ps, codes of tt_25c | ff_0c | 60.9 s, 58.4 s | 4,076, 3,707 | −0.136 ps (1 to 0), not kept |

CPU is user and system time of ngspice. The two runs of a row ran side by side only in the ff_0c rows; the others ran minutes apart. The ff_0c decks had the header of that corner, and the transition decks the tt_25c codes, since no ff_0c chain had run.

### Model bench

The model bench ran at tt_25c on the tree before the change and after it (schematic, one run each, a few minutes apart at a load average of 3 to 6), and at ss_100c after it, against a run before it at a higher load. CPU seconds of the three stages from `cpu.txt`:

| stage | tt_25c before | tt_25c after | ss_100c before | ss_100c after |
|---|---|---|---|---|
| transitions (unchanged) | 58.1 | 56.7 | 87.0 | 56.0 |
| dj | 46.2 | 38.3 | 75.2 | 39.1 |
| tables | 30.3 | 17.7 | 45.1 | 17.2 |
| replica (unchanged, for the load) | 32.1 | 31.4 | 42.1 | 30.7 |

At tt_25c the DJ run and the tables stage came down from 76.5 to 56.0 s. Every code of the nominal case and of the eight seeds was the same at both corners, and so were the flags, sigma_vth_mv and the logic bench's cases. At tt_25c every printed figure was the same except the AMI model's eye figures, which moved by 0.07 mV at most (ami_eye_upper_height_v, 145.86 to 145.94 mV), and rlm_trained_pct stayed at 99.21 %. At ss_100c the trained RLM figures moved by up to 0.05 points: rlm_nominal_pct went from 99.81 to 99.86 % and rlm_trained_pct from 99.71 to 99.69 % (seed 3). Building the params and running the nominal case again on the ss_100c tables with one table taken back from the earlier run gave 99.84 % with the earlier dj.tab and 99.83 % with the earlier levels.tab, so both tables share the move.

These model bench runs had the 20-state level deck that was not kept. With its 32 states on merged legs the level deck took 21.3 s against 28.3 s at tt_25c (first table of this section), with every level within 1 µV of the unmerged deck.
