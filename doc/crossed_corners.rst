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
the two temperature and supply crossings. The target is not part of ``make all`` or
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

The runs below were made on the tree of commit 9c3ff5b with the serializer bench's
clock parameters added. Every run's header carried its overrides.

Results
-------

Slow and cold (ss_100c, 0 °C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ======================  ============  ==========  ===============
bench          row                     result        figure      limit
=============  ======================  ============  ==========  ===============
serializer     serializer_main_order   met           0           at most 0
serializer     serializer_post_order   met           0           at most 0
serializer     serializer_setup        met           43.0 ps     at least 15 ps
serializer     serializer_hold         met           57.1 ps     at least 15 ps
driver         impedance_low           met           50.65 Ω     at least 45 Ω
driver         impedance_high          met           51.01 Ω     at most 55 Ω
driver         trim_range_up           met           39.7 %      at least 25 %
driver         trim_range_down         met           42.4 %      at least 25 %
driver         calibration_end_codes   met           0           at most 0
driver         rlm_linear (stretch)    met           99.56 %     at least 95 %
calibration    calibration_settle      not measured  (6.71 ns)   at most 16 ns
calibration    calibration_window      not measured  (0)         at most 0
calibration    calibration_reach       not measured  (0)         at most 0
calibration    calibration_idle        not measured  (0.37 uA)   at most 100 uA
=============  ======================  ============  ==========  ===============

The calibration bench stopped before its end, so signoff judged none of its rows. The
figures in parentheses are those it had printed before it stopped.

Fast and hot at low supply (ff_0c, 100 °C, 0.665 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ======================  ============  ==========  ===============
bench          row                     result        figure      limit
=============  ======================  ============  ==========  ===============
serializer     serializer_main_order   met           0           at most 0
serializer     serializer_post_order   met           0           at most 0
serializer     serializer_setup        met           66.4 ps     at least 15 ps
serializer     serializer_hold         met           57.7 ps     at least 15 ps
driver         impedance_low           met           50.27 Ω     at least 45 Ω
driver         impedance_high          met           50.90 Ω     at most 55 Ω
driver         trim_range_up           met           54.3 %      at least 25 %
driver         trim_range_down         met           58.0 %      at least 25 %
driver         calibration_end_codes   met           0           at most 0
driver         rlm_linear (stretch)    met           99.40 %     at least 95 %
calibration    calibration_settle      met           3.45 ns     at most 16 ns
calibration    calibration_window      met           0           at most 0
calibration    calibration_reach       met           0           at most 0
calibration    calibration_idle        met           54.5 uA     at most 100 uA
=============  ======================  ============  ==========  ===============

Passives against slow transistors (ss_100c, rscale = cscale = 0.85)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ======================  ============  ==========  ===============
bench          row                     result        figure      limit
=============  ======================  ============  ==========  ===============
serializer     serializer_main_order   met           0           at most 0
serializer     serializer_post_order   met           0           at most 0
serializer     serializer_setup        met           48.2 ps     at least 15 ps
serializer     serializer_hold         met           56.1 ps     at least 15 ps
driver         impedance_low           met           51.37 Ω     at least 45 Ω
driver         impedance_high          met           52.38 Ω     at most 55 Ω
driver         trim_range_up           met           49.6 %      at least 25 %
driver         trim_range_down         met           53.0 %      at least 25 %
driver         calibration_end_codes   met           0           at most 0
driver         rlm_linear (stretch)    met           99.79 %     at least 95 %
calibration    calibration_settle      met           3.85 ns     at most 16 ns
calibration    calibration_window      met           0           at most 0
calibration    calibration_reach       met           0           at most 0
calibration    calibration_idle        met           31.4 uA     at most 100 uA
=============  ======================  ============  ==========  ===============

Passives against fast transistors (ff_0c, rscale = cscale = 1.15)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ======================  ============  ==========  ===============
bench          row                     result        figure      limit
=============  ======================  ============  ==========  ===============
serializer     serializer_main_order   met           0           at most 0
serializer     serializer_post_order   met           0           at most 0
serializer     serializer_setup        met           64.6 ps     at least 15 ps
serializer     serializer_hold         met           58.6 ps     at least 15 ps
driver         impedance_low           met           50.10 Ω     at least 45 Ω
driver         impedance_high          met           50.31 Ω     at most 55 Ω
driver         trim_range_up           met           42.9 %      at least 25 %
driver         trim_range_down         met           45.7 %      at least 25 %
driver         calibration_end_codes   met           0           at most 0
driver         rlm_linear (stretch)    met           99.48 %     at least 95 %
calibration    calibration_settle      met           4.91 ns     at most 16 ns
calibration    calibration_window      met           0           at most 0
calibration    calibration_reach       met           0           at most 0
calibration    calibration_idle        met           0.75 uA     at most 100 uA
=============  ======================  ============  ==========  ===============

Clocks skewed at slow (ss_100c, 3 ps quadrature skew, 48 % duty)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============  ======================  ============  ==========  ===============
bench          row                     result        figure      limit
=============  ======================  ============  ==========  ===============
serializer     serializer_main_order   met           0           at most 0
serializer     serializer_post_order   met           0           at most 0
serializer     serializer_setup        met           42.7 ps     at least 15 ps
serializer     serializer_hold         met           48.5 ps     at least 15 ps
=============  ======================  ============  ==========  ===============

Model bench
~~~~~~~~~~~

The model bench calibrates and trains on tables that its own block runs make at the
crossing, so its figures are model figures on schematic tables.

==========================  ===========  ======  =======  ==============
crossing                    row          result  figure   limit
==========================  ===========  ======  =======  ==============
slow and cold               rlm_trained  met     99.43 %  at least 95 %
slow and cold               model_seeds  met     8        at least 8
slow and cold               model_sigma  met     15 mV    at least 15 mV
fast and hot at low supply  rlm_trained  met     98.83 %  at least 95 %
fast and hot at low supply  model_seeds  met     8        at least 8
fast and hot at low supply  model_sigma  met     15 mV    at least 15 mV
==========================  ===========  ======  =======  ==============

The worst seed was seed 2 at slow and cold and seed 4 at fast and hot. No search ended
at a range end in either run, and the IBIS-AMI model gave 99.61 % and 98.28 % optical
RLM at the nominal trained codes.

Pending rows
~~~~~~~~~~~~

The driver bench also holds driver_seeds and driver_sigma. It runs the nominal case
only at this commit, so both were not measured at any crossing, as at the locked
corners, where they stand in the pending list.

Figures beside the rows
~~~~~~~~~~~~~~~~~~~~~~~

These figures are held to no row, but each has a budget or a design target.

============================  ==============  =====================  ================  ================  ==============
figure                        slow and cold   fast, hot, low supply  passives vs slow  passives vs fast  clocks skewed
============================  ==============  =====================  ================  ================  ==============
decode MSB to LSB skew        0.61 ps         1.57 ps                2.44 ps           0.39 ps           7.31 ps
output crossing spread (p-p)  0.65 ps         1.62 ps                2.47 ps           0.48 ps           10.4 ps
duty cycle at c0..c270        49.7 to 49.9 %  49.7 to 49.8 %         49.5 to 49.7 %    49.9 to 50.0 %    47.4 to 47.7 %
pre-driver edge (20-80 %)     7.32 ps         6.38 ps                8.30 ps           5.62 ps
largest driver FET drop       77 mV           102 mV                 113 mV            76 mV
coarse codes zc_o, zc_m       22, 21          11, 10                 14, 14            19, 18
============================  ==============  =====================  ================  ================  ==============

Serializer with the centred clock buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the runs above, the first inverter of clkbuf got a 4-fin nmos and ck2g is now
divided from c270 (notes ``serializer-decode-skew`` and ``serializer-wire-retiming``).
We ran the serializer crossings again on that clocking with ``benches/crossed.sh run``
into a separate folder. The rows are the same four as above.

==========================  ============  ======  ======  ===========  ========  ======
crossing                    rows          setup   hold    decode skew  spread    CPU s
==========================  ============  ======  ======  ===========  ========  ======
slow and cold               all met       64.3    56.5    1.78         2.18      93
fast and hot at low supply  all met       64.5    50.0    0.47         0.78      92
passives vs slow            all met       66.1    55.8    0.31         0.67      85
passives vs fast            not measured                                         33
clocks skewed               all met       70.6    49.9    5.12         8.14      107
==========================  ============  ======  ======  ===========  ========  ======

Margins, skew and spread are in ps. At passives against fast transistors the bench
stopped at 380 ps with "timestep too small" on ck0. The same deck run by hand with a
1 ps maximum step gave 0 errors on both paths, 62.7 ps of setup and 47.1 ps of hold
(``doc/notes/crossed-serializer-timestep.md``).

Runs
----

Each run is one ``signoff sim`` of one bench. The CPU seconds are those of the whole
run, simulators and the logic's calibration included (``make -j2 crossed``, 18 minutes
of wall time and 33 CPU minutes for the thirteen runs, then ``make -j2 crossed-model``,
3 minutes of wall time).

==========================  ===========  ======  ===========================
crossing                    bench        CPU s   outcome
==========================  ===========  ======  ===========================
slow and cold               serializer   90      ran
slow and cold               driver       209     ran
slow and cold               calibration  172     stopped, no decision
fast and hot at low supply  serializer   113     ran
fast and hot at low supply  driver       200     ran
fast and hot at low supply  calibration  153     ran
passives vs slow            serializer   114     ran
passives vs slow            driver       211     ran
passives vs slow            calibration  150     ran
passives vs fast            serializer   98      ran
passives vs fast            driver       235     ran
passives vs fast            calibration  161     ran
clocks skewed               serializer   98      ran
slow and cold               model        193     ran
fast and hot at low supply  model        185     ran
==========================  ===========  ======  ===========================

The sweep exited non-zero because of the calibration run at slow and cold, and
nothing else counted as a failure. The runs that separate skew from duty cycle, and the comparator decisions at other
common modes, were made by hand and are not part of the target. The notes give them.

Findings
--------

Calibration at slow and cold. The calibration bench stopped at its decision deck at
0.17 V of common mode, where q never rose within the 0.8 ns that its clock is high.
The comparator's NMOS pair has 0.17 V of gate drive there, which is below threshold at
ss, and at 0 °C its current is too small for the latch to regenerate in time. By hand
the same decision took 1.61 ns at 0 °C against 0.29 ns at 100 °C, and 0.57 ns at
0.20 V of common mode. Every comparison that calibration makes sits at 0.3 V of
common mode or more, or has a large input, and each of those decided in under
0.2 ns at this crossing. The row figures that the bench printed before it stopped
were all inside their limits. The suggested mend is in the bench (decide at the
lowest common mode that the replica presents, or print the time as a figure rather
than stopping), or a PMOS or complementary input pair if 0.17 V must be served
cold. The circuits were not changed. The note ``doc/notes/crossed-comparator-cold.md``
has the figures.

Clocks skewed at slow. The serializer met its rows, but the MSB to LSB skew at the
decode grew to 7.31 ps and the spread of the output crossings to 10.4 ps, against the
3 ps for phase skew and duty cycle and 2 ps for the decode skew of the eye-width
budget. The duty cycle causes most of it. A mux4 window opens on the rising edge of
one phase and closes on the falling edge of the phase before, so a duty cycle away from
50 % opens a gap (or an overlap) between windows, and rising and falling outputs move
apart by 250 ps times the duty error. The 3 ps skew alone left the decode skew at
2.18 ps. The centred clock buffer moves the clean duty cycle to about 50.4 %, but
48 % and 52 % at the source still give 5.1 and 5.4 ps of decode skew. The lane was
not run with these clocks, and its worst eye at ss_100c has 10.4 ps of margin.
Windows built from rising edges alone, or a duty-cycle limit of about 48.8 to 51.2 %
at c0..c270, would close it. The note
``doc/notes/crossed-clock-duty.md`` has the runs that separate skew from duty.

Serializer step on the new clocking. With the centred clock buffer and ck2g from
c270, the serializer bench stops at ff_0c with the passives at 1.15. The default
solver and Gear's rule stop at the same instant, and a 1 ps maximum step runs through
with every row met, so the bench's 2 ps step is too coarse there. The suggested mend
is a 1 ps step in the bench, at about 60 % more CPU time.

The smaller margins elsewhere:

- The replica's idle current is 54.5 uA at fast and hot at low supply, the leakiest
  crossing, against 100 uA (31 uA at ss_100c).
- The largest driver FET drop is 113 mV with the passives at 0.85 against slow
  transistors, a little above the 0.1 V of the driver's design (111 mV at ss_100c).
  The impedance there is 51.4 to 52.4 Ω, the highest of all crossings, against 55 Ω.
- The serializer's worst hold margin is 48.5 ps with the skewed clocks, against
  55.4 ps at ss_100c. Every setup margin at the crossings is above the 37.5 ps of
  ss_100c.

Not run
-------

- The lane bench, at any crossing. No eye width, swing or bit error is shown here.
- The model bench at the two passive crossings and with the skewed clocks.
- Mismatch seeds. The driver bench runs the nominal case only at this commit.
- Wire loads other than wirescale = 1.
