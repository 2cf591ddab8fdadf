Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases through
it and reported the faults they could show. A second reading of the plan added
DR7 to DR11, and the review of the first lane and of the calibration plan
added DR12 to DR19. The table keeps each failing case, how severe it is, what we
changed, and the test or run that covers it. Every part that the cases name is
built.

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
     - Logic bench cases level_symmetric and symmetric_ff, which start from
       exactly mirrored levels, and the training trace (``make
       training-trace``).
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
     - Logic bench calibration cases at tt, ss and ff and tight_range_ss, and
       the driver bench at the codes that the calibration found (rows
       impedance_low and impedance_high).
   * - DR10
     - No settling time is set between a code step and the comparison. An
       off-chip zq with its package capacitance settles in several ns, so an
       FSM that compares one cycle later stops codes late.
     - blocks calibration
     - A minimum wait from a code or cal_sel change to cmp_ck, taken from a
       slow-corner transient of DAC, replica and zq, and a model that returns
       unsettled values before it.
     - Calibration bench settling runs at every corner (row
       calibration_settle, 6.7 ns at ss against the 16-cycle reset wait), and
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
       worst 63.3 ps setup and 41.6 ps hold in the last CI run, with ck2g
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
     - Logic bench cases zq_open, zq_short and tight_range_ss, and the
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
       mismatch seeds (no fine code at an end in the last CI run).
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
       wire loads run through and the driver bench's eight seeds. The lane,
       model and driver benches of a run share their code chains' stages
       (162 CPU minutes and 31.3 minutes in the run before that sharing
       worked). Each lane takes 15 to 18 CPU minutes, the planted faults
       about 10 minutes of wall time.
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
       corner. In a CI run the lane and model benches take its replica and
       seed tables in place of running their own.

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
       point and three runs in place of four cut the overhead (DR16).
     - CPU time printed by ``.ci/run``.

The reviewer also named, as not checked, the capacitance of the driver's
off-state legs at the pad, the tap share with fine legs that carry no tap, the
switch resistance of the reference ladder and the kT/C noise of the
comparator's hold capacitors.

Rows closed over mismatch, the crossings, the wire loads and the flow
--------------------------------------------------------------------

Each row below was met in the last CI run (``.ci/run`` on a clean clone, schematic
benches and the model on their block tables), at tt_25c, ss_100c and ff_0c unless
the row names fewer corners.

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
     - Lane bench at ss_100c (0.430 Vppd, 0.609 UI), and at every corner.
   * - energy
     - Lane bench at tt_25c (0.305 pJ/bit).
   * - eye_width_wires_doubled (stretch)
     - Lane bench at ss_100c with wirescale = 2 (0.576 UI). The wire-load
       study (``doc/wire_study.rst``) has the other corners and the scan.
   * - rlm_linear (stretch)
     - Driver bench, worst-impedance seed (99.45 to 99.80 %).
   * - flow_serial_clock, flow_word_clock, flow_derate, flow_setup_slow,
       flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations
     - Bench flow: the kit's stock OpenROAD flow to global routing, timed
       one corner at a time. ``make flow`` runs the same script through
       detailed routing and extraction (datasheet, logic implementation).
       The planted fault flow_hold_repair, a flow script without hold
       repair, fails flow_hold_fast.

The crossed corners are not rows of the configuration. ``make crossed`` runs the
block benches there (``doc/crossed_corners.rst``), and its two findings are
written into the datasheet's limitations: the duty cycle that the quarter-rate
phases need, and the comparator's low common mode at ss and 0 °C.
