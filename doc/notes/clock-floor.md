# Clock floor

The retiming latches and flops of the serializer (mux2, mux4, dff) and both dividers (div2) are C2MOS stages without keepers. A stage that is not clocked holds its level only as charge on its storage node, which leakage moves, so the slice has a lowest clock frequency at which it still carries its data. The clock floor bench measures it.

## Bench

The bench (signoff command bench clock_floor) simulates the serializer path as the clocking block and the serializer subcircuits wire it: the four clock buffers, both dividers, both streams with their 2:1 muxes, first retiming flops, the held lane 3 and both mux4s, the main and post decodes with their driver-side loads, the slice clock routing and a kit buffer on ck2g and on ck1g as the logic's load. It runs the same deck at a list of quarter-rate clock frequencies from 4 GHz down, in order, and stops after the first frequency that fails:

4000, 2000, 1000, 500, 250, 100, 50, 20, 10, 5, 2 and 1 MHz.

- The bench clocks keep their 15 ps edges and 100 Ω source at every frequency.
- The words come from sources behind 100 Ω. Word w changes 180 ps after the c270 edge on which ck2g rises for the w-th time, as the logic launches on ck2g, and the 2:1 muxes take it on the next falling edge of ck2g.
- Four words from PRBS7 symbol 40 give every bit of both streams both values, so every storage node holds a 0 and a 1. Three words from any start leave at least one bit at one value. The bench checks at the first frequency that every storage node was seen near both rails, and stops otherwise.
- A symbol is right when its one decode line is high at 0.3, 0.5 and 0.7 of its UI and, where the UI is 200 ps or longer, 50 ps before its end, because a leaking node turns a symbol late in its UI. Post symbols are checked against the main symbol one UI earlier. Every ck2g and ck1g period must be within 5% of two and four quarter-rate periods.
- clock_floor_mhz is the lowest frequency of the list at which every symbol is right and every frequency above it passed. clock_fail_mhz is the first that failed.
- The bench also prints the storage node farthest from a rail, sampled 5 ps before every bench clock edge. Above about 1 GHz that sample can fall on a node that is still switching, so only the slower runs read it as leakage.

### Simulation settings

- The storage nodes float in the operating point. The bench starts each of them at half the supply with `.ic` and puts 100 Gohm on every node, which draws 3.5 pA at half the supply. The serializer bench's 1 Gohm would draw 0.35 nA, not small against the leakage of one off transistor, and with 1 Tohm the operating point did not converge at ss_100c.
- The maximum step is 2 ps at 4 GHz, scaled with the period up to 8 ps. With steps of 20 ps and 80 ps the 100 MHz run at ss_100c stopped with "timestep too small" (trouble at ck270) 60 to 140 ps after the first clock edge, where the divider and the muxes switch. Below about 400 MHz the bench therefore takes steps of up to 80 ps between edges and puts a breakpoint every 8 ps for 300 ps after the start of every bench clock edge, which covers the word changes. A run that still stops this way runs again at half the step, twice at most (the 500 MHz run at ss_100c passed at 4 ps after stopping at 8 ps).
- Most time points fall on the edges, so a run costs 89 to 125 CPU seconds from 4 GHz to 1 GHz, 251 s at 500 MHz and 342 to 490 s from 250 to 20 MHz (ss_100c). Below that the 80 ps steps between edges dominate.

## Results

Clock floor bench at ss_100c with wirescale 1 (signoff sim, schematic). Every frequency from 4 GHz to 20 MHz carried all 31 checked main and post symbols with no clock error.

| quarter-rate clock | result | storage node farthest from a rail | its distance | CPU |
|---|---|---|---|---|
| 4000 MHz | pass | (sampled while switching) | | 95 s |
| 2000 MHz | pass | (sampled while switching) | | 89 s |
| 1000 MHz | pass | (sampled while switching) | | 106 s |
| 500 MHz | pass | xclk.xdiv2.mst | 7 mV | 251 s |
| 250 MHz | pass | xclk.xdiv2.mst | 23 mV | 342 s |
| 100 MHz | pass | xclk.xdiv2.mst | 70 mV | 381 s |
| 50 MHz | pass | xclk.xdiv2.mst | 144 mV | 375 s |
| 20 MHz | pass | xclk.xdiv2.mst | 311 mV | 490 s |
| 10 MHz | not finished | | | |

At 10 MHz the run stopped with "timestep too small" at a maximum step of 80 ps and again at 40 ps, and the third attempt at 20 ps was stopped by hand because of its cost (about 65,000 steps between edges). The bench therefore failed at ss_100c and printed no clock_floor_mhz. The cause is not known. A stored level that crosses the switching point of its next stage would make that stage switch between two clock edges, outside the windows that keep the steps short, but the ff_0c run at 10 MHz, where the drift is small, also stopped at 80 ps (below), so the long steps alone may be enough. The bench needs a remedy before its list can run through: a step cap between edges that converges at every corner, or a run that is judged up to the point where it stopped.

The drift grows in proportion to the hold time, about 7 mV/ns at 100 and 50 MHz and 6.2 mV/ns at 20 MHz. At 20 MHz the worst node is 311 mV from its rail, against 333 mV to half the supply, so 20 MHz is the lowest frequency that passed and has almost no margin. A 10 MHz clock would move the same nodes about twice as far.

At tt_25c and ff_0c only 10 MHz was run (`--mhz 10`), because a run there costs 13 CPU minutes and more:

| corner | 10 MHz | storage node farthest from a rail | its distance | CPU |
|---|---|---|---|---|
| tt_25c | pass, 31 symbols | xclk.xdiv2.mst (lb_x 38 mV) | 41 mV | 792 s |
| ff_0c | not finished: "timestep too small" at 80 and 40 ps, the 20 ps attempt stopped by hand | | | 1168 s for the three attempts |

At tt_25c the same nodes lead and drift about 17 times slower than at ss_100c (0.41 mV/ns), so the floor there lies well below 10 MHz. The bench's whole list was not run at tt_25c or ff_0c, and ff_0c gave no figure. What has been measured is that at ss_100c the path works down to 20 MHz, on almost no margin, and that 10 MHz could not be simulated.

## Which node fails first

At ss_100c the ten largest drifts are all stored 0s that rise toward VDD. The worst is the master node of the ck1g divider (xclk.xdiv2.mst), closely followed by the second latch of every 2:1 mux (lb_x, 309 mV at 20 MHz). Both hold for half a ck2g period, one whole quarter-rate period, which is the longest hold in the path. Next comes the master of the first retiming flops (r_m, 225 mV), which holds for half as long. The ck2g divider and the mux4 retimers also hold for half a quarter-rate period.

The mechanism is leakage through one off transistor. A C2MOS stage stores the inverse of its input, and its clocked PMOS and NMOS are both off while it holds. When the input changes during the hold, the data transistor on the side of the opposite rail turns on, so only the clocked transistor, which is off, separates the node from that rail. The divider's master sees its input change in every hold, because the slave is transparent then, and the mux2's second latch sees it whenever the next bit on d1 differs. In these runs the off clocked PMOS charged a stored 0 faster than the off clocked NMOS discharged a stored 1, so the 0s go first.

## On the cells sized for the device loads

The clock buffers and dividers were resized after these runs (clock-buffers-device-loads.md). The bench then ran by hand at ss_100c with `--mhz 50 20` on the netlists of the CI run of commit 9410c78 (schematic, the cells of commit 4080b41). At 50 MHz every symbol was right, with the ck1g divider's state node (xclk.xdiv2.state) 191 mV from its rail; at 20 MHz the main and post symbols were right but the bench counted 3 clock errors, with the same node 328 mV from its rail (434 and 569 CPU s). The resized divider leaks faster, so the floor rose from 20 MHz to 50 MHz, and the datasheet states 50 MHz.
