kahlevel datasheet
==================

kahlevel sends 32 Gb/s as 16 GBd PAM4 from two 8-bit Gray streams at 2 GHz to a
Mach-Zehnder modulator's 100 ohm differential termination. It is built on the
ASAP7 LVT FinFET models at 0.7 V. The driver is a segmented source-series
terminated (SST) driver whose outer levels (00, 11) and middle levels (01, 10)
come from separate unit sets. A replica of both sets with one clocked comparator
calibrates their impedance against an external 150 ohm resistor, and the level
pre-distortion codes are trained on the modulator's optical eye. Every block of
the data path and of the calibration is transistors. Resistors and capacitors are
ideal elements that spread with the corner.

Operation
---------

The logic hands over an MSB word and an LSB word every 2 GHz cycle, bit 0 of each
word first. In each stream four half-rate 2:1 muxes (mux k takes bits k and k+4)
give four 4 Gb/s lanes. A first row of flip-flops retimes lanes 0 and 1 on c180
and lanes 2 and 3 on c270, and a quarter-rate 4:1 mux retimes each input once more
on its own phase and sends the four lanes in turn at 16 Gb/s. Every transfer
between flip-flops then spans 62.5, 125 or 187.5 ps between quarter-rate edges. A
second 4:1 mux in each stream gives the previous symbol for the FFE post-cursor,
with its window-0 input held for one group by an extra flip-flop.

Two decodes turn the streams into one-hot pulses (d00, d01, d10, d11 for output
levels 0 to 3, Gray code 00, 01, 11, 10), one for the current symbol and one for
the previous. Each decode output is a NAND2 behind a three-stage buffer. Each
pulse drives a pre-driver on each side, whose true and complement outputs pass
through five stages each, so that a unit's pull-up and pull-down gates move
together.

Each side (txp, txn) has its own driver. The N side receives the complementary
level. The outer set is active for levels 0 and 3 and the middle set for levels 1
and 2, and its two halves (R_ON3 = 2 R_ON2) put its Thevenin level at 1/3 or 2/3 of
the supply. Each leg is a switch FET and a ballast resistor that holds about three
quarters of the leg, so no FET drops more than about 0.1 V and the pad impedance
is the same at every level. A set has a fixed group of units (14 outer, 10
middle), five coarse groups of 1 to 16 units (zc), and six binary-weighted fine
legs for each polarity (bp strengthens the pull-up, bn weakens the pull-down).
Every coarse group carries its own tap legs of 2.5, 5 and 10% of its units, which
the FFE code moves to the post-cursor, so the tap share is the same at every
coarse code. A post-cursor leg is driven by the previous symbol, inverted.

The level pre-distortion codes c10 and c01 move trim legs of the middle set
between pull-up and pull-down at constant total conductance, so they move only
the middle levels. The slice routes c10 to the P side's upper and the N side's
lower middle level, and c01 the other way round. Code 16 is nominal, and a code
above 16 moves its level away from the middle of the swing.

The first divider makes ck2g from c270 and the second makes ck1g from ck2g. The
2:1 muxes then change their lanes 42 ps (ff) to 129 ps (ss with doubled wire loads)
after the c270 edge, well inside the window between the c180 and c270 edges that
first retime them. Both dividers free-run with no reset. Their start state shifts
ck2g by 250 ps, which moves the logic and the 2:1 muxes together and only adds
latency.

Calibration
-----------

The replica holds six whole copies of the set cells (outer and middle, each as
pull-up, pull-down and pull-up copy), so it follows every coarse and fine code
exactly. cal_sel selects one path, and only that path carries current. With
cal_sel = 0 the replica draws leakage only.

.. list-table::
   :header-rows: 1

   * - cal_sel
     - path
     - comparator reads 1 when
   * - 0
     - idle
     -
   * - 1
     - comparator inputs on one reference tap
     - offset plus trim is positive
   * - 2, 3
     - zq window against 0.1 and 0.9 VDD
     - zq is above the threshold
   * - 4
     - outer pull-up into zq, compared with 0.75 VDD
     - the pull-up is stronger than 50 ohm
   * - 5
     - outer pull-up copy against outer pull-down, at VDD/2
     - the pull-down is stronger than 50 ohm
   * - 6
     - middle pull-up into zq, compared with 0.75 VDD
     - the pull-up is stronger than 50 ohm
   * - 7
     - middle pull-up copy against middle pull-down, at VDD/2
     - the pull-down is stronger than 50 ohm

The outer pull-up into 150 ohm sits at the drain voltage that it has at level 11
into 50 ohm, so the outer set is calibrated at its own operating point. The middle
set is compared at the outer drain voltage, which puts its impedance 0.3 to 0.9%
high at the middle levels (a DC sweep of one middle set on the schematic, outside
the benches).

A write of 1 to CONTROL bit 0 starts the calibration. The FSM first trims the
comparator's offset, then compares zq with both window thresholds at the reset
codes, and then searches zc_o, bp_o, bn_o, zc_m, bp_m and bn_m in turn, each once
with the comparator inputs straight and once swapped. A coarse code is searched
only in its pull-up step and then frozen, and each fine result is the mean of the
straight and swapped searches, which cancels the comparator's residual offset. A
search moves one code a decision and ends where the decision changes sign. Every
decision waits CAL_WAIT cycles of ck1g after a code or cal_sel change, then
strobes the comparator for three cycles. The reset value of 16 cycles (16 ns) is
more than twice the 6.7 ns of settling that the calibration bench measures at
ss_100c with zq's package and board capacitance.

With zq open or shorted the window check fails, and calibration ends with the
time-out flag and the reset codes. A search that reaches an end code stops there
with its clamp flag, and a search that takes more than CAL_BUDGET decisions stops
with its time-out flag.

A decision therefore takes CAL_WAIT plus three ck1g cycles, and the whole
calibration is a few hundred decisions long. In the logic bench (Verilator around
the model with the parameter files of the three corners in ``tests/cases/model``,
``signoff sim signoff/kahlevel.toml logic`` on the logic of commit ae9df77) the logic
stayed busy for 2,560 ck1g cycles at tt, 3,540 at ss and 2,240 at ff, that is 2.2
to 3.5 us at 1 GHz, and for 1,620 to 3,660 cycles in the cases with a 20 mV
comparator offset or one beyond the trim range. The driver's own codes follow the
codes under search, so its impedance moves while calibration runs.

Training
--------

A write of 1 to CONTROL bit 1 starts the training. The logic reads the four mean
optical levels through the monitor port (mon_sel, mon_value, mon_valid) and forms
the three optical eyes. When the middle eye is the largest it moves both middle
levels toward the middle of the swing, and otherwise it moves the level beside
the smallest eye. A step that lowers the smallest eye is undone. Training ends when
no step is left, after TRAIN_BUDGET steps, or at a code's end, with a flag for
each. The monitor is the model's in every run so far, and the transistor slice has
no optical monitor of its own.

A step reads the four levels, each once the monitor has answered after the change
of mon_sel or of a code, and then takes three cycles to form the eyes, order them
and decide. Training took 6 or 7 steps and 652 to 747 ck1g cycles in the logic
bench, whose monitor answers 20 cycles after a change, so a reading cost about 23
cycles. With a real monitor the training time is about four readings a
step times the monitor's response time, and TRAIN_TIMEOUT must cover one reading.

Modes
-----

The slice has no mode pins. The logic's CONTROL register selects what runs.

.. list-table::
   :header-rows: 1

   * - mode
     - entered by
     - txp, txn
     - replica
   * - reset
     - rst_n low
     - level 00, reset codes
     - off (cal_sel = 0)
   * - PRBS
     - CONTROL bit 2 set, its reset value
     - PRBS7 (x^7 + x^6 + 1), 32 bits a word
     - off
   * - idle
     - CONTROL bit 2 cleared
     - level 00
     - off
   * - calibration
     - CONTROL bit 0 written with 1
     - the codes under search
     - one path at a time
   * - training
     - CONTROL bit 1 written with 1, PRBS running
     - PRBS7 at the codes under training
     - off

After reset the slice sends PRBS7 at the reset codes. The usual start is a
calibration, then a training with PRBS running, after which the codes stay as
trained. Codes written through the registers take effect at once. A calibration
starts from the reset codes whatever was written, and a training starts from the
c10 and c01 in place.

Ports
-----

The slice:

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
   * - zo0..4, zm0..4
     - in
     - 5 each
     - coarse codes of the outer and middle sets
   * - bpo0..5, bno0..5, bpm0..5, bnm0..5
     - in
     - 6 each
     - fine codes (a higher bp code strengthens the pull-ups, a higher bn code
       weakens the pull-downs)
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

The replica takes the same coarse and fine codes, cal_sel (3 bits) and zq, and
gives out and ref to the comparator. The comparator takes inp, inn, swap, trim
(5 bits) and ck, and gives q. The logic (``kahlevel_logic``) has the ports below
besides the codes that it drives.

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - width
     - function
   * - ck1g, ck2g
     - in
     - 1 each
     - register and word clocks
   * - rst_n
     - in
     - 1
     - asynchronous reset, released in step with each clock
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, out
     - 6, 16, 1, 16
     - register port on ck1g, read data one cycle after the address
   * - msb, lsb
     - out
     - 8 each
     - PRBS7 words on ck2g
   * - cal_sel, cal_swap, cmp_trim, cmp_ck, cmp_out
     - out, in
     - 3, 1, 5, 1, 1
     - replica and comparator control
   * - mon_sel, mon_value, mon_valid
     - out, in
     - 2, 16, 1
     - optical level monitor

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - reset
     - function
   * - 0x00
     - CONTROL
     - bit 2 set
     - bit 0 starts calibration, bit 1 starts training (both self-clearing), bit 2
       enables the PRBS
   * - 0x01
     - STATUS
     - 0
     - bits 0 to 9: cal_busy, cal_done, cal_timeout, zq_open, zq_short,
       train_busy, train_done, train_timeout, train_budget_used, train_clamp
   * - 0x02, 0x03
     - CLAMP_LOW, CLAMP_HIGH
     - 0
     - one bit a search (trim, zc_o, bp_o, bn_o, zc_m, bp_m, bn_m) that ended at
       code 0 or at its top code
   * - 0x04
     - SEARCH_TIMEOUT
     - 0
     - one bit a search that used CAL_BUDGET decisions
   * - 0x05
     - CAL_WAIT
     - 16
     - ck1g cycles from a code or cal_sel change to the comparator strobe
   * - 0x06
     - CAL_BUDGET
     - 96
     - decisions a search may take
   * - 0x07
     - TRAIN_BUDGET
     - 32
     - training steps
   * - 0x08
     - TRAIN_TIMEOUT
     - 4096
     - ck1g cycles to wait for mon_valid
   * - 0x09
     - FFE
     - 6
     - post-cursor share, 2.5% a step
   * - 0x0a
     - TRAIN_STEPS
     - 0
     - steps that the last training took
   * - 0x10 to 0x15
     - ZC_O, ZC_M, BP_O, BN_O, BP_M, BN_M
     - 16, 16, 32, 32, 32, 32
     - impedance codes, written while calibration is idle, read back always
   * - 0x16, 0x17
     - C10, C01
     - 16
     - level codes, written while training is idle
   * - 0x18
     - CMP_TRIM
     - 16
     - comparator offset trim
   * - 0x19
     - CAL_PATH
     - 0
     - read only: cal_sel, cal_swap and mon_sel

Codes
-----

The lane bench runs the codes that the logic found on the model at the same
corner (``signoff sim signoff/kahlevel.toml lane``, nominal case, schematic block
tables).

.. list-table::
   :header-rows: 1

   * - corner
     - zc_o, zc_m
     - bp_o, bn_o
     - bp_m, bn_m
     - c10, c01
     - cmp_trim
   * - tt_25c
     - 16, 15
     - 28, 33
     - 38, 24
     - 12, 12
     - 15
   * - ss_100c
     - 23, 23
     - 39, 32
     - 31, 43
     - 11, 13
     - 15
   * - ff_0c
     - 10, 9
     - 30, 27
     - 40, 17
     - 12, 13
     - 15

Channel and modulator
---------------------

Every figure at the far pad is measured through the project's own channel model,
a package of about 10 mm and a board trace of about 15 mm as one coupled 100 ohm
line with 150 ps of delay (``channel/make_channel.py``, which writes
``channel/channel.sp``). Its differential insertion loss between matched ends is
0.74 dB at 1 GHz, 1.83 dB at 4 GHz and 3.0 dB at 8 GHz (analytic S21, printed by
``python3 channel/make_channel.py --print-loss``). The ladder's AC response is
checked against that S21 and its pulse response against an inverse FFT of it in
``make test``. No compliance with a standard is claimed.

.. image:: plots/channel_loss.png

Each end has 150 fF of pad and ESD on each pin. The near pad is the slice's own
``esd_pad`` and spreads with the corner's cscale, while the far pad and the
modulator's 100 ohm differential termination do not. The modulator is a
quadrature-biased Mach-Zehnder, P = (1 + sin(pi V / Vpi)) / 2, with V the far-pad
differential voltage and Vpi = 0.908 V, twice the outer swing that the lane
delivers at tt, so that the outer levels sit at +-pi/4.

Simulation conditions
---------------------

Every transistor figure comes from ngspice on the schematics (no layout exists),
with the ASAP7 BSIM-CMG models at the corner that the run names. Every net inside
a leaf cell carries a 0.15 fF wire capacitor, and the longer nets of the slice,
the clocking and the driver sides carry an estimate from their planned length. The
kit's model card has no junction section, so the wire loads stand for the
junctions too. The lane bench feeds the four clock phases through 100 ohm with
20 ps edges and the PRBS7 words of the logic through kit flip-flops clocked by
ck2g behind three kit buffers. Its far end is the project's channel model and the
modulator's pads and 100 ohm termination. The 127 symbols are split into three
runs from one shared operating point, each with its own warm-up, and integrated
with Gear's rule at a 2.25 ps maximum step under KLU.

The model (``doc/model.rst``) is built from block simulations at the same corner.
ngspice's devices are silent in transient, so the model carries an assumed random
jitter of 0.3 ps rms and an assumed noise of 0.5 mV rms at the far pad, and the
modulator's Vpi is 0.908 V at every corner, twice the outer swing at tt.

Measured figures
----------------

The source column says whether a figure comes from the schematic (ngspice) or the
model. Every figure comes from the CI run of commit 7784b64 (``.ci/run`` on a clean
clone, whose ``signoff run`` runs each bench at each corner). The lane figures come from its lane
bench at the corner named (127 PRBS7 symbols, 254 bits, checked at the far pad). 254 bits prove
no low error rate, they show that the lane carries the pattern. The other benches
are those of the same configuration: ``driver``, ``serializer``, ``calibration``
and ``model``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_25c
     - ss_100c
     - ff_0c
     - limit
     - run, source
   * - bit errors at the far pad
     - 0 of 254
     - 0 of 254
     - 0 of 254
     - 0
     - lane, schematic
   * - worst eye width
     - 0.623 UI
     - 0.609 UI
     - 0.636 UI
     - 0.45 UI at ss
     - lane, schematic
   * - eye widths, lower, middle, upper
     - 0.623, 0.700, 0.676 UI
     - 0.609, 0.688, 0.654 UI
     - 0.636, 0.696, 0.678 UI
     - 
     - lane, schematic
   * - eye heights, lower, middle, upper
     - 137, 125, 137 mV
     - 123, 120, 127 mV
     - 147, 130, 149 mV
     - 
     - lane, schematic
   * - outer swing at the far pad
     - 0.452 Vppd
     - 0.430 Vppd
     - 0.476 Vppd
     - 0.36 Vppd at ss
     - lane, schematic
   * - electrical RLM at the far pad, trained codes
     - 92.7%
     - 95.0%
     - 91.6%
     - 
     - lane, schematic
   * - energy, slice with clock buffers, replica and comparator idle
     - 0.305 pJ/bit
     - 0.270 pJ/bit
     - 0.357 pJ/bit
     - 0.6 pJ/bit at tt
     - lane, schematic
   * - latency, word flip-flops to far pad
     - 947 ps
     - 987 ps
     - 924 ps
     - 
     - lane, schematic
   * - largest difference from the model, eye heights and widths
     - 9.4%
     - 13.9%
     - 7.7%
     - 20%
     - lane, schematic and model
   * - model Vpi over the outer swing at the far pad
     - 2.01
     - 
     - 
     - 1.94 to 2.06 at tt
     - lane, schematic and model
   * - worst eye, every wire load doubled
     - 
     - 0.576 UI
     - 
     - 0.40 UI at ss (stretch)
     - lane, schematic
   * - pad impedance, four levels of the nominal case and 8 seeds, every trim code of the worst seed
     - 50.3 to 50.8 ohm
     - 50.6 to 51.4 ohm
     - 50.1 to 50.7 ohm
     - 45 to 55 ohm
     - driver, schematic
   * - pad impedance, four levels, nominal case
     - 50.4 to 50.8 ohm
     - 50.7 to 51.3 ohm
     - 50.3 to 50.6 ohm
     - 
     - driver, schematic
   * - largest driver FET drop, nominal and seeds
     - 102 mV
     - 114 mV
     - 98 mV
     - 
     - driver, schematic
   * - middle-eye trim range, up and down, worst-impedance seed
     - 46.9%, 50.1%
     - 38.5%, 41.1%
     - 56.8%, 60.7%
     - 25% each
     - driver, schematic
   * - electrical RLM at the linear trim codes, worst-impedance seed
     - 99.53%
     - 99.80%
     - 99.45%
     - 95% (stretch)
     - driver, schematic
   * - set impedance at zc = 31 and at zc = 0 (outer pull-up, fine codes at their ends)
     - 34.5, 106 ohm
     - 41.7, 130 ohm
     - 28.7, 88 ohm
     - 
     - driver, schematic
   * - pre-driver edge at the unit gates (20-80%)
     - 6.2 ps
     - 8.8 ps
     - 5.0 ps
     - 10 ps at ss (budget)
     - driver, schematic
   * - calibrated fine codes at a range end, nominal and 8 seeds
     - 0
     - 0
     - 0
     - 0
     - driver, model on block tables
   * - serializer errors, main and post-cursor
     - 0, 0 of 15
     - 0, 0 of 15
     - 0, 0 of 15
     - 0
     - serializer, schematic
   * - worst retiming setup and hold margin
     - 63.9, 56.0 ps
     - 66.4, 55.6 ps
     - 63.3, 41.6 ps
     - 15 ps each
     - serializer, schematic
   * - serializer deterministic jitter, peak to peak
     - 1.6 ps
     - 0.9 ps
     - 1.1 ps
     - 
     - serializer, schematic
   * - decode MSB to LSB skew
     - 1.3 ps
     - 0.35 ps
     - 0.87 ps
     - 2 ps (budget)
     - serializer, schematic
   * - settling after a code or cal_sel step
     - 4.0 ns
     - 6.7 ns
     - 3.4 ns
     - 16 ns (CAL_WAIT)
     - calibration, schematic
   * - replica current with cal_sel = 0
     - 2.0 uA
     - 31 uA
     - 0.75 uA
     - 100 uA
     - calibration, schematic
   * - comparator offset and trim step at VDD/2
     - 0.13, 1.70 mV
     - 0.38, 2.04 mV
     - 0.38, 1.48 mV
     - 
     - calibration, schematic
   * - nearest search crossing to a range end
     - 15.2 codes
     - 7.6 codes
     - 9.5 codes
     - 
     - calibration, schematic
   * - wrong window decisions, zq in place, open, shorted
     - 0
     - 0
     - 0
     - 0
     - calibration, schematic
   * - optical RLM after training, worst of nominal and 8 seeds
     - 99.12%
     - 99.51%
     - 99.91%
     - 95%
     - model
   * - optical RLM of the IBIS-AMI model, nominal
     - 99.23%
     - 99.69%
     - 99.53%
     - 
     - model (pyibis-ami)

The driver bench runs the nominal case and eight mismatch seeds, each with a 15 mV
sigma threshold offset on every transistor instance and the codes that the logic
found on the model for that seed. The seed whose four levels lie furthest from
50 ohm also runs every trim code, and the trim range and the linear RLM come from
it. The logic bench runs its cases on the model with no failure, and the Icarus
reset test finds no unknown output after reset.

The far-pad eyes below come from the lane bench of the CI run of commit 7784b64
(schematic), as the bench writes them at each corner; ``make lane`` writes the one at tt_25c.

Far-pad eye at tt_25c:

.. image:: plots/eye_tt.png

Far-pad eye at ss_100c:

.. image:: plots/eye_ss.png

Far-pad eye at ff_0c:

.. image:: plots/eye_ff.png

Training at tt_25c (model bench of the CI run of commit 7784b64, nominal case, model, as ``make training-trace`` writes it):

.. image:: plots/training_trace.png

Logic implementation
--------------------

The logic goes through the kit's stock OpenROAD flow for ASAP7 by one script
(``flow/run.sh``): synthesis on the slow Liberty, a 25 % floorplan with two sites
of padding beside each cell, placement, a clock tree for each of ck2g and ck1g,
timing repair on the slow and fast Liberty together, then global and detailed
routing. The constraints (``flow/kahlevel_logic.sdc``) hold ck2g at 500 ps and
ck1g at 1,000 ps with a 5 % derate early and late on cells and nets. msb and lsb
are timed against the falling edge of ck2g, at which the 2:1 muxes take them; the
mux2 capture window (bench ``mux2_window``, schematic) needs them 19.4 ps ahead of
that edge at ss_100c and lets them change 10 ps before it at ff_0c, and the
constraints add 10 ps on each side for the ck2g wire. The register bus comes from
outside registers on ck1g with a 20 ps minimum input delay. cmp_out and mon_valid
pass two-flop synchronizers, and mon_value is read only once mon_valid has passed
its synchronizer, so all three are false paths.

CI runs the script to global routing (bench ``flow``), and ``make flow`` runs the
same script through detailed routing and extraction. Each times its result one
corner at a time, the global route with the parasitics that OpenROAD estimates
from its routes and the detailed route with the flow's extracted parasitics. The
detailed route costs about 33 CPU minutes (12 minutes of wall time on 6 threads),
which CI cannot carry twice, once for the rows and once for the hold-repair fault
(the note ``flow-run-time``). The make flow column is the run of commit
ae9df77 and the CI column the CI run of commit 7784b64, both of the same flow
script and constraints. The global route's parasitics are an estimate, and its
setup slack at ss sits about 26 ps below the extracted route's.

.. list-table::
   :header-rows: 1

   * - figure
     - CI (global route)
     - make flow (detailed route)
     - limit
   * - ck2g, ck1g period
     - 0.5 ns, 1.0 ns
     - 0.5 ns, 1.0 ns
     - 0.5 ns, 1.0 ns
   * - derate, early and late
     - 5 %
     - 5 %
     - 5 %
   * - setup slack, slow / fast
     - 13.6 / 112.4 ps
     - 39.5 / 117.6 ps
     - 0
   * - hold slack, slow / fast
     - 27.7 / 16.4 ps
     - 37.7 / 16.6 ps
     - 0
   * - route violations
     - 0 (global router overflow)
     - 0 (detailed router)
     - 0
   * - cell area without taps and fill
     - 516 um2, 29 % of the core
     - 516 um2, 29 % of the core (4,055 cells)
     -

Beyond the locked corners
-------------------------

The block benches were also run at the crossings that the specification's ranges
allow (ss at 0 °C, ff at 100 °C and 0.665 V, the passives at -15 % with ss and
+15 % with ff, and skewed clocks at ss), outside CI, by ``make crossed`` (serializer,
driver and calibration benches, schematic). Every row was met where it was
measured, except at ss and 0 °C, where the calibration bench stops (below), and
``doc/crossed_corners.rst`` has the tables.

With every wire load doubled the lane carries PRBS7 without error at the three
corners, with its worst eye at 0.554 UI (tt), 0.576 UI (ss) and 0.588 UI (ff), and
every serializer retiming stage keeps at least 55 ps (``make wires``, lane and
serializer benches, schematic, made with the lane decks' earlier 1 Gohm node shunt;
the CI run above gives 0.576 UI at ss on the present decks). At three times the estimate
the serializer fails at ss (``doc/wire_study.rst``, ``make wire-scan``).

.. image:: plots/wire_margin.png

The model's bathtub at ss_100c (``make bathtub``) gives the worst eye 0.554 UI
wide at 1e-12, an estimate with an assumed 0.3 ps rms of random jitter and
0.5 mV rms of noise at the far pad (``doc/model.rst``).

.. image:: plots/bathtub_ss.png

Limitations
-----------

- Every figure is pre-layout: schematics with estimated wire loads, and no
  extracted parasitics. The lane carries PRBS7 at twice the wire-load estimate and
  the serializer fails at three times (``doc/wire_study.rst``).
- The quarter-rate phases need a duty cycle close to 50 %. A window of the mux4
  opens on one phase's rising edge and closes on the previous phase's falling
  edge, so each 1 % of duty error moves rising outputs against falling ones by
  about 2.5 ps. At 48 % and 52 % the decode's MSB to LSB skew reached
  5.1 and 5.4 ps at ss_100c, against the 2 ps that the eye-width budget holds for
  it (serializer bench, schematic, ``make crossed``). The serializer's rows were
  met in both runs.
- At ss and 0 °C, outside the three corners of CI, the comparator takes 1.61 ns to
  decide 1 mV at 0.17 V of common mode, against the 1 ns for which the logic holds
  cmp_ck high, so the calibration bench stops there and its rows are not judged.
  Every comparison that calibration makes sits at 0.3 V of common mode or above
  and decides in under 0.2 ns at that crossing. A PMOS or complementary input pair
  would serve the lower common mode.
- A driver FET drops up to 114 mV at ss_100c (worst of the nominal case and the
  mismatch seeds, driver bench), somewhat above the 0.1 V that the ballast
  resistors were sized for. The impedance rows are met at every level and trim
  code.
- 254 bits at each corner show that the lane carries the pattern and prove no low
  error rate. ngspice's devices are silent in transient, so every error-rate
  figure is a model estimate with the jitter and noise that it assumes.
- The optical monitor of training is the model's. The slice has no monitor of
  its own.
