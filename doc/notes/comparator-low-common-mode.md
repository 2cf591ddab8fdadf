# Comparator: no decision at 0.17 V of common mode

The NMOS input pair of 16 two-fin devices a side has only 0.17 V of gate drive at the low end of the common-mode range. At tt its integration nodes fell from 0.7 V to 0.43 V in 0.5 ns and the latch never regenerated before the clock fell, so the search saw a stuck output and read an offset of -48 mV, the end of its span (tt_25c, comparator deck, schematic).

The pair now has six fins a device, so its current grows three times while the load on the integration nodes (latch, precharge and trim) stays the same. With 1 mV of overdrive at 0.17 V the output settles 0.55 ns after the clock at tt. The replica keeps every precision comparison between 0.33 V and 0.55 V, where a decision takes under 0.1 ns, and only the window checks with zq shorted reach lower, with tens of millivolts of overdrive. The logic must hold cmp_ck high for at least 1 ns and sample q no earlier than 1 ns after its rising edge.

## Where the calibration bench decides

With the per-fin device loads, 1 mV at 0.17 V of common mode no longer decided within the 0.8 ns clock of the decision deck even at tt_25c, and the calibration bench stopped there ("no decision after the clock edge at 2.3 ns"). At ss_100c it still decided in 0.51 ns. At ss with the temperature at 0 °C the bench stopped one step earlier, in the offset search at 0.17 V with trim code 24, which ended at a bound of its span, as a search does when every trial reads the same q. No comparison of the replica reaches 0.17 V with a small input, so both points were moved.

The bench now lists every comparison that calibration makes, with the comparator's common mode (out + ref) / 2 and its input, from the node voltages of its own run at the corner: the offset trim on r50, the two window checks with zq in place, open and shorted, and each path at its start and found codes and at the ends of its code ranges. Two points are then decided on a clock held high for 3 ns, so that a slow decision is measured and not missed:

- The lowest common mode with zq in place, at 1 mV, the worst input at any common mode. At every corner this is the high window check (sel 3), which compares half of zq with r45. Its own input is about -50 mV, so the figure is a bound.
- The lowest common mode with zq open or shorted, at its own input. This is the high window check with zq shorted, about 0 V against r45.

The trim offset and trim step are also measured at the low point, each trial reading q 1 ns after the clock edge, as the logic does. The 0.6 V point is kept.

## Strobe timing of the logic

The calibration FSM raises cmp_ck on one ck1g edge and lowers it on the next. The same edge clocks cmp_out into the first flop of its synchronizer, so the comparator has one ck1g cycle (1 ns at 1 GHz) from the rise of cmp_ck to the sample, less the clock-to-output time of the cmp_ck flop and the setup time of the sampling flop. The held result is counted as a vote two cycles later, and cmp_ck stays low for three cycles between strobes. The comparator's output latch keeps q while cmp_ck is low (cmp_q_low_v and cmp_q_high_v), so the sample on the falling edge is safe. The bench prints this window as cmp_strobe_ns and the margin to the low common-mode decision as cmp_low_cm_margin_ns. The datasheet's calibration section (one cycle high and three low) agrees with the logic.

## Results

Calibration bench at each corner (signoff sim, one run a corner, ss at 0 °C by `--at temp=0`), schematic.

| corner | lowest common mode, zq in place | 1 mV decision | margin to 1 ns | zq shorted: common mode, input | decision |
|---|---|---|---|---|---|
| tt_25c | 0.291 V | 0.140 ns | 0.86 ns | 0.158 V, -314 mV | 0.139 ns |
| ss_100c | 0.270 V | 0.192 ns | 0.81 ns | 0.150 V, -299 mV | 0.200 ns |
| ff_0c | 0.312 V | 0.096 ns | 0.90 ns | 0.166 V, -330 mV | 0.090 ns |
| ss_100c at 0 °C | 0.271 V | 0.255 ns | 0.74 ns | 0.150 V, -299 mV | 0.341 ns |

The four rows of the bench are met in all four runs, with the figures that the runs before the change printed (settle_ns 4.61, 7.61, 3.52 and 7.31 ns, replica_idle_ua 2.12, 32.5, 0.78 and 0.38 uA). The trim step at the low point is 0.91 to 1.18 mV a code, against 0.99 to 1.26 mV at r50, and the offset there is 0 mV at the search's 0.25 mV resolution.

The 0.17 V point is no longer measured. Should a later replica present a common mode that low with a small input, a PMOS or complementary input pair would serve it.
