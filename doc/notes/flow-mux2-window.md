# mux2 capture window: a deck that stopped on its operating point and lost its variables

The flow's output delays on msb and lsb needed the 2:1 mux's setup and hold against the falling edge of ck2g, so a deck (`benches/mux2_window.sp`) sweeps a word edge around that edge. Three versions failed before it gave a figure.

## Cause

- With eight mux2 instances the first version took 6 to 16 CPU seconds a run, about half of it in the operating point (about 2,800 Newton iterations under gmin stepping). With `.option rshunt=1e9`, as in the serializer bench, and a standalone `op` ahead of the runs, gmin and source stepping both failed and the deck stopped. The C2MOS storage nodes float in the operating point.
- Runs from zero (`uic`) with the supply ramped in 20 ps converged, but the latches came up holding 1 through the first ck2g cycle, so q never rose after the first fall and the reference clock-to-output could not be measured.
- ngspice makes each `tran` a new plot, and the vectors that the bisection carried between runs (the fall, the deadline, the bounds) were no longer found after the next run.
- `>` in a `let` expression is taken as an output redirection.

## Fix

The deck starts every run from zero with the supply ramp and judges the word edge at the second ck2g fall, after one whole cycle has set the latches. Values that carry over between runs are kept as variables (`set`), and comparisons use `gt`. A run costs about 9 CPU seconds, and the bench about 4.5 CPU minutes a corner by bisection (3 ps resolution). It gave 19.4 ps of setup and -13.1 ps of hold at ss_100c, and 13.1 ps and -10 ps at ff_0c (schematic), with a clock-to-output of 28 ps at ss. It runs by hand, since no row reads it.
