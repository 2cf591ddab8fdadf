# Lane: the 127 symbols in three runs

The first lane checked its 127 symbols in one ngspice run of 11.6 ns. With KLU that run took 1,242 CPU seconds (tt, schematic), and its wall time was as long, so the lane alone set the length of CI. The bench now splits the symbols into three runs that start together, each in its own folder (`run0` to `run2`), and measures the far pad over all of them at once. The first split used four runs, and later three. The bench now runs two, whose samples lie closer to one unbroken run's and which cost 12.6 % fewer iterations than three (the note on the lane's run time).

## Split

Symbols are numbered from the first line of `build/logic/words.txt`, the word that carries PRBS7 bit 0, eight symbols a word. The runs check symbols 8 to 134, which are 127 consecutive symbols and so one whole PRBS7 period, each symbol once.

| run | words sent | warm-up word | checked symbols | last word |
|---|---|---|---|---|
| run0 | 0 to 7 | 0 | 8 to 55 | 7 |
| run1 | 6 to 12 | 6 | 56 to 95 | 12 |
| run2 | 11 to 16 | 11 | 96 to 134 | 16 |

The 16 checked words are shared out as evenly as whole words allow (6, 5 and 5), and the last run ends one symbol short of its last word.

Each run starts on a word boundary of the recorded words. Its first word is a warm-up and is not checked, so neighbouring runs overlap by one word. Each run also sends the word after its last checked symbol, because the first symbol of that word closes the last symbol's eye. Only that first symbol is simulated, since the run stops one UI and the latency search range after its last checked symbol.

The flip-flops take the warm-up word on the first rising edge of ck2g (about 240 ps at tt in divider state 0, 250 ps later in state 1) and the first checked word one ck2g period later, so no word period is spent before the warm-up. Through the operating point every run holds the same word at the flip-flops' inputs, the first word of PRBS7, and switches to its own warm-up word at 40 ps, before the first clock edge. All runs therefore have one operating point, which the bench solves once and gives every run as `.nodeset` (see the note on the shared operating point). In it the flip-flops' outputs sit at level 2 whatever their inputs, and the far pad starts at +88.5 mV (tt).

## Warm-up length

The FFE needs one symbol of history. The channel needs more, because its skin and dielectric losses give the step response a slow tail that is still 6 mV short of its final value 16 UI after the edge (for a 0.7 V step at each side). A run that starts after a long constant level therefore carries an offset that decays over its whole length.

`benches/lane_leadin.py` computes this on the linear channel (the step response of the linear channel study with a 10 ps edge and the 15% tap), against PRBS7 repeated without end. Its output:

| warm-up (symbols) | worst sample error, outer-level history (mV) | worst sample error, middle-level history (mV) | change of the eye heights, every run with one middle-level history (mV) | change of the eye heights, histories at levels 0 and 3 in turn (mV) |
|---|---|---|---|---|
| 1 | 20.9 | 10.7 | 0.83 | 10.4 |
| 2 | 18.3 | 9.8 | 1.13 | 9.4 |
| 4 | 11.8 | 5.8 | 0.68 | 9.0 |
| 8 | 7.3 | 3.1 | 0.29 | 7.7 |
| 16 | 4.5 | 1.7 | 0.28 | 6.3 |
| 32 | 2.8 | 1.0 | 0.05 | 4.4 |

The sample error falls only slowly with the warm-up, but it is close to a common offset of each run. What closes the joint eyes is a difference between the runs' histories, and a longer warm-up does not remove it (7.7 mV at 8 symbols, 4.4 mV at 32). With one middle-level history for every run, one word of warm-up keeps the eye heights within 0.3 mV of the repeated pattern. The bench therefore uses one warm-up word and the same operating point in every run.

The transistor runs confirm it. We ran the split and an unsplit run of the same symbols with the same netlists and KLU (tt, schematic, first-lane codes). At the sampling instant of the 119 symbols that both check, the split runs are 0.9 mV rms and at most 2.1 mV above the unsplit run. The difference is largest at the first symbols of each run (1.6 mV mean over the first four) and falls to 0.5 mV by the last four, which is the slow tail above.

| figure | unsplit | split |
|---|---|---|
| bit errors | 0 of 254 | 0 of 254 |
| eye heights, lower / middle / upper | 128.8 / 149.8 / 128.8 mV | 129.6 / 149.8 / 129.5 mV |
| eye widths, lower / middle / upper | 0.648 / 0.758 / 0.654 UI | 0.650 / 0.758 / 0.657 UI |
| outer swing | 0.4705 Vppd | 0.4692 Vppd |
| energy | 0.2682 pJ/bit | 0.2675 pJ/bit |
| latency from the word's window | 966.7 ps | 966.3 ps |

On the present slice (tt, schematic, lane/codes.txt, the previous bench's netlist and 2 ps step) the samples of the split runs against one unsplit run of all 127 symbols differ by 0.42 mV rms and 1.53 mV at most with two runs, and by 0.69 mV rms and 1.97 mV at most with four. The first four symbols of each run sit 0.7 and 1.0 mV above on average. The eye heights of all three agree within 1.3 mV and the eye widths within 0.002 UI.

The warm-up cannot be shorter than one word. The flip-flops take whole words, and the warm-up word is what reaches the driver between the start of the clocks and the first checked symbol, so fewer warm-up symbols would save no simulated time, only checks.

## Measurement over the runs

`lanemeasure.py` takes the run folders together. The sampling instant is searched once for all runs, since every run starts the same circuit from the same state, and the decisions, thresholds, eyes and swing are taken over the samples of all runs. A run whose timing is off by a UI therefore shows up as bit errors and not as a second latency. Each run stops one UI and the end of the search range after its last checked symbol, so a longer range costs run time in every run. The range was 0 to 1.3 ns and is now 0 to 1.15 ns. That leaves 130 ps above the latency at ss_100c, and 70 ps above the one at ss with the wire loads doubled, where the eyes are closed (table below). A latency beyond the range would put the samples a UI off and show as bit errors. In divider state 1 the first split bench found 968 ps at tt, with no bit error in 254, so the word timing follows the start state as it should.

| bench (three runs, schematic, lane/codes.txt) | latency |
|---|---|
| tt_25c | 967.7 ps |
| ss_100c | 1,017.8 ps |
| ff_0c | 935.0 ps |
| ss_100c, wire loads doubled (eyes closed, 113 bit errors) | 1,078.8 ps |

The energy is the supply charge over each run's checked symbols as they pass the far pad (the checked span shifted by the latency), summed over the runs and divided by the 254 bits. The energy row adds the calibration blocks' idle power over the bit time to it.
