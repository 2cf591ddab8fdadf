kahlevel datasheet
==================

kahlevel sends 32 Gb/s as 16 GBd PAM4 from two 8-bit Gray streams at 2 GHz to a
Mach-Zehnder modulator's 100 ohm differential termination. It is built on the
ASAP7 LVT FinFET models at 0.7 V. Every block of the data path is transistors;
resistors and capacitors are ideal elements that spread with the corner.

Operation
---------

The logic hands over an MSB word and an LSB word every 2 GHz cycle, bit 0 of each
word first. In each stream four half-rate 2:1 muxes (mux k takes bits k and k+4)
give four 4 Gb/s lanes, and a quarter-rate 4:1 mux clocked by the four 4 GHz
phases sends them in turn at 16 Gb/s. Each 4:1 input is retimed on the phase
opposite its own window, so it never changes while it is selected. A second 4:1
mux in each stream gives the previous symbol for the FFE post-cursor, with its
window-0 input held for one group by an extra flip-flop. Two decodes turn the
streams into one-hot pulses (d00, d01, d10, d11 for output levels 0 to 3, Gray
code 00, 01, 11, 10), one for the current symbol and one for the previous.

Each side (txp, txn) has its own driver. The N side receives the complementary
level. The outer set is active for levels 0 and 3 and presents R_ON1 + Rs. The
middle set is active for levels 1 and 2 and presents R_ON2 || R_ON3 + Rs with
R_ON3 = 2 R_ON2, so its Thevenin level is 1/3 or 2/3 of the supply. Each leg is
a bias FET, a switch FET and a ballast resistor that holds about three quarters
of the leg, so no FET drops more than about 0.1 V and the pad impedance is the
same at every level. Units of 1, 2 and 4 in each set are moved between the main
cursor and the post-cursor by the tap code, and a post-cursor unit is driven by
the previous symbol, inverted.

The level pre-distortion codes c10 and c01 move trim legs of the middle set
between pull-up and pull-down at constant total conductance, so they move only
the middle levels. The slice routes c10 to the P side's upper and the N side's
lower middle level, and c01 the other way round. Code 16 is nominal, and a code
above 16 moves its level away from the middle of the swing.

Both dividers free-run with no reset. Their start state shifts ck2g by 250 ps,
which moves the logic and the 2:1 muxes together and only adds latency.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - width
     - function
   * - VDD, VSS
     - supply
     -
     - 0.7 V supply
   * - ck0, ck90, ck180, ck270
     - in
     - 1 each
     - 4 GHz quadrature clocks
   * - ck2g, ck1g
     - out
     - 1 each
     - free-running divided clocks for the logic
   * - msb0..7, lsb0..7
     - in
     - 8 each
     - Gray streams, bit 0 sent first
   * - zo0..3, zm0..3
     - in
     - 4 each
     - coarse unit counts of the outer and middle sets
   * - bpo, bno, bpm, bnm (0..5)
     - in
     - 6 each
     - bias DAC codes (a higher bp code strengthens the pull-ups, a higher bn
       code weakens the pull-downs)
   * - c10_0..4, c01_0..4
     - in
     - 5 each
     - level pre-distortion codes
   * - f0..2
     - in
     - 3
     - post-cursor share, 2.5% a step
   * - txp, txn
     - out
     - 1 each
     - pads to the channel

Codes
-----

Until impedance calibration is built, the lane runs the codes of
``lane/codes.txt``, which a DC search at tt chose (zc_o = 9, zc_m = 9,
bp_o = 20, bn_o = 56, bp_m = 48, bn_m = 16, c10 = c01 = 16, ffe = 6).

Simulation conditions
---------------------

Every figure below comes from ngspice on the schematics (no layout exists), with
the ASAP7 BSIM-CMG models at the corner that the run names. Every net inside a
leaf cell carries a 0.15 fF wire capacitor, and the longer nets of the slice,
the clocking and the driver sides carry an estimate from their planned length.
The kit's model card has no junction section, so drain and source areas change
nothing, and the wire loads stand for the junctions too. The lane bench feeds the
four clock phases through 100 ohm with 12 ps (20-80%) edges and the Gray words
through kit flip-flops clocked by ck2g behind three kit buffers. Its far end is
the project's channel model and the modulator's 150 fF pads and 100 ohm
termination. The transient runs at a 2 ps maximum step.

Measured figures
----------------

All figures are from the schematics. The lane figures come from
``signoff sim signoff/kahlevel.toml lane`` at the corner named (127 PRBS7
symbols, 254 bits, checked at the far pad), the impedance figures from the
``driver`` bench and the serializer figures from the ``serializer`` bench of the
same configuration. 254 bits prove no low error rate; they show that the lane
carries the pattern.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_25c
     - ss_100c
     - ff_0c
     - limit
   * - bit errors at the far pad
     - 0 of 254
     - 35 of 254
     - 0 of 254
     - 0
   * - worst eye width
     - 0.650 UI
     - closed
     - 0.670 UI
     - 0.45 UI at ss
   * - outer swing at the far pad
     - 0.471 Vppd
     - 0.292 Vppd
     - 0.534 Vppd
     - 0.36 Vppd at ss
   * - eye heights, lower, middle, upper
     - 129, 150, 129 mV
     -
     - 154, 176, 154 mV
     -
   * - electrical RLM at codes 16/16
     - 95.5%
     -
     - 95.7%
     -
   * - energy of the slice with its clock buffers
     - 0.267 pJ/bit
     - 0.199 pJ/bit
     - 0.347 pJ/bit
     - 0.6 pJ/bit at tt
   * - latency, first flip-flop word change to far pad
     - 840 ps
     -
     -
     -
   * - pad impedance, four levels and every trim code
     - 49.9 to 50.1 ohm
     - 61.0 to 62.0 ohm
     - 41.0 to 41.6 ohm
     - 45 to 55 ohm
   * - largest driver FET drop
     - 74 mV
     - 85 mV
     - 71 mV
     -
   * - middle-eye trim range, up and down
     - 42.2%, 45.1%
     - 42.2%, 45.1%
     - 42.2%, 45.1%
     - 25% each
   * - pre-driver edge at the unit gates (20-80%)
     - 11.7 ps
     - 15.5 ps
     - 10.0 ps
     - 10 ps at ss (budget)
   * - serializer errors, main and post-cursor
     - 0, 0 of 53
     - 0, 0 of 53
     - 0, 0 of 53
     - 0
   * - 4:1 retiming setup and hold margin
     - 32.7, 22.5 ps
     - 22.1, 30.0 ps
     - 38.6, 18.2 ps
     -
   * - decode MSB to LSB skew
     - 2.0 ps
     - 2.5 ps
     - 2.1 ps
     - 2 ps (budget)

The impedance is off at ss and ff because the lane and the driver bench run the
codes that a DC search chose at tt. The lane makes bit errors at ss, so that
column's swing and eyes are not the design's. A 32-symbol lane run from the
other divider start state gave no error in 64 bits at tt.

.. image:: plots/eye_tt.png


Not yet built
-------------

The replicas, the comparator, the SystemVerilog logic, the C++ model and the
logic's flow are not built. Their rows, and every figure not met yet, are listed
in ``signoff/pending``.
