Linear channel study
====================

This study repeats the linear eye-width study of the architecture (Driver) on the
project's own channel model. An ideal PAM4 source drives the near pad, the channel and the modulator end,
and we measure the three eyes at the far pad with and without the post-cursor tap.
It has no transistors. The lane bench measures the real driver.

Method
------

- Each side is a voltage source behind 50 Ω. The differential Thevenin swing is that
  of the ideal SST at 0.70 V (±0.70 V), with levels at 0, 1/3, 2/3 and 1 of the swing
  and the common mode held still.
- The near pad is 150 fF from each pin to ground, as an ideal capacitor. The channel
  and the far end are the ``channel`` and ``mzm_load`` subcircuits of
  ``channel/channel.sp``.
- ngspice gives the far-end response to one differential step for each edge. A run to
  3 ns with a 0.25 ps step is spliced at 2 ns onto a run to 40 ns with a 2 ps step,
  because the skin and dielectric terms leave about 1% of the step still to come at
  4 ns.
- The symbol pulse response is folded onto one PRBS7 period (127 symbols, all 16
  transitions), so the far-end waveform is the periodic steady state of the repeated
  pattern. The FFE is applied on the ±1 level scale as
  y[n] = (1 - a) x[n] - a x[n-1].
- The waveform goes through ``analyse`` of ``benches/lanemeasure.py`` over one period.
  An eye's width is the span of sampling instants at which every sample of the period
  is on the right side of its threshold, with thresholds midway between the level
  means at the chosen instant.
- The ideal edge is a 1 ps linear ramp. The 10 ps edge is a linear ramp of 10 ps from
  20% to 80% (16.7 ps from 0% to 100%).

As a check of the superposition we also simulated the ideal-edge case without the tap
and the 10 ps case with the 15% tap directly in ngspice, with PWL sources over three
pattern periods. Both gave the same widths as the table to the third decimal.

Results
-------

Eye widths at the far pad, in UI of 62.5 ps. The outer swing is the distance between
the means of levels 0 and 3 at the sampling instant.

============  ====  ==========  ===========  ==========  ==========  ==================
edge 20-80 %  tap   lower (UI)  middle (UI)  upper (UI)  worst (UI)  outer swing (Vppd)
============  ====  ==========  ===========  ==========  ==========  ==================
ideal         0 %   0.586       0.673        0.570       0.570       0.598
ideal         15 %  0.720       0.772        0.711       0.711       0.455
10 ps         0 %   0.558       0.641        0.540       0.540       0.590
10 ps         10 %  0.648       0.738        0.638       0.638       0.516
10 ps         15 %  0.682       0.737        0.670       0.670       0.457
============  ====  ==========  ===========  ==========  ==========  ==================

The study in the architecture, on a minimum-phase line of the same loss, found 0.41 UI (ideal edge,
no tap), 0.31 UI (10 ps edge, no tap), 0.56 UI (10% tap) and 0.61 UI (15% tap). Our
model is more open in every case, by 0.06 UI with the 15% tap and by 0.23 UI behind a
10 ps edge without it. We have not traced the difference to the line or to the eye
measurement of that study. The tap still adds 0.13 UI behind a 10 ps edge. Without it the worst eye is 0.54 UI,
which leaves 0.09 UI (5.6 ps) above the specification's 0.45 UI for the 7 ps of skew
and level-dependent delay in the eye-width budget of the architecture (Budgets).

Assumptions and limits
----------------------

- The source is linear, with a fixed 50 Ω and no level-dependent delay or skew.
- The far pad and the termination do not spread, and the near pad is at its nominal
  value (no corner).
- The channel is the project's model only, and no standard channel is claimed.
- No noise or jitter is added, so the widths are for the deterministic eye alone.

Run
---

The table was made with::

    python3 channel/linear_study.py

which takes about 20 s on one core.
