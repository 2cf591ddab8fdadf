# Driver bench: mismatch seeds

The driver bench runs the nominal case and eight mismatch seeds. Each seed has its own codes and its own threshold draws, and the seed that lies furthest from 50 ohm also runs the trim sweep.

## Method

- **Codes.** The chain's `calseeds` stage adds the replica's seed lines to replica.tab and calibrates the logic on the model once for each seed, so each seed's codes follow its own replica and comparator error. The bench prints the codes and flags of the nominal run and of every seed (`cal_*`, `cal_seedN_*`), and cal_fine_end_codes and cal_search_flags_set count over all nine runs.
- **Draws.** Each seed's deck is flattened and every transistor instance gets a delvtrand from a 15 mV normal. The driver draws from its own stream of the seed, the child that numpy's `SeedSequence(seed).spawn` would give second (`spawn_key=(1,)`). The replica keeps `default_rng(seed)`, so its tables do not move.
- **Levels.** The nominal case and each seed run the four levels at c10 = c01 = 16, a two-point far-end sweep each for the impedance.
- **Trim sweep.** The seed whose largest distance from 50 ohm over its four levels is the greatest (the lower seed number on a tie) then runs every upper and every lower trim code with the same draws. The two trim states at code 16 are the level states 2 and 1, so they are read from the level run and not simulated again. trim_up_pct, trim_down_pct, trim_step_pct, rlm_linear_pct and the linear codes come from this seed, and trim_seed names it.
- **Impedance rows.** impedance_min_ohm and impedance_max_ohm take the nominal levels, every seed's levels and every trim code of the trim seed.

The set deck and the edge deck stay on the nominal codes without draws. The measurement fails when a seed's raw files, codes or deck are missing, when a seed deck does not carry the note of its own seed, the driver stream and a nonzero instance count, when the trim deck is not the same circuit as that seed's level deck, or when the seed given as the trim seed is not the worst one.

## Shared draws between benches

The flattener drew from `default_rng(seed)` alone, as the replica tables use it for seeds 1 to 8. Driver decks flattened the same way would take the same sequence of numbers for the same seed number, so the first transistor instances of both decks would draw alike, which ties the driver's error to the replica's error in a way that the netlist order decides. We added a stream to the flattener (`--stream driver`, `flatten(..., stream=1)`), which seeds a child SeedSequence of the seed. The replica's draws are unchanged, and a test holds them to their values. Another test checks that over 4000 instances the driver stream of every seed has a 15 mV sample sigma, shares no value with any replica seed and has a correlation with the replica's draws of the same seed within 4/sqrt(N).

## Results

Driver bench, schematic, one run at each corner (a second run at ff_0c gave the same figures). Impedance in ohm.

| figure | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| impedance_min_ohm | 50.33 | 50.61 | 50.09 |
| impedance_max_ohm | 50.83 | 51.39 | 50.66 |
| nominal, four levels | 50.44 to 50.78 | 50.67 to 51.31 | 50.29 to 50.58 |
| seeds, four levels | 50.33 to 50.80 | 50.61 to 51.32 | 50.09 to 50.60 |
| trim seed | 5 | 5 | 8 |
| trim seed, every trim code | 50.72 to 50.83 | 51.23 to 51.39 | 50.47 to 50.66 |
| trim_up_pct | 46.9 | 38.5 | 56.8 |
| trim_down_pct | 50.1 | 41.1 | 60.7 |
| trim_step_pct | 1.56 | 1.28 | 1.89 |
| rlm_linear_pct (codes 16, 16) | 99.53 | 99.80 | 99.45 |
| cal_fine_end_codes | 0 | 0 | 0 |
| cal_search_flags_set | 0 | 0 | 0 |
| fet_drop_max_v | 0.102 | 0.114 | 0.098 |

Calibrated codes (zc_o zc_m bp_o bn_o bp_m bn_m, with c10 = c01 = 16 and ffe = 6 in every run):

| run | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| nominal | 16 15 28 33 38 24 | 23 23 39 32 31 43 | 10 9 30 27 40 17 |
| seed 1 | 16 15 29 32 38 23 | 23 23 40 31 31 42 | 10 9 31 26 41 16 |
| seed 2 | 16 15 29 32 38 23 | 23 23 40 32 32 41 | 10 9 31 26 41 16 |
| seed 3 | 15 15 45 16 38 23 | 23 22 38 33 48 25 | 9 9 47 9 40 17 |
| seed 4 | 16 15 29 33 38 23 | 23 23 40 32 32 42 | 9 9 48 9 40 16 |
| seed 5 | 16 15 29 32 38 24 | 23 23 39 33 31 43 | 10 9 31 25 40 17 |
| seed 6 | 16 15 29 32 39 23 | 23 23 39 32 32 41 | 9 9 48 9 41 16 |
| seed 7 | 15 15 46 16 38 23 | 23 23 39 33 32 42 | 10 9 31 26 40 17 |
| seed 8 | 15 15 45 16 38 23 | 23 23 39 32 32 41 | 10 9 30 26 40 17 |

No search flag is set in any of the 27 calibration runs. With its own codes and draws a seed's level impedance lies at most 0.13 ohm (tt and ss) or 0.21 ohm (ff) from the same level of the nominal case, so the worst distance from 50 ohm is mostly the nominal offset of the middle levels (0.78 ohm at tt, 1.31 ohm at ss). Seeds 1 and 2 have the same codes at tt and still differ (50.333 and 50.346 ohm at level 0), which shows that the draws reach the devices.

Some seeds calibrate one coarse step lower with a pull-up fine code of 45 to 48 (tt seeds 3, 7 and 8, ff seeds 3, 4 and 6). The coarse search runs with the fine code at its middle, and about 17 fine codes make one coarse step here, so a small replica error can move the coarse code by one. Their impedance is as good as the others', but a driver FET then drops up to 0.101 V at level 3 (tt), against 0.066 V at the nominal codes. At ss the nominal case itself drops 0.110 V there. fet_drop_max_v has no row.

## Cost

CPU seconds of each part, as the bench prints them (`cpu_*_s`), with the chain computing everything itself:

| part | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| chain: replica, nominal | 48.4 | 43.3 | 47.9 |
| chain: replica, seeds | 53.1 | 47.8 | 53.1 |
| chain: nine calibration runs | 5.1 | 4.9 | 4.9 |
| nominal levels (4 states) | 6.9 | 5.2 | 7.8 |
| seed levels (32 states) | 48.4 | 51.5 | 52.2 |
| trim seed (62 states) | 82.0 | 81.3 | 112.2 |
| set deck | 15.9 | 12.4 | 13.7 |
| edge deck | 12.8 | 11.6 | 15.2 |
| total | 274 | 259 | 308 |

The second ff run took 305 s, with 109.8 s in the trim states. A trim state costs about 1.3 s at tt and ss and 1.8 s at ff, where the seed levels cost about 1.5 s a state at every corner. The seed decks are written and flattened in one Python process. With one deck script and one flattener process per seed, each of which spent about 0.5 s importing numpy, the seed levels had taken 65.5 s in an earlier run at tt_25c against 48.4 s.

A nodeset from the trim seed's level 2 operating point did not make the trim states cheaper. On three trim codes at tt (codes 0 to 2) with the direct iteration enabled, two of the three still fell back to source stepping, and the deck took 4.3 s against 3.7 s without the nodeset.
