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
latency. The lane ran from all four start states of the two dividers at tt_25c
(``make lane-startup`` and ``make lane-mixed-start``, schematic). In the two states
in which the dividers start apart, ck1g starts in the other phase against ck2g, and
the lane at commit 10980a0 gave no bit error in 254 with a worst eye of 0.621 UI in
both, as in the CI run's state.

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

A write of 1 to CONTROL bit 0 starts the calibration while training is idle. The
FSM first trims the comparator's offset, then compares zq with both window
thresholds at the reset codes, and then searches zc_o, bp_o, bn_o, zc_m, bp_m and
bn_m in turn, each once with the comparator inputs straight and once swapped. A
coarse code is searched only in its pull-up step and then frozen.

Every decision waits CAL_WAIT cycles of ck1g after a code or cal_sel change, then
strobes the comparator five times and takes the majority. Each strobe is one cycle
high and three low, because the comparator's hold capacitors take up to 1.3 ns
(ss) to recharge through the ladder after a decision. A decision therefore takes
CAL_WAIT plus 21 cycles, 37 cycles at the reset value. The reset CAL_WAIT of 16
cycles (16 ns) is more than twice the 7.6 ns of settling that the calibration
bench measures at ss_100c with zq's package and board capacitance (measured
figures).

A search moves its code one step a decision until the decision changes sign. It
then goes on stepping by its decisions around the crossing for 144 more steps, and
its result is the mean code of the last 128 of them, rounded down. The first 16 are
left out because noise can bring the first sign change early. Each fine result is
the mean of the straight and swapped searches, which cancels the comparator's
residual offset. With a clean comparator the tracking alternates between the two
codes of the crossing, and the result is the lower one. A search that finds its
crossing thus takes at least 146 decisions, and a calibration without a clamp at
least 1,900, which is at least 70 us at the reset CAL_WAIT (by count from the FSM).
In the CI run of commit c491aed calibration kept the logic busy for 74,000 ck1g
cycles at tt (logic bench), 75,813 at ss and 73,408 at ff (model bench, corner
cases normal_ss and normal_ff), that is 73 to 76 us at 1 GHz, and for 70,707 to
72,298 cycles in the logic bench's cases with a comparator offset at tt.

With zq open or shorted the window check fails, and calibration ends with the
time-out flag and the reset codes. A search that reaches an end code before its
first sign change stops there with its clamp flag and enters the mean as half a
step above that code. A search that needs more than CAL_BUDGET steps before its
first sign change ends the calibration with its time-out flag and the reset codes.
The driver's own codes follow the codes under search, so its impedance moves while
calibration runs.

Comparator noise reaches every strobe. A fine step moves the comparator input by
only 0.10 to 0.29 mV at tt and ss, so 1 mV rms of noise spans several fine steps.
The majority vote takes out most single wrong decisions, and the mean over 128
tracking steps averages what the vote lets through, so a wrong decision moves the
result by a fraction of a code instead of ending the search. Noise can still move
a coarse code by one where its crossing lies close to a coarse step, and the fine
code then takes up the difference. A comparator whose decision arrives one strobe
late hands the first vote of each decision the last strobe of the decision before,
and the other four votes read the present code.

Three corner cases of the logic bench check both, at tt_25c in the logic bench and
at every corner in the model bench (comparator_noise_1mv and comparator_noise_3mv
with 1 mV and 3 mV rms of noise at the comparator input and noise seed 1, and
comparator_late with every decision one strobe late). With noise, calibration must
end done without its time-out flag, and the fine codes should lie within two steps
of those that an ideal comparator picks at the coarse codes found, a goal whose
miss the bench lists. With a late decision, calibration must end, and either land
within two fine steps of the clean codes or raise a flag. In the CI run of commit
c491aed (logic bench at tt, model bench at ss and ff) the largest distance of a fine
code from an ideal comparator's was 0, 1 and 1 steps at tt, ss and ff with 1 mV,
and 2, 1 and 1 steps with 3 mV, and a late decision gave the clean codes with no
flag at every corner. With one
strobe a decision and no tracking the same cases had ended 3 to 19 steps away, and
a late decision had ended in the time-out flag.

Training
--------

A write of 1 to CONTROL bit 1 starts the training while calibration is idle, with
PRBS running. Training reads the four mean optical levels through the monitor port
in level order 0 to 3, forms each eye as the level above it arrives, and keeps the
smallest and the second smallest of the three eyes. The transistor slice has no
optical monitor of its own, and the monitor in every run so far is the model's.

The first set of readings is taken at the codes in place, which become the best
codes. Training then tries the eight neighbours of the best codes, that is every
move of c10, c01 or both by one code, including the shift moves that take both
codes the same way. A neighbour is kept as the new best when its smallest eye is
larger, or equal with a larger second smallest eye. The tie-break lets the search
leave a point where two eyes are equal and only a move of both codes helps, and
since every kept step raises this order the search cannot cycle. After a kept step
the same direction is tried first, then the directions on either side of it,
widening by one direction each way in turn. A neighbour outside the code range
counts as rejected without a reading. The FSM does one subtraction, one pair of
17-bit compares or one code step in a cycle.

Training stops when every neighbour has been rejected (seven after a kept step,
because the way back is known to be worse) or after TRAIN_BUDGET kept steps, and
leaves the best codes in place. TRAIN_STEPS holds the kept steps of the last
training, train_budget_used says that it stopped at its budget, and train_clamp
that it ended with c10 or c01 at 0 or 31. From codes far from the best ones, such
as c10 = c01 = 0, the reset TRAIN_BUDGET can run out before the best codes are
reached (train_budget_used), so training starts from the reset codes or from codes
trained before.

Each reading is a four-phase handshake with a tag:

1. The logic sets mon_sel and a new mon_tag, one higher for every request, and
   raises mon_req a cycle later.
2. The monitor answers with mon_value and the echo of the request on mon_ack_sel
   and mon_ack_tag, then raises mon_ack.
3. The logic takes mon_value when mon_ack, through two flops, is high with an echo
   equal to the request, and drops mon_req.
4. The monitor drops mon_ack, and the logic waits for mon_ack low before the next
   request.

An acknowledge whose echo differs is let go and the level is asked for again under
a new tag, so a late answer to an earlier request is never taken. The codes,
mon_sel and mon_tag hold still while mon_req is high. Each reading has
TRAIN_TIMEOUT cycles of ck1g for the wait for mon_ack low, the request and any
repeated request. When they run out, training drops mon_req, restores the codes that
it started from and ends busy without done, with monitor_timeout set until the next
accepted training start.

The logic bench's monitor runs on its own 1.3 ns clock and holds the previous
answer on mon_value until it answers again. The bench runs the monitor cases at
tt_25c only. In the CI run of commit c491aed, with seeded latencies of 10 to 50
monitor cycles (three seeds), training ended at exactly the codes of a prompt
monitor (c10 = 10, c01 = 11) and took 2,965 to 3,283 ck1g cycles against 974 and
975 with the prompt monitor (training from c10 = c01 = 16 at the reset impedance
codes). A monitor that never answers and one that stops after 9 answers both ended
training with monitor_timeout alone in STATUS (0x0080) and the start codes restored.
A full-scale answer to a timed-out request that arrived during the next training
was let go, and that training ended at the prompt monitor's codes. From the
calibrated codes, training took 1,495 ck1g cycles at tt (logic bench), 1,171 at ss
and 911 at ff (model bench, normal cases).

The corner cases move the model's modulator off quadrature by 0, 3, 5 and 8
degrees and scale its Vpi by 0.8 and 1.2. Each compares the trained codes with the
codes whose smallest eye is the largest in a full 32 by 32 scan of the model, and a
distance of more than one code step is listed as a miss of the bench. In the same
run training ended at the scan's best codes in all 18 cases of the model bench
(three corners) and in the 6 of the logic bench at tt. At tt it ended at
c10, c01 = 8, 14 for 3 degrees, 7, 15 for 5 degrees and 4, 17 for 8 degrees
(20 kept steps), and at 8, 10 and 11, 13 for Vpi scaled by 0.8 and 1.2.

Starts
~~~~~~

The register block decides every start. A start is refused when CONTROL bits 0
and 1 are written together, or when either machine is busy or has a start pulse
in flight, which covers a second start in the very next cycle and a restart of the
machine that runs. A refused start sets start_refused in STATUS until the next
accepted start of either machine, and the refused machine's done flag reads 0
until that machine next runs. A run in progress goes on unchanged.

.. list-table::
   :header-rows: 1

   * - case (logic bench)
     - STATUS just after the refused start
     - STATUS at the end
   * - both start bits in one write, after a calibration and a training
     - 0x0400, neither machine started
     - 0x0040 after the next training
   * - training started during calibration
     - 0x0401
     - 0x0402
   * - calibration started during training
     - 0x0420
     - 0x0440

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
     - CONTROL bit 0 written with 1, training idle
     - the codes under search
     - one path at a time
   * - training
     - CONTROL bit 1 written with 1, calibration idle, PRBS running
     - PRBS7 at the codes under training
     - off

After reset the slice sends PRBS7 at the reset codes. The usual start is a
calibration, then a training with PRBS running, after which the codes stay as
trained. Codes written through the registers take effect at once while their
machine is idle, and a write during its run is ignored. A calibration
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
     - 4 GHz quadrature clocks, each phase 48 % to 52 % duty; 50 MHz or faster
       while the slice must hold its data. A quadrature error narrows the eyes:
       with ck90 and ck270 3 ps late or early the worst eye at ss_100c falls
       below 0.45 UI.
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
     - replica and comparator control, cmp_out through two ck1g flops
   * - mon_sel
     - out
     - 2
     - level to measure (0 to 3). Changes only while mon_req is low, at least one
       ck1g cycle before mon_req rises, and holds until mon_req falls.
   * - mon_tag
     - out
     - 4
     - request tag, one higher for every request, with the timing of mon_sel
   * - mon_req
     - out
     - 1
     - request. Falls on the ck1g edge that takes the value, on a wrong echo or on a
       time-out. The next request rises 3 to 4 ck1g cycles after mon_ack falls.
   * - mon_ack
     - in
     - 1
     - acknowledge, through two ck1g flops. Must stay high until the monitor sees
       mon_req low.
   * - mon_ack_sel, mon_ack_tag
     - in
     - 2, 4
     - echo of mon_sel and mon_tag of the request answered, valid when mon_ack rises
       and held until mon_ack falls
   * - mon_value
     - in
     - 16
     - optical level, 0 to 65535, with the timing of the echo. Taken 2 to 3 ck1g
       cycles after mon_ack rises.

Every reading must finish within TRAIN_TIMEOUT cycles of ck1g, counted from the
end of the previous one, or training ends with its monitor time-out.

Registers
---------

An unmapped address reads 0, and a write to a read-only register is ignored.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - reset
     - access
     - function
   * - 0x00
     - CONTROL
     - 0x0004
     - W, bit 2 RW
     - bit 0 starts calibration, bit 1 starts training (pulses, read 0), bit 2
       enables the PRBS
   * - 0x01
     - STATUS
     - 0
     - RO
     - flags, below
   * - 0x02, 0x03
     - CLAMP_LOW, CLAMP_HIGH
     - 0
     - RO
     - one bit a search (bit 0 trim, then zc_o, bp_o, bn_o, zc_m, bp_m, bn_m) that
       stopped at code 0 or at its top code
   * - 0x04
     - SEARCH_TIMEOUT
     - 0
     - RO
     - one bit a search that used CAL_BUDGET steps before its first sign change
   * - 0x05
     - CAL_WAIT
     - 16
     - RW
     - ck1g cycles from a code or cal_sel change to the comparator strobe
   * - 0x06
     - CAL_BUDGET
     - 96
     - RW, 8 bits
     - code steps a search may take before its first sign change
   * - 0x07
     - TRAIN_BUDGET
     - 32
     - RW, 8 bits
     - kept code steps a training may take
   * - 0x08
     - TRAIN_TIMEOUT
     - 4096
     - RW
     - ck1g cycles for one reading of the monitor (4.1 us at reset)
   * - 0x09
     - FFE
     - 6
     - RW, 3 bits
     - post-cursor share, 2.5% a step
   * - 0x0a
     - TRAIN_STEPS
     - 0
     - RO, 8 bits
     - kept code steps of the last training
   * - 0x10 to 0x15
     - ZC_O, ZC_M, BP_O, BN_O, BP_M, BN_M
     - 16, 16, 32, 32, 32, 32
     - RW
     - impedance codes, taken while calibration is idle, read back always
   * - 0x16, 0x17
     - C10, C01
     - 16
     - RW, 5 bits
     - level codes, taken while training is idle, read back always
   * - 0x18
     - CMP_TRIM
     - 16
     - RW, 5 bits
     - comparator offset trim, taken while calibration is idle
   * - 0x19
     - CAL_PATH
     - 0
     - RO
     - bits 2:0 cal_sel, bit 3 cal_swap, bits 5:4 mon_sel

STATUS reads as below. The calibration flags clear at the next accepted
calibration start and the training flags at the next accepted training start.

.. list-table::
   :header-rows: 1

   * - bit
     - name
     - set when
   * - 0
     - cal_busy
     - calibration runs
   * - 1
     - cal_done
     - calibration ended with every search done, clamped or not. Reads 0 after a
       refused calibration start until calibration next runs.
   * - 2
     - cal_timeout
     - calibration ended at the reset codes (zq outside its window, or a search over
       CAL_BUDGET)
   * - 3, 4
     - zq_open, zq_short
     - the zq window check found zq open or shorted
   * - 5
     - train_busy
     - training runs
   * - 6
     - train_done
     - training ended at its best codes. Reads 0 after a refused training start until
       training next runs.
   * - 7
     - monitor_timeout
     - a reading ran out of TRAIN_TIMEOUT, and training ended at its start codes
   * - 8
     - train_budget_used
     - training stopped after TRAIN_BUDGET kept steps
   * - 9
     - train_clamp
     - training ended with c10 or c01 at 0 or 31
   * - 10
     - start_refused
     - a start was refused, until the next accepted start of either machine
   * - 15:11
     -
     - read 0

Reset
-----

rst_n clears the two reset synchronizers at once, one on each clock, and each
releases its clock's logic on the second clock edge after rst_n rises. Only the
flops that drive outputs of the logic take the reset asynchronously, so every
output holds its reset value from the moment rst_n falls, before any clock edge.
The rest of the control state takes a synchronous reset, and data registers take
none, because each is loaded before it is read.

.. list-table::
   :header-rows: 1

   * - output
     - value during reset
   * - msb, lsb
     - 0 (level 00)
   * - reg_rdata
     - 0
   * - zc_o, zc_m
     - 16
   * - bp_o, bn_o, bp_m, bn_m
     - 32
   * - c10, c01, cmp_trim
     - 16
   * - ffe
     - 6
   * - cal_sel, cal_swap, cmp_ck
     - 0
   * - mon_sel, mon_req, mon_tag
     - 0

The register bus is ignored in reset and must be driven idle from the release on.
cmp_out and the monitor inputs are ignored while calibration and training are idle.
The PRBS word register loads zero while the generator is stopped or in reset, so
level 00 goes out until the first word.

The Icarus reset test (bench ``reset``) starts with rst_n unknown and pulls it low
at 1 ns with the clocks stopped, with X on the register bus, cmp_out and the monitor
inputs. It samples every output bit once before any clock edge, then 100 ps after
every ck2g edge for 8 ck1g cycles in reset with the clocks running, and for 72 ck1g
cycles after the release. After the release the bus is idle and known, and from the
fourth ck1g cycle its address steps through all 64 registers, so that every readable
flag passes reg_rdata. cmp_out and the monitor inputs stay X throughout. The row
reset_unknowns counts the output bits seen X or Z in any sample, and reset_outputs
the bits examined (96 bits in 321 samples, none unknown, in the reset bench of the
CI run of commit c491aed). The test's own unit tests
apply three planted bugs to a copy of the logic (msb and lsb on a synchronous
reset, cal_swap with no reset, and calibration's done flag with no reset), and each
leaves unknown outputs.

Logic benches
-------------

The logic bench is Verilator around the model through DPI, with 29 self-checking
cases: the registers, PRBS7 at both divider phases, the start arbitration,
calibration at the corner and with a tight range, zq open and shorted, comparator
offsets within and beyond the trim range, a search over its budget, the comparator
cases, the monitor cases and the modulator cases. It runs at tt_25c, builds its own
chain there (replica, calibration, block tables and params) and runs every case on
those params. The model bench runs the twelve corner cases at every corner on the
params of its own chain and prints logic_failures, logic_cases and logic_misses
(rows logic_corner_failures and logic_corner_cases). The parameter files in
``tests/cases/model`` are test inputs of the model's unit tests and feed no bench.

A goal that the design does not reach is listed as a miss and does not count as a
failure. The two goals are the fine codes under comparator noise (within two steps
of an ideal comparator's) and the trained codes off quadrature (within one step of
the scan's best). In the CI run of commit c491aed the logic bench's 29 cases gave
no failure and no miss, and so did the model bench's 12 corner cases at each of
the three corners.

Two planted faults aim at the logic and fail logic_failures. calibration_timeout
keeps the time-out flag low when calibration gives up. monitor_no_handshake takes
mon_value in the cycle after mon_req rises instead of waiting for the acknowledge.
In the CI run of commit 10980a0 calibration_timeout failed 3 checks (zq_open,
zq_short and search_budget ended without the time-out flag), and
monitor_no_handshake failed 18 checks in 11 of the 29 cases: every monitor case,
four cases that train after a calibration, and a start of calibration during
training.

Codes
-----

The lane bench runs the codes that the logic found on the model at the same
corner (``signoff sim signoff/kahlevel.toml lane``, nominal case, schematic block
tables). The codes below are those of the CI run of commit 4080b41, from the lane
bench's chain at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - zc_o, zc_m
     - bp_o, bn_o
     - bp_m, bn_m
     - c10, c01
     - cmp_trim
   * - tt_25c
     - 16, 13
     - 29, 32
     - 35, 26
     - 12, 13
     - 15
   * - ss_100c
     - 23, 21
     - 39, 32
     - 27, 46
     - 10, 13
     - 15
   * - ff_0c
     - 10, 7
     - 30, 27
     - 36, 21
     - 13, 13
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

Supply
------

The slice takes one 0.7 V supply. It carries its own decoupling, a cell of FinFET
gate capacitors of about 1.2 nF: 400 pF straight across the rails, for the edges,
and 800 pF behind 0.71 ohm, which damps the resonance with the package. The cell
holds 12.5 million fins, about 0.018 mm2 at the kit's fin and gate pitches before
taps and straps. The lane bench feeds the slice through this package and bump model:

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - package and bumps, VDD and VSS each
     - 50 mohm, 0.3 nH
   * - decoupling in the slice, undamped
     - 400 pF
   * - decoupling in the slice, damped
     - 800 pF behind 0.71 ohm
   * - impedance at the slice, peak
     - 1.51 ohm near 200 MHz
   * - impedance at the slice, 8 GHz and 16 GHz
     - 0.050 and 0.025 ohm

The slice's current moves with the pattern between about 11 and 23 mA, because the
middle levels draw more than the outer ones, and an SST driver's levels follow the
supply. The droop at the slice and its cost to the eye are in the measured figures.
A first cut with 300 pF of decoupling left the worst eye at ss_100c at 0.426 UI,
against 0.497 UI with 1.2 nF and 0.532 UI from an ideal supply (lane bench runs
named in ``doc/notes/lane-supply-network.md``, schematic).

Simulation conditions
---------------------

Every transistor figure comes from ngspice on the schematics (the slice has no
layout), with the ASAP7 BSIM-CMG models at the corner that the run names. Every net inside
a leaf cell carries a 0.15 fF wire capacitor, and the longer nets of the slice,
the clocking and the driver sides carry an estimate from their planned length. The
kit's model card has no junction section, so every FinFET also carries a gate load
of 0.017 fF a fin, a drain load of 0.005 fF a fin and a drain-to-gate load of
0.012 fF a fin, taken from the kit's extracted standard cells, with the wire loads
scaled by the corner's cscale and by wirescale. The lane bench feeds the four clock phases through 100 ohm with
20 ps edges and the PRBS7 words of the logic through kit flip-flops clocked by
ck2g behind three kit buffers. Its far end is the project's channel model and the
modulator's pads and 100 ohm termination. The slice's VDD and VSS reach the
bench supply through 50 mohm and 0.3 nH each, for the package and the slice's
share of flip-chip bumps, and the slice carries its own decoupling (Supply). The
bench checks pattern symbols 8 to 134, one period of PRBS7. Since 127 is 3 mod 4,
each pattern symbol comes round on each of the four quarter-rate lanes, and the
pattern meets the lanes in four alignments over 508 symbols, of which the bench
checks one. The 127 symbols are split into two runs from one shared operating
point, each with its own warm-up, and integrated with Gear's rule at a 2.25 ps
maximum step under KLU (2 ps for a run that loses its step at 2.25 ps under both
solvers). Each run
starts with the package carrying the running slice's mean current, which a short
deck of the same bench measures, and a bench load draws the difference until the
first checked symbol reaches the driver, so the package's resonance is not rung
by the start.

The model (``doc/model.rst``) is built from block simulations at the same corner.
ngspice's devices are silent in transient, so the model carries an assumed random
jitter of 0.3 ps rms and an assumed noise of 0.5 mV rms at the far pad, and the
modulator's Vpi is 0.908 V at every corner, twice the outer swing at tt. Beyond the
nominal case the model bench runs eight mismatch seeds.

- Each seed carries its own driver levels. The driver bench's level deck runs at the
  seed's calibrated codes with the seed's own draws (c10 = c01 = 16), and the model
  moves each of the four main levels so that it gives the measured level at those
  codes. The trim steps and the tap share stay nominal, and both sides of the pair
  take the one side measured. Seeds that calibrate one coarse step lower drive their
  outer levels 1.6 to 2.4 mV further out. With their own levels the worst seed's
  trained optical RLM came to 99.21 % at tt_25c (seed 6), 99.71 % at ss_100c
  (seed 3) and 98.91 % at ff_0c (seed 6), in the model bench of the CI run of
  commit c491aed.
- model_sigma reads the sigma that the seeds' decks were drawn with from the notes
  in the flattened decks, and the bench fails unless the sample sigma of the draws
  agrees with it within four standard errors. In the same run the draws gave
  14.88 mV over 18,104 values of replica, comparator and driver (printed as
  sigma_vth_sample_mv), the same at every corner because they depend on the seeds
  alone. model_seeds counts the seeds that gave levels and ran, 8 at every corner.
- Each of the 12 transitions carries its own delay through the decodes, the
  pre-drivers, both driver sides and the pads, measured at the corner and the
  calibrated codes and kept less the mean of the 12. The steps 0 to 1 and 3 to 2,
  where the LSB rises while the MSB is held, come 3.2 to 4.0 ps after the mean,
  because the decode's outer line falls late there and the outer legs hold the pad
  while the middle legs are already on (lane bench chains of the CI run of commit
  c491aed). Without these delays the model's outer eyes read 6 to 14 % high. On
  the transistor waveforms of the ``signoff run`` of commit f9ea127 the model's
  largest eye error against the lane went from 9.41, 13.87 and 7.69 % to 6.92,
  4.60 and 5.56 % at tt_25c, ss_100c and ff_0c, and one lane run at ss_100c at the
  codes trained with the delays gave 3.84 %. In the CI run of commit c491aed,
  where every lane runs the codes trained with the delays, the error was 6.79,
  4.22 and 5.59 %.
- The IBIS-AMI model's GetWave launches every edge with the core's offsets (4:1 slot,
  MSB to LSB skew and transition delay). The AMI file declares Tx_Dj of 0.78, 0.37
  and 0.55 ps and Tx_DCD of 0.56, 0.15 and 0.34 ps at tt_25c, ss_100c and ff_0c,
  from the serializer's DJ runs in the same chains, typed into the file, so a
  rebuild does not refresh them. AMI_Init is linear, blind to c10 and c01 and to the
  edge offsets, so statistical results are no guide to training (model document,
  IBIS-AMI model).

Measured figures
----------------

The source column says whether a figure comes from the schematic (ngspice) or the
model. Every figure comes from the CI run of commit 4080b41 (``.ci/run`` on a clean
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
     - 0.539 UI
     - 0.498 UI
     - 0.569 UI
     - 0.45 UI at ss
     - lane, schematic
   * - eye widths, lower, middle, upper
     - 0.539, 0.641, 0.622 UI
     - 0.498, 0.611, 0.554 UI
     - 0.569, 0.653, 0.647 UI
     - 
     - lane, schematic
   * - eye heights, lower, middle, upper
     - 140, 116, 140 mV
     - 127, 108, 125 mV
     - 150, 121, 147 mV
     - 
     - lane, schematic
   * - outer swing at the far pad
     - 0.461 Vppd
     - 0.441 Vppd
     - 0.481 Vppd
     - 0.36 Vppd at ss
     - lane, schematic
   * - electrical RLM at the far pad, trained codes
     - 89.0%
     - 89.3%
     - 87.6%
     - 
     - lane, schematic
   * - energy, slice with clock buffers, replica and comparator idle
     - 0.446 pJ/bit
     - 0.414 pJ/bit
     - 0.496 pJ/bit
     - 0.6 pJ/bit at tt
     - lane, schematic
   * - latency, word flip-flops to far pad
     - 1002 ps
     - 1070 ps
     - 960 ps
     - 
     - lane, schematic
   * - largest difference from the model, eye heights and widths
     - 6.7%
     - 6.7%
     - 8.3%
     - 20%
     - lane, schematic and model
   * - model Vpi over the outer swing at the far pad
     - 1.97
     - 
     - 
     - 1.94 to 2.06 at tt
     - lane, schematic and model
   * - worst eye, every wire load doubled
     - 
     - fails: at wirescale 2, which also doubles the per-fin device loads, the
       lane does not carry PRBS7
     - 
     - 0.40 UI at ss (stretch)
     - lane, schematic
   * - worst eye, every phase at 48 % duty, ck90 and ck270 3 ps late
     - 
     - 0.479 UI on the lane bench's one alignment of the pattern on the four
       lanes; over every alignment below 0.45 UI, so the row is not met
     - 
     - 0.45 UI at ss (project row)
     - lane, schematic
   * - supply droop at the slice, checked symbols
     - 6.9 mV
     - 6.5 mV
     - 7.0 mV
     - 
     - lane, schematic
   * - pad impedance, four levels and the end trim states of the nominal case and 8 seeds, every trim code of the nominal case and the worst seed
     - 50.4 to 50.9 ohm
     - 50.6 to 51.5 ohm
     - 50.1 to 50.7 ohm
     - 45 to 55 ohm
     - driver, schematic
   * - pad impedance, four levels, nominal case
     - 50.4 to 50.7 ohm
     - 50.7 to 51.3 ohm
     - 50.3 to 50.6 ohm
     - 
     - driver, schematic
   * - largest driver FET drop, nominal and seeds
     - 102 mV
     - 115 mV
     - 99 mV
     - 
     - driver, schematic
   * - middle-eye trim range, up and down, worst-impedance seed
     - 70.4%, 75.2%
     - 57.9%, 61.9%
     - 85.7%, 91.6%
     - 25% each
     - driver, schematic
   * - middle-eye move of one level alone, up and down, worst of nominal and 8 seeds
     - 35.1%, 37.5%
     - 28.4%, 30.5%
     - 42.5%, 45.4%
     - 25% each
     - driver, schematic
   * - electrical RLM at the linear trim codes, worst-impedance seed
     - 99.44%
     - 99.49%
     - 98.85%
     - 95% (stretch)
     - driver, schematic
   * - set impedance at zc = 31 and at zc = 0 (outer pull-up, fine codes at their ends)
     - 34.5, 106 ohm
     - 41.7, 130 ohm
     - 28.7, 88 ohm
     - 
     - driver, schematic
   * - pre-driver edge at the unit gates (20-80%)
     - 6.1 ps
     - 9.5 ps
     - 4.5 ps
     - 10 ps (project row)
     - driver, schematic
   * - level-dependent delay, outer against middle set gate nets
     - 1.41 ps
     - 1.52 ps
     - 1.55 ps
     - 2 ps (project row)
     - driver, schematic
   * - pull-up to pull-down gate skew of a unit
     - 0.86 ps
     - 0.97 ps
     - 0.90 ps
     - 1 ps (project row)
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
     - 66.9, 54.3 ps
     - 68.0, 50.9 ps
     - 66.0, 40.1 ps
     - 15 ps each
     - serializer, schematic
   * - serializer deterministic jitter, peak to peak
     - 2.3 ps
     - 2.7 ps
     - 2.0 ps
     - 
     - serializer, schematic
   * - decode MSB to LSB skew
     - 2.14 ps
     - 2.31 ps
     - 1.80 ps
     - 2 ps (budget)
     - serializer, schematic
   * - mux4 rising against falling output, mean offset
     - -2.06 ps
     - -2.09 ps
     - -1.77 ps
     - 
     - serializer, schematic
   * - settling after a code or cal_sel step
     - 4.6 ns
     - 7.6 ns
     - 3.5 ns
     - 16 ns (CAL_WAIT)
     - calibration, schematic
   * - replica current with cal_sel = 0
     - 2.1 uA
     - 33 uA
     - 0.78 uA
     - 100 uA
     - calibration, schematic
   * - comparator offset and trim step at VDD/2
     - 0.125, 1.09 mV
     - 0.125, 1.26 mV
     - 0.125, 0.99 mV
     - 
     - calibration, schematic
   * - comparator 1 mV decision at the lowest common mode with zq in place
     - 0.14 ns at 0.29 V
     - 0.19 ns at 0.27 V
     - 0.10 ns at 0.31 V
     - 0.9 ns (project row)
     - calibration, schematic
   * - nearest search crossing to a range end
     - 13.1 codes
     - 7.6 codes
     - 7.3 codes
     - 
     - calibration, schematic
   * - wrong window decisions, zq in place, open, shorted
     - 0
     - 0
     - 0
     - 0
     - calibration, schematic
   * - optical RLM after training, worst of nominal and 8 seeds
     - 99.47%
     - 99.04%
     - 98.66%
     - 95%
     - model
   * - optical RLM of the IBIS-AMI model, nominal
     - 99.50%
     - 99.14%
     - 98.81%
     - 
     - model (pyibis-ami)

The driver bench runs the nominal case and eight mismatch seeds, each with a 15 mV
sigma threshold offset on every transistor instance and the codes that the logic
found on the model for that seed. Every case also runs the four end trim states
(c10 or c01 at 0 or 31, the other at 16), and the nominal case and the seed whose
four levels lie furthest from 50 ohm run every trim code. The one-level trim figures
are the worst of the nine cases, and the trim range and the linear RLM come from the
worst-impedance seed (seed 5 at tt_25c and ss_100c, seed 3 at ff_0c). In the same run the logic bench
ran its 29 cases with no failure, and the reset test found no unknown output
(Reset, Logic benches).

The far-pad eyes below come from the lane bench of the CI run of commit 4080b41
(schematic), as the bench writes them at each corner. ``make lane`` writes the one
at tt_25c.

Far-pad eye at tt_25c:

.. image:: plots/eye_tt.png

Far-pad eye at ss_100c:

.. image:: plots/eye_ss.png

Far-pad eye at ff_0c:

.. image:: plots/eye_ff.png

Training at tt_25c (model bench of the CI run of commit c491aed, nominal case, model, as ``make training-trace`` writes it):

.. image:: plots/training_trace.png

Logic implementation
--------------------

The logic goes through the kit's stock OpenROAD flow for ASAP7 by one script
(``flow/run.sh``): synthesis on the slow Liberty, a floorplan at 35 % utilization
with a placement density of 0.65 and two sites of padding beside each cell,
placement, a clock tree for each of ck2g and ck1g, timing repair on the slow and
fast Liberty together, global and detailed routing, fill and extraction. The
constraints (``flow/kahlevel_logic.sdc``) hold ck2g at 500 ps and ck1g at
1,000 ps with a 5 % derate early and late on cells and nets. msb and lsb are timed
against the falling edge of ck2g, at which the 2:1 muxes take them. The mux2
capture window (bench ``mux2_window``, schematic) needs them 19.4 ps ahead of that
edge at ss_100c and lets them change 10 ps before it at ff_0c, and the constraints
add 10 ps on each side for the ck2g wire. The register bus comes from outside
registers on ck1g with a 20 ps minimum input delay. cmp_out and mon_ack enter
two-flop synchronizers, and mon_value, mon_ack_sel and mon_ack_tag are read only
while the synchronized acknowledge is high, so all of them are false paths.

The flow bench (``flow``) runs the script through detailed routing and extraction
on half of the machine's online cores, at least one and at most two, unless
``NUM_CORES`` is set, and ``make flow`` runs the same bench on ``FLOW_CORES``
threads (4 unless given). Synthesis and repair leave out the multi-input AND-OR and
OR-AND cells (AO221, AO222, AO32, AO33, OA211, OA22, OA221, OA222, OA3, OR5, AOI221,
AOI222, OAI221, OAI222), at whose pins the detailed router met most of its
first-pass violations, and every step reads a Liberty copy without them. The bench
times the routed logic one corner at a time, each with its own
Liberty and the parasitics that the flow extracted, with the constraints read again
on the built clock tree. Its route violations are the detailed router's count after
the last iteration of its last run, and that run must complete and print a count.
The clock periods and the derate are read back from the constraints as each timing
run applied them. A timing run that reports an error, or a port that the
constraints name and the netlist lacks, fails the bench. The bench also prints the
cell count, the cell area and the flow's wall and CPU time, which no row reads. In
the CI run of commit 10980a0 the flow and both timing runs took 15.5 minutes of
wall time and 21.0 CPU minutes on two threads, and CI pays for a flow twice, once in
the bench and once in the hold-repair fault (11.1 minutes and 18.0 CPU minutes).

The figures below are those of the flow bench in the CI run of commit 10980a0
(detailed route, timed on the extracted parasitics).

.. list-table::
   :header-rows: 1

   * - figure
     - flow bench, CI run of commit 10980a0
     - limit
   * - ck2g, ck1g period
     - 0.5 ns, 1.0 ns
     - 0.5 ns, 1.0 ns
   * - derate, early and late
     - 5 %
     - 5 %
   * - setup slack, slow / fast
     - 48.2 / 122.7 ps
     - 0
   * - hold slack, slow / fast
     - 36.7 / 17.2 ps
     - 0
   * - route violations
     - 0 (detailed router)
     - 0
   * - cell area without taps and fill
     - 473 um2 (3,663 cells)
     -
   * - wall and CPU time of the flow and both timing runs
     - 15.5 min, 21.0 CPU minutes on two threads
     -

Beyond the locked corners
-------------------------

The runs of this section predate the per-fin device loads, the pre-drivers, clock
buffers and mux4 sized for them and the supply network, and have not been repeated
on the present design, except where a sentence says so. The lane with impaired
clocks at ss_100c is in the measured figures above.

The block benches were also run at the crossings that the specification's ranges
allow (ss at 0 °C, ff at 100 °C and 0.665 V, the passives at -15 % with ss and
+15 % with ff, and skewed clocks at ss), outside CI, by ``make crossed`` (serializer,
driver and calibration benches, schematic). Every row was met where it was
measured, except at ss and 0 °C, where the calibration bench stops (below), and
``doc/crossed_corners.rst`` has the tables. The lane at ss and 0 °C and at ff, 100 °C
and 0.665 V (``make crossed-lane``, schematic) carried PRBS7 without error, with its
worst eye at 0.602 and 0.630 UI.

Before the device loads, with every wire load doubled the lane carried PRBS7
without error at the three corners, with its worst eye at 0.554 UI (tt), 0.576 UI
(ss) and 0.588 UI (ff), and every serializer retiming stage kept at least 55 ps
(``make wires``, lane and serializer benches, schematic, made with the lane decks'
earlier 1 Gohm node shunt). With the device loads, which scale with wirescale, the
lane itself fails at ss with wires doubled: it does not carry PRBS7 there, and its
code chain does not complete (signoff/pending), while the serializer bench holds
every row there (``doc/notes/mux4-device-loads.md``). At three times the estimate
the serializer fails at ss (``doc/wire_study.rst``, ``make wire-scan``).

.. image:: plots/wire_margin.png

The model's bathtub at ss_100c (``make bathtub``) gives the worst eye 0.554 UI
wide at 1e-12, an estimate with an assumed 0.3 ps rms of random jitter and
0.5 mV rms of noise at the far pad (``doc/model.rst``).

.. image:: plots/bathtub_ss.png

Limitations
-----------

- Every transistor figure is pre-layout: schematics with estimated wire loads, and
  no extracted parasitics. Only the logic is placed and routed, by the flow bench.
  Before the per-fin device loads the lane carried PRBS7 at twice the wire-load
  estimate and the serializer failed at three times (``doc/wire_study.rst``). With
  them the serializer holds every row at twice the estimate, but the lane fails
  the stretch row there: at wirescale 2, which also doubles the per-fin device
  loads, the lane does not carry PRBS7 at ss_100c on the codes calibrated and
  trained there at wirescale 1, and its code chain does not complete (its
  transition-delay table is too short).
- The comparator decides 1 mV in 0.26 ns at ss and 0 °C at the lowest common mode
  that calibration presents with zq in place (0.27 V), and the high window check
  with zq shorted (0.15 V, -0.30 V of input) in 0.34 ns, against the one ck1g
  cycle (1 ns) from the rise of cmp_ck to the sample of cmp_out (calibration bench
  at ``--at temp=0``, schematic, before the clock buffers and the mux4 were
  resized, which the calibration blocks do not use). A common mode near 0.17 V
  with a small input, which no comparison presents, did not decide within 0.8 ns
  even at tt_25c, and would need a PMOS or complementary input pair.
- The decode's MSB to LSB skew is 1.8 to 2.3 ps at the three corners (serializer
  bench), about the 2 ps that the eye-width budget gives it, since the mux4 was
  sized for the device loads with its windows overlapping by about 2 ps. The lane's
  eye rows hold with it.
- The package model and the decoupling are in the lane bench only. The driver and
  serializer benches run from an ideal supply, and the model knows nothing of the
  supply.
- A driver FET drops up to 114 mV at ss_100c (worst of the nominal case and the
  mismatch seeds, driver bench), somewhat above the 0.1 V that the ballast
  resistors were sized for. The impedance rows are met at every level and trim
  code.
- 254 bits at each corner show that the lane carries the pattern and prove no low
  error rate. ngspice's devices are silent in transient, so every error-rate
  figure is a model estimate with the jitter and noise that it assumes.
- The optical monitor of training is the model's, and the handshake has been run
  only against the logic bench's monitor. The slice has no monitor of its own.
- A model seed takes one driver side's measured levels for both sides, so the
  difference between a seed's P and N sides is not modelled.
