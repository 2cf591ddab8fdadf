Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases through
it and reported the faults they could show. A second reading of the plan added
DR7 to DR11. The table keeps each failing case, how severe it is, what we
changed, and the test or run that covers it. Where that part is not built yet,
the case stands in ``signoff/pending`` and the rule is written into the part's
description below.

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
     - Driver bench over eight seeds at every corner, and a logic bench case
       with a large comparator offset (both pending: replica, comparator,
       calibration).
   * - DR4
     - A 6-bit DAC spanning 0 to VDD wastes its codes below threshold, and at
       ff half a step is about 2% of 50 ohm.
     - degrades impedance margin
     - The bias DAC spans only the trim range around the coarse code that
       keeps 0.3 V of overdrive.
     - Driver bench prints the codes and their distance from the range ends.
   * - DR5
     - With symmetric levels the two outer optical eyes are equal, and a step
       of one code alone never raises the smallest eye, so training stops at
       16/16.
     - blocks rlm_trained
     - Training steps both codes together while the middle eye is the
       largest, then the code beside the smaller outer eye, accepting ties.
     - Logic bench case with an exactly symmetric start (pending: logic,
       model).
   * - DR6
     - Dividers reset by the logic can never be released, because the logic
       runs on the divided clocks.
     - blocks start-up
     - The dividers free-run with no reset. Their start state only shifts the
       latency, and the 16:8 stage works at either ck1g phase.
     - Lane run of 32 symbols from the other divider state, bits compared
       (``make lane-startup``): no error in 64 bits, and the same latency
       from the words' launch (838 ps against 840 ps in the other state).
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
     - Model bench (pending: model).
   * - DR8
     - The bit order on msb and lsb was not defined, and no run joined the
       logic to the slice, so each side could pass its own bench with a
       different order.
     - breaks the PRBS
     - Bit 0 of each word is sent first, and 2:1 mux k takes bits k and k+4.
       The lane bench feeds words in that order.
     - Lane and serializer benches; a lane run with words recorded from the
       logic (pending: logic).
   * - DR9
     - A pull-down search that moves the shared coarse code also moves the
       calibrated pull-up and its copy, so it finds no crossing or spoils the
       pull-up.
     - blocks calibration
     - The coarse code is searched only in each set's pull-up step and then
       frozen. The pull-down search moves only its bias code, whose range
       covers the P/N spread.
     - Logic bench calibration cases (pending: calibration).
   * - DR10
     - No settling time is set between a code step and the comparison. An
       off-chip zq with its package capacitance settles in several ns, so an
       FSM that compares one cycle later stops codes late.
     - blocks calibration
     - A minimum wait from a code or cal_sel change to cmp_ck, taken from a
       slow-corner transient of DAC, replica and zq, and a model that returns
       unsettled values before it.
     - Replica transient at ss and the logic bench (pending: replica,
       calibration).
   * - DR11
     - A post-cursor 4:1 mux that is only the main one with rotated inputs
       retimes its window-0 input after lane 3 has moved to the next group,
       so one symbol in four gets a tap from three symbols ahead.
     - corrupts one symbol in four
     - The post mux's window-0 input comes from a register that holds lane 3
       of the previous group.
     - Serializer bench: post output against main output delayed by one UI
       across group boundaries (project row serializer_post_order): no error
       in 53 symbols at tt, ss and ff.
