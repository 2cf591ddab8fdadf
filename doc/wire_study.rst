Wire-load study
===============

Every wire capacitor of the slice is written with ``cscale*wirescale``, and so is
every FinFET's per-fin gate, drain and drain-to-gate load, so one parameter scales
all of the estimated wire loads and the device loads together and leaves the
transistors and the ideal resistors alone. The lane bench and the serializer bench
were run on the schematics with the wire loads at 1, 1.5, 2 and 3 times their
estimate at ss_100c, and at twice their estimate at tt_25c and ff_0c. The
specification's stretch row asks for the worst eye to stay at least 0.40 UI wide at
the slow corner with every wire load doubled. The lane gave 0.576 UI there in these
runs, which predate the per-fin device loads; with them it fails the row (datasheet,
Limitations).

Wire loads
----------

The table gives each estimate at wirescale 1, before the corner's ``cscale``.

=========================================================  =========================
net                                                        estimate
=========================================================  =========================
every net inside a leaf cell                               0.15 fF
each quarter-rate phase, ck2g and ck2gb                    2 fF in the clocking block
                                                           and 8 fF across the slice
ck1g                                                       1 fF
lanes and first-stage outputs of the serializer            0.5 fF each
mux4 outputs to the decode                                 1 fF
decode lines to both driver sides                          5 fF
driver gate nets, main and post-cursor                     4 and 2 fF
driver output node                                         10 fF
=========================================================  =========================

Method
------

- ``make wire-scan`` runs the serializer bench and then the lane bench at ss_100c for
  each wire scale in turn, and stops after the first scale where the lane makes a bit
  error or gives no figures. ``make wires`` runs both benches at wirescale 2 at the
  three corners. Each run is ``signoff sim`` with ``--at wirescale=...`` into its own
  folder, ``build/wires/<bench>_<corner>_ws<scale>``, and
  ``benches/wire_scan.py`` collects the figures into ``build/wires/wire_scan.txt``,
  ``build/wires/wires.txt`` and the plot below.
- The lane bench first runs its code chain at the same corner and wire scale. The
  chain's block tables (calibration, serializer jitter, driver levels and step) are
  simulated with the same loads, and the lane runs the codes that the logic found on
  the model built from them. A lane run checks 127 PRBS7 symbols (254 bits) at the far
  pad, so it shows no error rate.
- The serializer bench checks 15 symbols of its main and post-cursor outputs, and
  prints the setup and hold margin of every retiming stage, the MSB to LSB skew at the
  decode and the spread of the main output crossings.
- The serializer runs at ss_100c with wirescale 1 and 2 and the lane run at ss_100c
  with wirescale 2 were made by ``signoff sim`` with the same arguments before the make
  targets existed, and the targets took them over. Every other run here was started by
  the targets.

Before this study the serializer failed at ss_100c with doubled wires (6 main and 6
post-cursor errors, 1.3 ps of setup and hold on lanes 0 and 1), and the lane stopped in
its code chain. The divider now runs on c270 and the phase buffers' first inverter was
rebalanced. The notes serializer-wire-retiming and serializer-decode-skew describe both
changes. All figures below are with them. The lane runs were made with a 1 Gohm shunt on
every node of the lane decks, which is now 100 Mohm (note lane-operating-point); the
CI run at ss_100c with doubled wires is on the present decks and is named where it
is quoted.

Scan at ss_100c
---------------

Lane and serializer benches, schematic, one run each.

=========  ==========  ==========  ==========  ==========  ===========  ========  =======  ========
wirescale  bit errors  lower eye   middle eye  upper eye   outer swing  energy    latency  lane CPU
           of 254      (UI, mV)    (UI, mV)    (UI, mV)    (Vppd)       (pJ/bit)  (ps)     (s)
=========  ==========  ==========  ==========  ==========  ===========  ========  =======  ========
1          0           0.609, 123  0.688, 120  0.654, 127  0.431        0.269     987      1483
1.5        0           0.596, 122  0.671, 118  0.638, 124  0.430        0.279     1012     1161
2          0           0.576, 119  0.654, 117  0.624, 121  0.430        0.287     1037     1036
3          no run      -           -           -           -            -         -        -
=========  ==========  ==========  ==========  ==========  ===========  ========  =======  ========

The lane CPU time excludes its code chain (145 to 172 s). At wirescale 1 the shared
operating point took 274 s where the others took 35 to 37 s.

=================================  ============  ============  ============  ============
serializer, ss_100c                1             1.5           2             3
=================================  ============  ============  ============  ============
main / post errors, of 15          0 / 0         0 / 0         0 / 0         6 / 6
first0 setup (ps)                  97.4          77.4          58.8          23.3
first2 hold (ps)                   80.6          100.1         118.8         155.2
held setup (ps)                    94.3          86.0          78.3          62.1
worst mux4 stage (ps)              55.6          55.2          55.0          50.7
decode MSB to LSB skew (ps)        0.35          0.57          0.66          10.51
main crossings, peak to peak (ps)  0.89          1.18          1.13          11.13
mux4 output edge, 20-80 % (ps)     12.9          16.4          19.9          27.1
phase duty cycle (%)               50.3 to 50.5  50.1 to 50.4  49.7 to 50.1  48.3 to 48.6
CPU (s)                            86.0          94.4          85.0          90.1
=================================  ============  ============  ============  ============

.. image:: plots/wire_margin.png

Doubled wires at every corner
-----------------------------

Lane and serializer benches at wirescale 2, schematic, one run each (``make wires``).

==============================  ===========  ============  ============
wirescale 2                     tt_25c       ss_100c       ff_0c
==============================  ===========  ============  ============
bit errors, of 254              0            0             0
lower eye (UI, mV)              0.554, 136   0.576, 119    0.588, 147
middle eye (UI, mV)             0.678, 120   0.654, 117    0.677, 126
upper eye (UI, mV)              0.667, 138   0.624, 121    0.678, 146
outer swing (Vppd)              0.452        0.430         0.475
energy (pJ/bit)                 0.320        0.287         0.375
latency (ps)                    980          1037          945
lane CPU (s), code chain apart  1133         1036          1261
serializer main / post errors   0 / 0        0 / 0         0 / 0
worst setup, stage (ps)         63.1, main0  58.8, first0  62.2, main0
worst hold, stage (ps)          56.9, post2  55.0, post3   56.9, first3
decode MSB to LSB skew (ps)     3.19         0.66          2.55
serializer CPU (s)              77.1         85.0          77.4
==============================  ===========  ============  ============

The worst eye is the lower one at every corner, and the narrowest is at tt_25c, not
at the slow corner. Every retiming stage keeps at least 55 ps. With doubled wires the
decode skew exceeds the 2 ps of the eye-width budget in the architecture (Budgets) at
tt_25c and ff_0c. There the phases' duty cycle rises to 50.6 to 50.8 %, so their
falling edges come 1.8 ps late, and the mux4 outputs fall 0.5 to 1.4 ps slower than
they rise. At ss_100c the two effects nearly cancel.

The lane runs at tt_25c and ff_0c with wirescale 1 were made with the same rule
(``make build/wires/lane_tt_25c_ws1.0.status``), and the serializer runs there are
those of serializer-wire-retiming. Every one of them was error-free.

=================================  ==============  ==============  ==============
worst eye (UI)                     tt_25c          ss_100c         ff_0c
=================================  ==============  ==============  ==============
wirescale 1                        0.624           0.609           0.636
wirescale 2                        0.554           0.576           0.588
change                             -0.070          -0.033          -0.048
energy, wirescale 1 to 2 (pJ/bit)  0.304 to 0.320  0.269 to 0.287  0.357 to 0.375
latency, wirescale 1 to 2 (ps)     947 to 980      987 to 1037     924 to 945
=================================  ==============  ==============  ==============

The logic found the same codes at both wire scales at tt_25c apart from c10 (12 at
wirescale 1, 11 at wirescale 2), so that comparison is not at equal codes. At ss_100c
c01 and the middle set's fine codes moved by one or two steps, and at ff_0c bn_m and
c01 by one step.

Which margin moved
------------------

The serializer's first retiming stage moved the most. From wirescale 1 to 2 its setup
on lanes 0 and 1 fell from 97.4 to 58.8 ps at ss_100c, and over the whole scan it
fell by 35 to 40 ps for each unit of wire scale. The lanes change a phase buffer, a
divider and a mux2 delay after the divider's clock edge, and that path drives the
longest wires of the slice: 10 fF on each phase and on ck2g and ck2gb, on top of
their clock pins. The
delay grows with the wire load, while the edges that first retime the lanes stay a
fixed fraction of the 250 ps lane period away. Every later stage launches and captures
on the quarter-rate phases, so the delays of the phase buffers cancel, and the mux4
stages moved by 8 ps at most. The held register lost 16 ps of setup, because it takes
early3 on c90 directly, without the mux4's local clock delay, so the slower
clock-to-q of the first stage reaches it in full.

The far-pad eye lost much less. From wirescale 1 to 2 the worst eye narrowed by
0.033 UI (2.1 ps) at ss_100c, 0.048 UI at ff_0c and 0.070 UI (4.4 ps) at tt_25c, the
heights by at most 6 mV, and the outer swing did not move. At ss_100c the serializer's
output crossings spread by only 0.24 ps more over the same step, so most of the
narrowing comes after the decode, in the decode lines, the pre-drivers and the driver
gates. We did not separate those, nor the share of the code changes at tt_25c.
Energy rose by 5 to 7 % and latency by 21 to 50 ps. In the serializer bench at ss_100c
the phases arrive 16.5 ps later and the mux4 outputs follow them 17 ps later, which
accounts for 33 ps of the 50 ps there.

Where it fails
--------------

At wirescale 3 the serializer bench made 6 main and 6 post-cursor errors, and the
jitter-only serializer deck in the lane's code chain 7 and 8, so the chain stopped and
the lane gave no eye. The retiming stages still kept 23.3 ps. The errors come from the
mux4 outputs, whose 20-80 % edges reached 27 ps and whose rising edges lagged the
falling ones, together with a 48.5 % phase duty cycle, by about 10 ps. With that skew
between MSB and LSB, one-hot decode lines that must stay low pulsed to 0.69 V. The mux4
output stage and the phase buffers are the blocks to strengthen if the wire estimate
ever grows past twice its value.
