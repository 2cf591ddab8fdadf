Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases through
it and reported the faults they could show. A second reading of the plan added
DR7 to DR11, the review of the first lane and of the calibration plan added
DR12 to DR19, the review of the built specification added DR22 to DR40, and DR41
came after it. Each table keeps the failing case, how severe it is, what we
changed, and the test or run that covers it. Every part that DR1 to DR21 name is
built, and the last table says which of DR22 to DR41 are not mended yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The eye-width budget added edge times as for NRZ. PAM4 outer-eye
       crossings sit at 1/6 and 5/6 of a full-swing edge, so a single pole
       spreads them by about 1.6 time constants. A linear study of a 3 dB line
       with both pads left too little of the 0.45 UI limit.
     - blocks eye_width
     - Budget from the PAM4 pulse response. Driver edges of 10 ps or less at
       ss. A two-tap FFE with a 15% post-cursor by default.
     - Linear channel study (``make study``): on the project's channel the
       worst eye is 0.54 UI behind a 10 ps edge without the tap and 0.67 UI
       with 15%. Lane eye width at ss (row eye_width).
   * - DR2
     - A middle-set leg that is one FET drops up to 0.43 V, saturates, and the
       pad sees far more than 50 ohm at the middle levels. One bias pair
       serving legs at different drops makes V/I differ by level.
     - blocks impedance_high
     - Each leg is a switch FET plus its own ballast resistor holding at least
       three quarters of R_ON, so no FET drops more than about 0.1 V. Coarse
       unit counts absorb resistor spread and corner, the bias DAC only trims.
       Impedance is measured as dV/dI at the pad.
     - Driver bench (``driver``): dV/dI at all four levels and every trim code,
       and the largest FET drop. At tt with the searched codes, 49.9 to
       50.1 ohm and 74 mV at most.
   * - DR3
     - One 15 mV threshold draw per instance makes a single-instance replica
       and the comparator's input pair err by several percent of 50 ohm per
       sigma. A 2-sigma comparator offset drives a search past the DAC's end.
     - blocks impedance_low and impedance_high
     - Replica legs, their copies and the comparator pair are built from 16 or
       more unit instances. The comparator offset is trimmed out first. A
       search at the end of its range clamps and flags.
     - Model bench over eight mismatch seeds at every corner (row
       rlm_trained, and no fine search ending at a range end), and logic bench
       cases offset_positive, offset_negative and offset_beyond_trim. Driver
       bench over the nominal case and eight mismatch seeds at every corner
       (rows driver_seeds, driver_sigma and the impedance rows).
   * - DR4
     - A 6-bit DAC spanning 0 to VDD wastes its codes below threshold, and at
       ff half a step is about 2% of 50 ohm.
     - degrades impedance margin
     - The bias DAC spanned only the trim range around the coarse code. It
       later gave way to digital fine legs (DR15), whose step is under 0.2
       ohm at every corner.
     - Driver bench fine ranges, and the calibration bench's distance of
       every crossing from its range end (row calibration_reach).
   * - DR5
     - With symmetric levels the two outer optical eyes are equal, and a step
       of one code alone never raises the smallest eye, so training stops at
       16/16.
     - blocks rlm_trained
     - Training steps both codes together while the middle eye is the
       largest, then the code beside the smaller outer eye, accepting ties.
     - The logic bench's corner case symmetric, which starts from exactly
       mirrored levels, at tt_25c in the logic bench and at every corner in the
       model bench, and the training trace (``make training-trace``). The step
       rule has since given way to the neighbourhood search of DR30.
   * - DR6
     - Dividers reset by the logic can never be released, because the logic
       runs on the divided clocks.
     - blocks start-up
     - The dividers free-run with no reset. Their start state only shifts the
       latency, and the 16:8 stage works at either ck1g phase.
     - Lane run of 32 symbols from the other divider state, bits compared
       (``make lane-startup``, first lane, schematic): no error in 64 bits,
       and the same latency from the words' launch (838 ps against 840 ps in
       the other state). Not rerun since the retiming and pre-driver changes.
   * - DR7
     - The plan's modulator has a 1.2 V Vpi, but the outer swing delivered at
       the far pad with the default tap is less than half of that, so the
       modulator is swung to far less than +-pi/4. Untrained RLM is then
       already near 95%, and a training that stops after one step passes the
       row.
     - weakens rlm_trained
     - The model's modulator takes Vpi as twice the outer swing that the lane
       delivers at the far pad at tt with the default tap, so the outer levels
       reach +-pi/4 as the specification states.
     - Lane bench at tt, which prints the model's Vpi over its own outer
       swing (project row modulator_vpi, 1.94 to 2.06).
   * - DR8
     - The bit order on msb and lsb was not defined, and no run joined the
       logic to the slice, so each side could pass its own bench with a
       different order.
     - breaks the PRBS
     - Bit 0 of each word is sent first, and 2:1 mux k takes bits k and k+4.
       The lane bench feeds words in that order.
     - Lane and serializer benches. The lane bench feeds the PRBS7 words that
       the logic writes (``build/logic/words.txt``, Icarus), and no bit is
       wrong at any corner (row prbs_errors).
   * - DR9
     - A pull-down search that moves the shared coarse code also moves the
       calibrated pull-up and its copy, so it finds no crossing or spoils the
       pull-up.
     - blocks calibration
     - The coarse code is searched only in each set's pull-up step and then
       frozen. The pull-down search moves only its bias code, whose range
       covers the P/N spread.
     - The logic bench's corner cases normal and tight_range on the model of
       each corner (model bench), and the driver bench at the codes that the
       calibration found (rows impedance_low and impedance_high).
   * - DR10
     - No settling time is set between a code step and the comparison. An
       off-chip zq with its package capacitance settles in several ns, so an
       FSM that compares one cycle later stops codes late.
     - blocks calibration
     - A minimum wait from a code or cal_sel change to cmp_ck, taken from a
       slow-corner transient of DAC, replica and zq, and a model that returns
       unsettled values before it.
     - Calibration bench settling runs at every corner (row
       calibration_settle, 7.6 ns at ss in the CI run of commit 4080b41,
       against the 16-cycle reset wait), and
       the model, which returns the node's unsettled value before the wait.
   * - DR11
     - A post-cursor 4:1 mux that is only the main one with rotated inputs
       retimes its window-0 input after lane 3 has moved to the next group,
       so one symbol in four gets a tap from three symbols ahead.
     - corrupts one symbol in four
     - The post mux's window-0 input comes from a register that holds lane 3
       of the previous group.
     - Serializer bench: post output against main output delayed by one UI
       across group boundaries (project row serializer_post_order): no error
       at tt, ss and ff (53 symbols in the first lane, 15 symbols over three
       group boundaries since DR12).
   * - DR12
     - The lanes change 44 ps (ff) to 88 ps (ss) after c0, and each 4:1 input
       was retimed once, so the lane transition had to fall in one 62.5 ps
       slot between quarter-rate edges. At ss lane 0 missed setup and the lane
       made 35 bit errors in 254.
     - blocks prbs_errors at ss
     - A first row of flops retimes lanes 0 and 1 on c180 and lanes 2 and 3
       on c270, then the 4:1 muxes retime each input on its own phase. Every
       flop-to-flop transfer spans 62.5, 125 or 187.5 ps between quarter-rate
       edges. The serializer bench carries the slice's clock-net loads.
     - Serializer bench, every stage's setup and hold at three corners
       (project rows serializer_setup and serializer_hold, at least 15 ps):
       worst 63.3 ps setup and 41.6 ps hold in the CI run of commit c491aed, with ck2g
       divided from c270 since the wire-load study, where the first stage
       kept 58.8 ps at ss with every wire load doubled. Lane bit errors at
       every corner (row prbs_errors). The retiming alone left 3 errors at
       ss, which came from the pre-driver and the decode (DR18).
   * - DR13
     - At ss the outer set needed about 52 units and had 47. With all of them
       on and the strongest fine codes it measured 52.1 to 53.9 ohm.
     - blocks impedance_high at ss
     - A 5-bit coarse code with groups of 1 to 16 units on a fixed group of
       14 (outer) or 10 (middle). Each group carries its own tap legs, so the
       tap share stays at its code's value at every coarse code.
     - Driver bench at both end codes: zc = 31 with the strongest fine codes
       reaches 40.8 ohm at ss, zc = 0 with the weakest 85.5 ohm at ff. The
       calibration bench prints the distance of every crossing from its range
       end (7.6 codes at ss) and the row calibration_reach.
   * - DR14
     - A shorted zq and an ss run whose range does not reach give the same
       run of decisions, so either the ss run times out or zq open and
       shorted never do.
     - blocks impedance_high or the logic bench
     - zq is compared at the reset codes against windows near the rails
       before any search. Outside the window calibration ends in the time-out
       flag with the reset codes, inside it every search clamps with its own
       flag.
     - Logic bench cases zq_open and zq_short, the corner case tight_range at
       every corner, and the
       calibration bench's window decisions with zq in place, open and
       shorted (row calibration_window). The planted fault
       calibration_timeout must fail logic_failures.
   * - DR15
     - The outer pull-down's fine range was 0.6 ohm over 64 codes, against
       two coarse steps plus the pull-up to pull-down spread, and a residual
       comparator offset would put the normal and swapped searches far apart.
     - pull-down left uncalibrated
     - The bias DACs could not give the range with 0.3 V of overdrive, so
       the fine codes now switch six binary-weighted legs per set and
       polarity (1/14 to 16/7 of a unit). Each fine result is the mean of the
       normal and the swapped search.
     - Driver bench fine ranges at three corners: 4.0 to 4.2 ohm at ss, 5.1
       to 5.2 ohm at tt, 6.3 to 6.6 ohm at ff. Model bench codes and flags of
       nine runs at three corners, and the row calibration_end_codes, which
       counts over the driver bench's nominal calibration and its eight
       mismatch seeds (no fine code at an end in the CI run of commit c491aed).
   * - DR16
     - The first lane's CI took 32.5 minutes on 8 cores and 213 CPU minutes,
       before any model, logic or fault bench, and a 2-core machine must
       finish within 120 minutes.
     - CI over its time limit
     - KLU in every lane run, three lane runs in parallel from one shared
       operating point, parallel units merged in the lane's netlist, a 2.25
       ps step, the kit's schematic flip-flop for the logic stand-in, and a
       short chain of block simulations (linear replica grids, a serializer
       run for jitter alone).
     - CI time and CPU time printed by ``.ci/run``: 27.8 minutes on 8 cores
       and 130 CPU minutes on a clean clone, with the lane at ss and doubled
       wire loads run through and the driver bench's eight seeds. Each lane
       takes 15 to 18 CPU minutes, the planted faults about 10 minutes of
       wall time. The benches of a run shared their chains' stages in that
       run, and since DR23 each bench runs its own chain.
   * - DR17
     - A replica path left on draws 2.5 to 3 mW, and all of them 8 mW.
     - blocks energy if replicas stay on
     - Only the path that cal_sel selects conducts, and with cal_sel = 0 the
       replica draws leakage only. The lane's energy adds the idle draw of a
       replica and the comparator from an operating point at the corner.
     - Calibration bench replica current with cal_sel = 0 (row
       calibration_idle) and the lane's energy row.
   * - DR18
     - The outer pull-up gate net has 15.5 ps edges at ss against the 10 ps
       budget, and the pre-driver tapers by fan-outs of 10 to 12.
     - erodes eye_width at ss
     - Five stages on both pre-driver paths, an always-on pass gate or an
       inverter to split the input and then four inverters tapered by about
       3.6, so the true and complement outputs have equal delay. Each decode
       output is buffered by three stages.
     - Driver bench predrv_edge_ps at three corners (8.8 ps at ss). The lane
       at ss, which closed its eye with the old pre-driver even with
       calibrated codes (row eye_width).
   * - DR19
     - The driver DC bench took about 4 s an operating point, 9 CPU minutes a
       corner.
     - blocks the mismatch seeds within CI
     - The cause was ngspice falling back to slow gmin stepping from its
       zero start, not the nodes behind disabled legs. The bench now uses
       source stepping with KLU and two points a state.
     - Driver bench CPU time. With eight seeds, each on its own codes, and
       the trim sweep on the worst seed it takes 260 to 310 CPU seconds a
       corner.

Review of the changed plan
--------------------------

The fine legs that replaced the bias DACs, the set cells with their own tap
legs, the replica of whole set copies, the double retiming of the lanes and
the split lane runs changed the architecture, so the changes were given, with
the requirements and the locked rows, to a reviewer who had no part in them
and worked cases by arithmetic. Two faults came out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR20
     - One trim step moves a fixed conductance while calibration holds the
       set's total, so in percent of the middle eye the step scales with the
       units that a corner needs. With the plan's 1% step at tt the top code
       would reach only about +24% at ss.
     - would block trim_range_up at ss
     - None needed. The trim step was sized larger than the plan's 1%, and
       the transistor range at ss is +38.6% and -41.2% with the calibrated
       codes.
     - Driver bench rows trim_range_up and trim_range_down at three corners.
   * - DR21
     - The CPU table planned 5 CPU minutes a lane corner, where the bits
       alone take about 7.6 with KLU, and four split runs add their own
       start-up and warm-up.
     - CI over its CPU limit
     - The table was recomputed from measured runs. The shared operating
       point and fewer runs (three in place of four, later two) cut the
       overhead (DR16).
     - CPU time printed by ``.ci/run``.

The reviewer also named, as not checked, the capacitance of the driver's
off-state legs at the pad, the tap share with fine legs that carry no tap, the
switch resistance of the reference ladder and the kT/C noise of the
comparator's hold capacitors.

Rows closed over mismatch, the crossings, the wire loads and the flow
---------------------------------------------------------------------

Each row below was met in the CI run of commit c491aed (``.ci/run`` on a clean
clone, schematic benches and the model on their block tables), at tt_25c, ss_100c
and ff_0c unless the row names fewer corners.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - row
     - run that covers it
   * - driver_seeds, driver_sigma
     - Driver bench: eight seeds beside the nominal case, 15 mV sigma on every
       transistor instance, each seed on the codes that the logic found on
       the model for it.
   * - impedance_low, impedance_high
     - Driver bench: the four levels of the nominal case and of every seed,
       and every trim code of the seed furthest from 50 ohm (50.1 to 51.4 ohm
       over the three corners).
   * - calibration_end_codes
     - Driver bench: nominal and eight seed calibrations on the model.
   * - prbs_errors, prbs_bits
     - Lane bench at each corner, 254 bits, no error.
   * - outer_swing, eye_width
     - Lane bench at ss_100c (0.430 Vppd, 0.614 UI), and at every corner.
   * - energy
     - Lane bench at tt_25c (0.305 pJ/bit).
   * - eye_width_wires_doubled (stretch)
     - Lane bench at ss_100c with wirescale = 2 (0.582 UI). The wire-load
       study (``doc/wire_study.rst``) has the other corners and the scan.
   * - rlm_linear (stretch)
     - Driver bench, worst-impedance seed (99.45 to 99.80 %).
   * - flow_serial_clock, flow_word_clock, flow_derate, flow_setup_slow,
       flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations
     - Bench flow: the kit's stock OpenROAD flow through detailed routing and
       extraction, timed one corner at a time on the extracted parasitics
       (DR22): no violation, and at least 17.6 ps of slack. Until DR22 it
       stopped at global routing. The planted fault flow_hold_repair, a flow
       script without hold repair, fails flow_hold_fast.

The crossed corners are not rows of the configuration. ``make crossed`` runs the
block benches there (``doc/crossed_corners.rst``), and its two findings are
written into the datasheet's limitations: the duty cycle that the quarter-rate
phases need, and the comparator's low common mode at ss and 0 °C.

Review of the built specification
---------------------------------

With every row met and the sign-off passing, the project was cloned clean and its
CI run again with an empty HOME (39 of 39 rows met, 4 of 4 faults caught). Four
reviewers then read it side by side, each for one part: the analog data path and
clocking as netlists and waveforms, the benches and figures behind every row, the
logic, model and flow, and the cited references. Their cases were checked against
the run folders, and three more lane runs were made for them (a PRBS9 segment, a
4 dB channel and impaired clocks at ss). The plan was then changed for the repairs,
and one more reviewer, who had no part in it, read the changed parts against the
specification and the built design by reading and arithmetic, which gave DR36 to
DR40. No limit was eased, and the per-level trim rows were added to the lock.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR22
     - CI stopped the flow at global routing and reported the global router's
       overflow as route violations, with the slacks on estimated parasitics,
       while the rows name the detailed router's violations and routed
       parasitics. At 8 % routing usage the overflow is always zero, and the 740
       to 880 violations of the detailed router's first pass never reached CI.
     - figure not what its row names
     - The flow bench runs through detailed routing and extraction in CI, counts
       what the detailed router's last iteration leaves, and times each corner on
       the extracted parasitics. To make the route cheaper, only the flops that
       drive outputs keep an asynchronous reset (DR39), data registers take none,
       the serializer reads the word without a capture copy, training forms its
       eyes as the levels arrive, and the floorplan is at 35 % utilization. The
       logic went from 511 flops, all with an asynchronous reset, to 472 with 103
       (``make logic-synth``).
     - Flow bench in every sign-off run (row flow_violations and the four slack
       rows), and the planted fault flow_hold_repair, which fails
       flow_hold_fast. In the CI run of commit c491aed the detailed router left
       0 violations, the slacks were 48.4 ps setup and 31.9 ps hold at the slow
       corner and 123.1 and 17.6 ps at the fast one, and the fault gave -40.3 ps
       of hold slack at the fast corner and -75.3 ps at the slow one.
   * - DR23
     - The lane, model and driver benches of one run shared a chain cache, and
       planted faults took stages from the main run's cache. Its key left out the
       kit's model files, the OSDI model, signoff's .spiceinit and every file
       outside three folders, so a fault in one of them would reuse the main
       run's results.
     - benches could share results
     - The cache and its key are removed. Every bench and every planted fault
       runs its whole chain in its own run folder, the chain refuses a folder
       outside the run's, and each stage logs its folder and its CPU seconds.
     - Chain tests (every stage runs in its own folder, two benches share
       nothing, tables from elsewhere are refused), and the CI time of a
       sign-off run with every chain run.
   * - DR24
     - The trim-range rows move both middle levels at once, so they report twice
       what one level moves. One level alone moves the middle eye by +23.4 % and
       -25.0 % at tt and +19.2 % and -20.6 % at ss, against the specification's
       25 % either way, and the trim states ran only on the seed furthest from
       50 ohm.
     - blocks the specification's trim range, which is per level
     - Met. Every trim bit of the middle set carries 3 x 2^i/14 of a unit, 1.5
       times the first cut, with the fixed group's fractional and tap legs
       rebalanced so that the codes 16/16 stay linear and the tap share holds.
       The driver bench runs the four end trim states on the nominal calibration
       and every seed and all 64 on the nominal case and the worst seed. One
       level alone moves the middle eye by at least +28.6 % and -30.6 % at
       ss_100c in the CI run of commit 10980a0. With the wider legs, training on
       trim groups wired in reverse bit order reaches 95 to 98 % RLM, so the
       trained RLM row catches that planted fault only at ss_100c (94.7 % in the
       CI run of commit 4080b41, with the device loads), and the same patch is
       held to trim_level_down, which it fails at every corner.
     - Driver bench at three corners (rows trim_level_up and trim_level_down),
       planted fault trim_bit_order_level.
   * - DR25
     - A mux4 window opens on one phase's rising edge and closes on the previous
       phase's falling edge, so each 1 % of duty error moves rising outputs
       against falling ones by about 2.5 ps. CI runs the lane with ideal 50 %
       clocks only. At ss with 48 % duty and 3 ps of ck90 skew the worst eye
       falls from 0.609 to 0.467 UI (0.463 UI at 52 %), and the model's error
       reaches 35 %.
     - erodes eye_width to its limit
     - Mended. Window k of the mux4 is phase k high and phase k+1 low, both
       through equal splitters of two stages, so it opens and closes on rising
       edges. At ss_100c with 48 % and 52 % duty and 3 ps of skew the rise
       against fall offset of the mux4 outputs moved from 7.15 and -3.83 ps to
       0.00 and 0.07 ps (serializer bench, schematic,
       serializer-duty-independent-windows.md). The port table states the clock
       limits.
     - Lane at ss_100c in CI with 48 % duty and 3 ps of skew (project rows
       prbs_errors_clock_impaired and eye_width_clock_impaired, and a stretch row
       at 0.55 UI); the 52 % case and the other corners by ``make
       lane-impaired``.
   * - DR26
     - In each pre-driver the half that drives the PMOS gates lags the half that
       drives the NMOS gates by 2.6 to 5.9 ps at ss, though their loads differ 1.5
       to 2.8 times. Outer-to-middle transitions arrive 2.6 to 3.1 ps late against
       the linear model, over the 2 ps budget for level-dependent delay, and the
       outer set conducts from both rails for about 6 ps on each falling edge. No
       bench measures a delay inside the driver side.
     - erodes eye width and energy
     - Mended. Each decode line has its own pre-driver cell, each half sized for
       the gate net that it drives, and the four halves that drove nothing are
       gone. In the CI run of commit 9410c78 the level-dependent delay was 1.41,
       1.52 and 1.55 ps, the unit's pull-up to pull-down gate skew 0.86, 0.97
       and 0.90 ps and the slowest gate-net edge 6.1, 9.5 and 4.5 ps at tt_25c,
       ss_100c and ff_0c (driver bench, schematic, with the device loads of
       DR27). Only the default tap code is timed.
     - Driver edge deck at three corners (project rows level_delay, gate_skew and
       predriver_edge).
   * - DR27
     - Every net carries one 0.15 fF, also the pre-driver outputs of 610 fins and
       the gate nets of 1,800 fins. The kit's extracted cells give about 0.017 fF
       a gate fin, plus drain and coupling capacitance. With them the pre-driver
       edge at ss goes from 8.8 ps to about 13 ps against a 10 ps budget, and the
       energy rises by about 10 %. The wire-doubling study scales only the flat
       loads.
     - pre-layout figures optimistic
     - Mended. Every FinFET carries 0.017 fF a fin from gate to body, 0.005 fF
       a fin from drain to body and 0.012 fF a fin from drain to gate, scaled by
       cscale and wirescale (device-loads.md). With them the old pre-driver's
       edge at ss was 16.9 ps, and the clock buffers, dividers, mux4 and
       pre-drivers were sized again. The energy at tt went from 0.305 to about
       0.42 pJ/bit.
     - Every bench, through the cells' netlists; tests/test_device_loads.py
       checks every device of every cell.
   * - DR28
     - Training ignored mon_valid for a fixed 8 cycles after each change and had
       no handshake. With a monitor that drops valid 8 or more cycles late it
       took 34 stale readings, both codes walked to 0 and the optical RLM fell to
       58 %, with only the clamp flag set.
     - blocks training with a real monitor
     - A four-phase request and acknowledge with a 4-bit tag, echoed with the
       level by the monitor. A wrong echo is let go and the level asked for again
       under a new tag. Each reading has TRAIN_TIMEOUT cycles, after which
       training restores its start codes and sets the monitor time-out flag.
     - Logic bench cases monitor_late_1 to monitor_late_3 (latencies of 10 to 50
       cycles of a 1.3 ns monitor clock, the codes of a prompt monitor at
       tt_25c), monitor_silent, monitor_stops and monitor_stale_tag. The planted
       fault monitor_no_handshake fails logic_failures (20 failed checks in 12 cases
       in the CI run of commit c491aed).
   * - DR29
     - One CONTROL write with bits 0 and 1 started calibration and training in the
       same cycle, so training read the monitor while replica paths were
       selected. A start written while the other machine was busy was dropped
       with no trace.
     - wrong codes after an ordinary write
     - The register block decides every start and refuses a combined write, or a
       start while either machine is busy or has a start pulse in flight. A
       refusal sets start_refused in STATUS until the next accepted start and
       hides the refused machine's done flag until that machine next runs.
     - Logic bench cases start_both, start_training_while_calibrating and
       start_calibration_while_training (a second start in the next cycle, one
       during the run, and a restart of the running machine).
   * - DR30
     - Training moved both middle levels together or one alone, never both toward
       the larger outer eye. With the modulator biased 8 degrees off quadrature it
       stopped at 96.7 % where 99.9 % is reachable, and the checks passed a
       training that stopped after two steps.
     - training short of its goal
     - A search over the eight neighbours of the best codes, shift moves
       included, in which the second smallest eye breaks a tie of the smallest.
     - Logic bench corner cases mzm_bias_0, 3, 5 and 8 and vpi_0p8 and vpi_1p2,
       at tt_25c in the logic bench and at every corner in the model bench, each
       against the best codes of a full 32 by 32 scan of the model. A distance
       over one code step is a listed miss, not a failure. Distance 0 in all 18
       cases of the model bench and the 6 of the logic bench in the CI run of
       commit c491aed.
   * - DR31
     - The logic bench ran on parameter files committed from an earlier model run
       (Vpi 0.942 V against 0.908 V now, DJ 0.99 ps against 1.56 ps).
     - logic rows on a stale model
     - The logic bench builds its own chain at tt_25c and runs every case on
       those params, and the model bench runs the corner cases on its own params
       at every corner. The committed files are test inputs of the model's unit
       tests only.
     - Logic bench (rows logic_failures and logic_cases), model bench (rows
       logic_corner_failures and logic_corner_cases at every corner), and the
       chain tests of both benches.
   * - DR32
     - The AMI model's GetWave launched every edge on the UI grid, without the
       serializer's DJ and MSB to LSB skew that the core carries. The AMI file
       declared only an assumed Tx_Rj, Init ignored c10 and c01 with no document
       saying so, and nothing compared Init with GetWave.
     - the AMI model carried less than claimed
     - GetWave launches each edge with the core's offsets (4:1 slot, MSB to LSB
       skew, transition delay). The AMI file declares Tx_Dj and Tx_DCD per corner
       from the serializer's DJ runs. Init's impulse came one sample early, which
       is fixed. The model document states that Init is linear and blind to c10
       and c01 (IBIS-AMI model).
     - AMI model tests: Init's summed impulse against GetWave's 0 to 3 step
       within 0.5 % and 0.1 ps at the crossing, and GetWave's crossing moved by
       the core's offset within 0.1 ps. The model bench's optical eyes through
       pyibis-ami.
   * - DR33
     - The Icarus reset test sampled the outputs after reset with every input
       known, so it could not fail.
     - a check that cannot fail
     - The test drives X on rst_n before it falls, on the register bus until the
       release and on cmp_out and the monitor inputs throughout, and samples
       every output bit before any clock edge, in reset with the clocks running,
       and after the release.
     - Reset bench (rows reset_unknowns and reset_outputs). Its unit tests apply
       three planted bugs, and each leaves unknown outputs, where the old test
       saw none with msb and lsb on a synchronous reset.
   * - DR34
     - The lane's supply is an ideal source, while the slice draws 4.7 to 63 mA
       within a UI at tt (86 mA at ff), and an SST driver's levels follow VDD one
       to one.
     - figures without supply noise
     - Mended in the lane. Each rail reaches the bench supply through 50 mohm
       and 0.3 nH, and the slice carries 1.2 nF of FinFET decoupling (400 pF
       direct, 800 pF behind 0.71 ohm, about 0.018 mm2). A first cut of 300 pF
       cost the worst eye at ss almost 0.11 UI; 1.2 nF costs about 0.035 UI, with
       6.5 to 6.9 mV of droop (lane-supply-network.md). The driver and
       serializer benches still run from an ideal supply.
     - Lane at three corners, supply_droop_mv printed.
   * - DR35
     - The model's mismatch seeds carried only the replica and comparator, never
       the driver's levels, so the worst seed of rlm_trained was the nominal
       case. model.sigma_vth_mv and model.mismatch_seeds were printed as
       constants. The model's outer eyes read 6 to 14 % above the transistors' at
       every corner.
     - mismatch of the RLM row partly missing, model biased
     - Each seed takes the levels of the driver bench's level deck with its own
       draws at its calibrated codes. The sigma is the one that the seeds' decks
       were drawn with, checked against the sample sigma of the draws, and the
       seed count is that of the seeds that ran. The bias came from the late
       decode steps 0 to 1 and 3 to 2, and the model now carries a delay for each
       of the 12 transitions.
     - Model bench at every corner (rows rlm_trained, model_seeds and
       model_sigma), the seed-level tests, and the lane's comparison with the
       model (row model_agreement). On the transistor waveforms of the sign-off
       run of commit f9ea127 the comparison went from 9.41, 13.87 and 7.69 % to
       6.92, 4.60 and 5.56 % at tt, ss and ff. In the CI run of commit c491aed
       it gave 6.79, 4.22 and 5.59 %, the worst seed's trained RLM 99.21, 99.71
       and 98.91 %, 8 seeds and a sample sigma of 14.88 mV at every corner.
   * - DR36
     - With three taps the post-cursor mux takes lane 1 in its last window and
       retimes it on c180, the edge that launched it into its first stage. The
       mux's buffered edge trails the first stage's output by 2.4 to 4.7 ps, so in
       one UI of four it takes the next group's lane 1 or goes metastable. The
       plan's example of all four lanes on one phase fails for two taps too.
     - blocks prbs_errors with the third tap
     - Not mended yet; open in signoff/pending. The third tap is not built. Lane
       0's first stage is to retime on c180 and lanes 1 to 3 on c270, the only
       assignment that works for all three rotations, with dummy flops to
       balance the phase loads and a lane latency search that reaches one UI
       further.
     - Serializer row over all twelve mux4 inputs of the three taps across group
       boundaries.
   * - DR37
     - Shared tap legs of 2.5, 5 and 10 % with a three-way select can build only
       18 of the 32 pre and post code pairs, and at the default 15 % post-cursor
       only 0 or 2.5 % of pre-cursor.
     - pre-cursor mode mostly unbuildable
     - Not mended yet; open in signoff/pending. Every group is to get separate
       pre-cursor legs of 2.5 and 5 %, taken from the main units, with a two-way
       select.
     - Driver bench at every tap code pair, and the lane at ss with the
       pre-cursor on.
   * - DR38
     - The CPU estimate left out the trim states on every seed (+36 CPU minutes),
       each model seed's levels (+12 to 24), the modes' lane runs and their
       chains, and the third tap's 22 % more devices. That comes to about 213 CPU
       minutes at the plan's own targets and 326 at the measured figures, against
       150.
     - CI over its budget
     - Partly mended; the CI time stays open in signoff/pending. Every run is
       counted. The lane checks its 127 symbols in two runs in place of three,
       the flow keeps the complex AND-OR cells out and reads a Liberty copy
       without them (18 to 21 CPU minutes a route in CI against 27 and 23), the
       replica's comparator trials end once the latch has decided, and the
       driver tables and the serializer's DJ run take merged legs and a cheaper
       start. CI is to carry one impaired-clock lane and the pre-cursor and NRZ
       lanes at ss only, with the rest as make targets.
     - CI time printed by ``.ci/run``. The CI run of commit 4080b41 took
       47 min 27 s of wall time and 262.9 CPU minutes on 8 cores, against 37 min 38 s
       and 252.7 for commit 10980a0. It carries five lanes (the impaired-clock
       lane added), each with a mean deck for the supply network, and the
       per-fin device loads; the lane's transistor runs cost 3.3 to 3.9
       CPU-seconds a bit, 72 % of it in the kit's FinFET model (lane-profile.md).
       The CPU time of each run grows by a third to a half when all 8 cores are
       busy.
   * - DR39
     - With a synchronous reset on control state, a reset test that samples
       during reset before any clock edge reads every registered output unknown
       in Icarus, so it fails by construction.
     - blocks the reset row
     - Met by the reset style. The flops that drive outputs keep an asynchronous
       reset, the rest of the control state takes a synchronous one, and data
       registers take none.
     - Reset bench (rows reset_unknowns and reset_outputs).
   * - DR40
     - Every lane run starts from an operating point with the clocks stopped, and
       the supply current then steps by about 6.6 mA. With 0.2 to 1 nH and 50 to
       250 pF the network rings at 0.3 to 1.6 GHz for 2 to 40 ns, through every
       checked symbol of a 4 ns run, and costs the outer eyes 4 to 7 %.
     - biases every lane eye and the droop figure
     - Mended. A short deck of the lane bench measures the running slice's mean
       current, each run starts with the package at that current and a bench
       load draws the difference until the first checked symbol reaches the
       driver, and two thirds of the decoupling sit behind sqrt(L/C). The droop
       is taken over the checked symbols only. The mean deck adds about a fifth
       to a lane's CPU time.
     - Lane at three corners with the supply model.
   * - DR41
     - The lane bench checks one of PRBS7's four lane alignments; over all
       four, 3 ps of ck90 and ck270 skew narrows the worst eye at ss below
       0.45 UI.
     - project row met on one alignment
     - Open in signoff/pending.
     - None.

The reviewer of the changed plan found these sound: the rising-edge windows at ss
and ff, the wider trim (45 to 55 ohm and total conductance within 0.5 %), the outer
swing with the largest pre-cursor (0.392 Vppd at ss), the energy with the third tap
(about 0.4 pJ/bit), the states of NRZ mode, a return loss of about 14 dB at 8 GHz,
and a handshake with a time-out on every wait, which cannot deadlock and whose tag
closes the late-acknowledge case.
