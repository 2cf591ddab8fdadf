# Driver per-level trim

The codes c10 and c01 each move trim legs of the middle set between pull-up and pull-down at one middle level, at constant conductance. The rows trim_level_up and trim_level_down ask that one level alone, with its code at 0 or 31 and the other code at 16, moves the middle eye by at least 25 % of its height at 16/16, for the nominal calibration and every mismatch seed at every corner.

## Cause

The trim legs were sized for the trim range rows, which move both middle levels at once and so report the sum of the two levels' moves (design review, DR24). Each trim bit carried 2^i/7 of a unit, 31/7 units a level. One level alone then moved the middle eye by +19.2/-20.6 % at ss_100c, +23.4/-25.0 % at tt_25c and +28.3/-30.3 % at ff_0c (driver bench before the change, worst-impedance seed, schematic). A trim leg is a fixed number of units, so its share of the set is smallest at ss, where calibration enables the most units. The bench also ran the trim states only on the worst-impedance seed, never on the nominal calibration or the other seeds.

## Fix in the middle set

- Every trim bit now carries 3 × 2^i/14 of a unit, 1.5 times as much, and 93/14 units a level. Each leg is the unit scaled by its weight (enable 56 fins, switch 36 fins, 1420 ohm up, 1400 ohm, 24 and 40 fins down). The fin counts are rounded and each ballast is trimmed so that the leg's on-resistance is the unit's divided by its weight, as for the other fractional legs. The bits stay binary, and the transistor count does not change.
- The fixed group's fractional legs were swapped to 2/3 of a unit F and 1/3 R. The fixed group must carry one unit more F than 2:1, where it carried 2/3, because at code 16 only 48 of the 93 fourteenths of the trim legs pull up. With it the linear codes stayed at 16/16 at every corner.
- The fixed group's tap legs were widened from 0.505, 1.01 and 2.02 to 0.573, 1.15 and 2.29 units. They stand for the fixed units, the middle fine code and the trim legs (18.9 units), so the tap share keeps its code's value.
- The replicas instantiate the middle set, so the middle replica follows without a change.

The set gains 2.2 units of conductance at each middle level, so calibration picks a middle coarse code about two steps lower (13 in place of 15 at tt_25c, 21 in place of 23 at ss_100c, 7 in place of 9 at ff_0c, against the nominal codes in the note on the driver's mismatch seeds). That still leaves 7 steps below the code at ff_0c and 10 above it at ss_100c. The fins of the set's own legs (units not counted) grew from 2,778 to 3,229 PMOS and from 1,934 to 2,250 NMOS.

## Bench

The nominal case runs its four levels, the four end trim states (c10 or c01 at 0 or 31, the other at 16) and then the other 58 trim states (the two at 16/16 are level states). Each seed runs its four levels and its four end states in one deck, and the worst-impedance seed then runs its other 58 trim states. trim_level_up_pct and trim_level_down_pct are the worst over the nominal case and the eight seeds, each against its own middle eye at 16/16, and the bench prints each case's figures (`nominal_trim_level_up_pct`, `seedN_trim_level_up_pct` and the same for down). The impedance rows and fet_drop_max_v take every state that was run. trim_up_pct, trim_down_pct, trim_step_pct and the linear RLM still come from the worst-impedance seed. The measurement fails when an end state's raw file is missing or when a case's codes are not c10 = c01 = 16.

## Results

Driver bench, schematic, runs trim_ss_b, trim_tt_b and trim_ff_b. Impedance in ohm.

| figure | tt_25c | ss_100c | ff_0c |
|---|---|---|---|
| trim_level_up_pct | 35.08 (seed 8) | 28.60 (seed 5) | 42.51 (seed 8) |
| trim_level_down_pct | 37.44 (seed 1) | 30.58 (seed 5) | 45.36 (seed 1) |
| nominal case, up / down | 35.32 / 37.71 | 28.95 / 30.96 | 42.77 / 45.69 |
| trim_up_pct, trim_down_pct | 70.57, 75.37 | 57.24, 61.16 | 85.71, 91.40 |
| trim_step_pct | 2.36 | 1.91 | 2.85 |
| rlm_linear_pct (codes 16, 16) | 99.66 | 99.35 | 98.95 |
| impedance_min_ohm | 50.33 | 50.61 | 50.09 |
| impedance_max_ohm | 50.87 | 51.46 | 50.71 |
| fet_drop_max_v | 0.102 | 0.114 | 0.098 |
| middle_eye_v | 0.0821 | 0.0775 | 0.0865 |
| cal_fine_end_codes | 0 | 0 | 0 |
| middle set, zc = 0 / zc = 31, up | 90.4 / 33.0 | 110.4 / 39.9 | 74.9 / 27.4 |
| middle fine range, up / down | 5.33 / 5.34 | 4.17 / 4.09 | 6.71 / 6.80 |

The worst case at each corner lies within 0.4 percentage points of the nominal case, so the mismatch seeds cost little of the margin. The largest FET drops are the same as before the change (102, 114 and 98 mV in the note on the driver's mismatch seeds), since every widened leg keeps the unit's split between FETs and ballast.

The calibration bench (runs trim_cal_ss and trim_cal_ff, schematic) met its rows at both corners with no path that fails to cross. The middle coarse crossing lies at 20.7 at ss_100c and 7.27 at ff_0c, and crossing_margin_codes is 7.62 at ss_100c (the outer coarse code) and 7.27 at ff_0c, where the middle coarse code now sets it.

The tap share at ffe = 6 was checked with a deck outside the benches, the middle set alone at ss_100c (schematic) with the main inputs at the upper middle level and the post-cursor inputs at either middle level, behind Rs, the pad and 50 ohm to VDD/2. From the pad voltages it was 15.14 % with the old set at its own codes (zc_m = 23, bp_m = 31, bn_m = 43) and 15.21 % with the new set at its codes (21, 28, 46).

The model bench at ss_100c (run trim_model_ss, schematic) trained c10/c01 to 11/13 on the nominal case and to 11 or 12 and 12 or 13 on the seeds, and rlm_trained_pct was 98.78 % (seed 3; nominal 99.43 %). The model bench run chain_after_ss, with the set before the change, had trained to 9/11 and 99.69 %. One trim code is now 1.5 times as large (trim_step_pct 1.91 % at ss_100c, against 1.28 % in the note on the driver's mismatch seeds), so training searches a coarser grid, which is the likely cause of the lower trained RLM. We did not check it with a finer scan.

## Cost

CPU seconds as the bench prints them. The runs share the 8-core machine with other jobs, which moves a figure by 10 % or more. Run trim_ss_a has the new middle set and the bench before this change.

| part | ss_100c, trim_ss_a | ss_100c, trim_ss_b | tt_25c, trim_tt_b | ff_0c, trim_ff_b |
|---|---|---|---|---|
| chain | 78.3 | 79.9 | 70.8 | 76.4 |
| nominal (4 states, now 66) | 5.3 | 93.4 | 115.9 | 110.4 |
| seeds (32 states, now 64) | 49.9 | 88.6 | 86.1 | 98.9 |
| trim seed (62 states, now 58) | 85.1 | 80.1 | 82.1 | 104.0 |
| set deck | 17.4 | 13.8 | 16.1 | 14.3 |
| edge deck | 12.1 | 11.0 | 14.2 | 14.9 |
| total | 248.1 | 366.8 | 385.2 | 418.9 |

A DC state costs 1.4 to 1.9 CPU seconds, almost all of it in the source stepping of its first point. The bench runs 90 states more than before, which cost 122 s at ss_100c. The end states of each seed ride in the seed's level deck, so they add no deck and no flattening.
