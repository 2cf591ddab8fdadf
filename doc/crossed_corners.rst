Crossed corners
===============

The three locked corners pair the slow process with the low supply, high temperature
and high passives, and the fast process with the opposite. The specification allows
0.7 V ±5 %, 0 to 100 °C and ±15 % on resistors and capacitors independently of the
process, so we ran each block's shortest bench once at the crossings below. The
locked corners and their rows are unchanged. Every figure here is from a transistor
bench on the schematic, except calibration_end_codes and the model bench's rows, which
come from the model on block tables made at the same crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - corner
     - changed
     - benches
   * - slow and cold
     - ss_100c
     - 0 °C
     - serializer, driver, calibration, model
   * - fast and hot at low supply
     - ff_0c
     - 100 °C, 0.665 V
     - serializer, driver, calibration, model
   * - passives against slow transistors
     - ss_100c
     - rscale = cscale = 0.85
     - serializer, driver, calibration
   * - passives against fast transistors
     - ff_0c
     - rscale = cscale = 1.15
     - serializer, driver, calibration
   * - clocks skewed at slow
     - ss_100c
     - c90 and c270 3 ps late, 48 % duty on all four phases
     - serializer

wirescale stays at 1 in every crossing.

Running
-------

``make -j2 crossed`` runs ``benches/crossed.sh``, which calls
``signoff sim signoff/kahlevel.toml BENCH --corner CORNER --at NAME=VALUE ...`` once for
each crossing and bench, each into its own folder ``build/crossed/CROSSING/BENCH``.
It keeps the printout beside that folder and then writes ``build/crossed/table.txt``
with every row of the bench (met, missed or not measured), all figures that the bench
printed, and the CPU seconds of the run. ``make crossed-model`` adds the model bench at
the two temperature and supply crossings, and ``make crossed-lane`` the lane bench
(wirescale 1 only). The target is not part of ``make all`` or
``make test``.

A run counts as failed when signoff printed no figures for it, or when the
``header.spice`` of the run does not set every override (``.temp`` for the temperature,
``.param`` for vdd, rscale, cscale, qskew and duty). A row that the run left
unmeasured counts as a failure too. Pending rows and stretch rows are listed and do
not count. The target exits non-zero when anything failed, after the table is written.

The serializer bench takes the clock distortion from two corner parameters, which
signoff passes as ``SIGNOFF_QSKEW`` (seconds, c90 and c270 late against c0 and c180)
and ``SIGNOFF_DUTY`` (the high fraction of every phase at its source). Without them
the bench writes the same deck as before. The duty cycle moves the falling edges and
keeps the rising edges on their quarter-rate grid.

The runs below were made with ``make -j2 crossed`` on the tree of the commit that
added this page, after ck2g was divided from c270 and the first inverter of clkbuf
was rebalanced (notes ``serializer-wire-retiming`` and ``serializer-decode-skew``),
and with the driver bench's eight mismatch seeds. Two runs were repeated with
``benches/crossed.sh run`` after the mends described under Findings. The model bench
runs (``make crossed-model``) were made before those changes, on the previous
clocking. Every run's header carried its overrides.

Results
-------

Schematic benches, one run each. Figures are the worst that the bench printed; the
driver's rows take the nominal case and the eight seeds.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - slow and cold
     - fast, hot, low supply
     - passives vs slow
     - passives vs fast
     - clocks skewed
   * - serializer_main_order, post_order (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - serializer_setup (at least 15 ps)
     - 64.3 ps
     - 64.5 ps
     - 66.1 ps
     - 62.7 ps
     - 70.6 ps
   * - serializer_hold (at least 15 ps)
     - 56.5 ps
     - 50.0 ps
     - 55.8 ps
     - 47.1 ps
     - 49.9 ps
   * - impedance_low (at least 45 ohm)
     - 50.54 ohm
     - 50.20 ohm
     - 51.35 ohm
     - 49.97 ohm
     - 
   * - impedance_high (at most 55 ohm)
     - 51.09 ohm
     - 51.07 ohm
     - 52.47 ohm
     - 50.38 ohm
     - 
   * - trim_range_up, down (at least 25 %)
     - 39.6, 42.3 %
     - 54.5, 58.3 %
     - 49.7, 53.2 %
     - 43.0, 45.8 %
     - 
   * - calibration_end_codes (0)
     - 0
     - 0
     - 0
     - 0
     - 
   * - driver_seeds, driver_sigma (8, 15 mV)
     - 8, 15 mV
     - 8, 15 mV
     - 8, 15 mV
     - 8, 15 mV
     - 
   * - rlm_linear, stretch (at least 95 %)
     - 99.61 %
     - 99.49 %
     - 99.66 %
     - 99.38 %
     - 
   * - calibration_settle (at most 16 ns)
     - not measured
     - 3.45 ns
     - 3.85 ns
     - 4.91 ns
     - 
   * - calibration_window, reach (0)
     - not measured
     - 0, 0
     - 0, 0
     - 0, 0
     - 
   * - calibration_idle (at most 100 uA)
     - not measured
     - 54.5 uA
     - 31.4 uA
     - 0.75 uA
     - 
   * - rlm_trained, model (at least 95 %)
     - 99.43 %
     - 98.83 %
     - 
     - 
     - 

Every row was met where it was measured. At slow and cold the calibration bench
stopped before its end, so signoff judged none of its rows there; the figures it had
printed before the stop were inside their limits (settling 6.71 ns, no wrong window
decision, every path crossing, 0.37 uA idle).

These figures are held to no row, but each has a budget or a design target.

.. list-table::
   :header-rows: 1

   * - figure
     - slow and cold
     - fast, hot, low supply
     - passives vs slow
     - passives vs fast
     - clocks skewed
   * - decode MSB to LSB skew (2 ps budget)
     - 1.78 ps
     - 0.47 ps
     - 0.31 ps
     - 1.54 ps
     - 5.12 ps
   * - main output crossings, peak to peak
     - 2.18 ps
     - 0.78 ps
     - 0.67 ps
     - 1.79 ps
     - 8.14 ps
   * - phase duty cycle at the mux4s
     - 50.5 to 50.7 %
     - 50.4 to 50.6 %
     - 50.3 to 50.5 %
     - 50.5 to 50.7 %
     - 48.3 to 48.5 %
   * - pre-driver edge, 20-80 % (10 ps budget)
     - 7.32 ps
     - 6.38 ps
     - 8.30 ps
     - 5.62 ps
     - 
   * - largest driver FET drop, nominal and seeds (0.1 V target)
     - 103 mV
     - 105 mV
     - 144 mV
     - 77 mV
     - 
   * - coarse codes zc_o, zc_m, nominal
     - 22, 21
     - 11, 10
     - 14, 14
     - 19, 18
     - 

Runs
----

CPU seconds of the whole ``signoff sim`` run, simulators and the logic's calibration
included, on a machine shared with other runs.

==========================  ===========  ======  =======================================
crossing                    bench        CPU s   outcome
==========================  ===========  ======  =======================================
slow and cold               serializer   83      ran
slow and cold               driver       632     ran, seed 4 again without KLU (rerun)
slow and cold               calibration  165     stopped, no comparator decision
fast and hot at low supply  serializer   100     ran
fast and hot at low supply  driver       311     ran
fast and hot at low supply  calibration  152     ran
passives vs slow            serializer   78      ran
passives vs slow            driver       308     ran
passives vs slow            calibration  155     ran
passives vs fast            serializer   158     ran at a 1 ps step (rerun)
passives vs fast            driver       310     ran
passives vs fast            calibration  146     ran
clocks skewed               serializer   109     ran
slow and cold               model        193     ran, previous clocking
fast and hot at low supply  model        185     ran, previous clocking
==========================  ===========  ======  =======================================

``make crossed`` exits non-zero because of the calibration run at slow and cold.

Findings
--------

Calibration at slow and cold. The calibration bench stopped at its decision deck at
0.17 V of common mode, where q never rose within the 0.8 ns that its clock is high.
The comparator's NMOS pair has 0.17 V of gate drive there, which is below threshold at
ss, and at 0 °C its current is too small for the latch to regenerate in time. By hand
the same decision took 1.61 ns at 0 °C against 0.29 ns at 100 °C, and 0.57 ns at
0.20 V of common mode. Every comparison that calibration makes sits at 0.3 V of
common mode or more, or has a large input, and each of those decided in under
0.2 ns at this crossing. The circuit was not changed: a PMOS or complementary input
pair would serve 0.17 V cold. The case is one of the datasheet's limitations, and
the note ``crossed-comparator-cold`` has the figures.

Driver at slow and cold. The first run stopped on seed 4, whose operating point at
the fourth level was lost by source stepping under KLU (a singular matrix at a node
behind a disabled leg), and then by the transient start. The same deck ran through
with ngspice's default sparse solver in 9 CPU seconds. The driver bench now runs a
deck that fails under KLU once more without it, names the failed log, and fails if
the second run fails too. The rerun took seed 4 through that way.

Serializer at passives against fast transistors. With the new clocking the bench
stopped at 380 ps with "timestep too small" on ck0 at its 2 ps maximum step, while
a 1 ps step ran through (note ``crossed-serializer-timestep``). The bench now runs
a deck that loses its step once more at 1 ps and prints ``max_step_ps``. The rerun
gave every row met at 1 ps; the locked corners still run at 2 ps.

Clocks skewed at slow. The serializer met its rows, but the MSB to LSB skew at the
decode grew to 5.12 ps and the spread of the output crossings to 8.14 ps, against the
3 ps for phase skew and duty cycle and 2 ps for the decode skew of the eye-width
budget. The duty cycle causes most of it. A mux4 window opens on the rising edge of
one phase and closes on the falling edge of the phase before, so a duty cycle away from
50 % opens a gap (or an overlap) between windows, and rising and falling outputs move
apart by 250 ps times the duty error. The 3 ps skew alone, on the previous clocking,
left the decode skew at 2.18 ps. The lane was not run with these clocks. Windows built
from rising edges alone, or a duty-cycle limit of about 48.8 to 51.2 % at c0..c270,
would close it. The datasheet states the duty cycle that the phases need among its
limitations, and the note ``crossed-clock-duty`` has the runs that separate skew
from duty.

The smaller margins elsewhere:

- The replica's idle current is 54.5 uA at fast and hot at low supply, the leakiest
  crossing, against 100 uA.
- With the passives at 0.85 against slow transistors a driver FET drops up to 144 mV
  over the nominal case and the seeds (the bench prints the worst only), above the
  0.1 V of the driver's design. The impedance there is 51.3 to 52.5 ohm,
  the highest of all crossings, against 55 ohm.
- The serializer's worst hold margin is 47.1 ps with the passives at 1.15 against
  fast transistors.

Lane at two crossings
---------------------

``make crossed-lane`` ran the lane bench (two runs, 127 PRBS7 symbols, schematic, the
codes that its own chain trained on the model at the crossing) at commit 10980a0.
Both crossings carried the pattern without error, and every row of the lane that
applies at every corner was met. The crossed table also lists modulator_vpi as
missed (2.11 and 2.09 against 1.94 to 2.06). That row sets the model's Vpi from the
outer swing at tt_25c alone and has no meaning at another corner.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 0 °C
     - ff, 100 °C, 0.665 V
   * - bit errors
     - 0 of 254
     - 0 of 254
   * - worst eye width
     - 0.602 UI
     - 0.630 UI
   * - eye widths, lower, middle, upper
     - 0.602, 0.697, 0.677 UI
     - 0.630, 0.687, 0.664 UI
   * - eye heights, lower, middle, upper
     - 130, 116, 133 mV
     - 133, 117, 135 mV
   * - outer swing at the far pad
     - 0.430 Vppd
     - 0.434 Vppd
   * - energy
     - 0.256 pJ/bit
     - 0.301 pJ/bit
   * - largest difference from the model
     - 7.7 %
     - 3.8 %
   * - CPU of the bench with its chain
     - 1,093 s
     - 1,087 s

Not run
-------

- The model bench at the two passive crossings and with the skewed clocks, and on the
  new clocking at all.
- Wire loads other than wirescale = 1 (the wire-load study covers them at the locked
  corners).
