# Comparator: no decision at 0.17 V of common mode at ss and 0 °C

At the crossing ss_100c with the temperature at 0 °C, the calibration bench stopped with "no decision after the clock edge at 2.3 ns", so signoff judged none of its four rows. The step that stopped it is the decision deck at 0.17 V of common mode with 1 mV of input. Its clock is high for 0.8 ns, and q never rose.

## Cause

The NMOS input pair has only 0.17 V of gate drive at that common mode. That is below the threshold at ss, and colder means a higher threshold and a steeper subthreshold slope, so the pair's current falls off at 0 °C and the integration nodes discharge too slowly for the latch to regenerate. We ran the same decision by hand with the clock held high to 6 ns (the bench's comparator decision deck, schematic, ss, 0.665 V, 7 to 10 CPU seconds a run). The table gives the time from the clock edge to q crossing VDD/2.

| common mode | input | 0 °C | 100 °C |
|---|---|---|---|
| 0.17 V | 1 mV | 1.61 ns | 0.29 ns |
| 0.17 V | 10 mV | 1.40 ns | |
| 0.17 V | 40 mV | 0.96 ns | |
| 0.20 V | 1 mV | 0.57 ns | |
| 0.25 V | 1 mV | 0.19 ns | |
| 0.33 V | 1 mV | 0.10 ns | |
| 0.15 V | ±300 mV (one input near 0 V) | 0.16 to 0.17 ns | |

The same point takes 0.69 ns at ff_0c with the passives at 1.15, which is also cold.

The comparisons that calibration makes are all at 0.3 V of common mode or more, or have a large input. The offset trim and the pull-down paths sit at about VDD/2 and VDD/3 (0.33 V at 0.665 V), the pull-up paths near 0.5 V, and the high window check with zq shorted compares about 0 V with 0.3 V. Every one of them decided in under 0.2 ns at this crossing. The bench had already printed its row figures before it stopped, and each was inside its limit: settle_ns 6.71 ns, window_wrong_decisions 0, paths_not_crossing 0 and replica_idle_ua 0.37 uA. These were not judged by signoff, because the run failed.

## Suggested mend

The circuits were not changed. The 0.17 V point comes from the estimated common-mode range in the design review, and it lies below every comparison of the replica as built. Two ways out:

- Bench: move the low common-mode decision to the lowest common mode that the replica presents (about 0.3 V), or give it a longer clock and print the time as a figure instead of stopping the whole bench.
- Circuit, if 0.17 V must be served at 0 °C: a PMOS or complementary input pair. A wider NMOS pair does not help while its gate drive is below threshold.

Note that the rule that the logic holds cmp_ck high for 1 ns and samples q 1 ns after its rising edge holds at ss and 0 °C only above about 0.2 V of common mode.
