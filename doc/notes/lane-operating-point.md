# Lane: one operating point for every run

Every split run holds the same preamble word at the flip-flops until 40 ps and starts its clocks at 37.5 ps, so all runs begin from one operating point. The bench now solves it once, in `op/`, and the runs start from it.

## How

The operating-point deck is the circuit of the first run with a transient of 1 ps. It takes the transient start, where the dividers' `.ic` holds, and ngspice's `wrnodev` writes every node voltage at 1 ps, before any source moves. `lane_deck.py nodeset` turns those `.ic` lines into `.nodeset` lines, which each run includes. A `.nodeset` is only the start of the Newton iteration, so a run still solves its own operating point, but from the answer, and it needs 4 iterations.

We checked that the start is the same. A 2 ps run from the shared start and one that solved its own operating point (tt_25c, schematic, lane/codes.txt) differ by 0.2 nV at the far pad at t = 0, and the largest difference of any node at 2 ps is 42 uV, on the node between the two pull-up devices of a middle-set leg whose coarse group is off (xmiddle.pm_g0r), which floats.

## Cost

| corner (netlist with the kit's schematic flip-flops, parallel legs merged) | iterations | CPU |
|---|---|---|
| tt_25c, operating-point deck | 1,008 | 31 s |
| ss_100c, operating-point deck | 1,248 | 34 s |
| ff_0c, operating-point deck | 1,333 | 41 s |
| tt_25c, a run from the shared start | 4 | under 1 s |

The operating point needs dynamic gmin stepping at every corner. On the netlist of the previous bench (the kit's extracted flip-flops, no merging) it took 345 iterations and about 20 s a run, against 2,016 iterations on an earlier slice. The saving is therefore one operating point a run less one, about 30 s of CPU for each run after the first, for about 35 s of wall time before the runs start. The calibration blocks' operating point runs beside it.

## NaN at ss_100c after ck2g moved to c270

With ck2g divided from c270 and the rebalanced clkbuf, the shared operating point at ss_100c (wirescale 1) took 294 CPU s in CI: under KLU, gmin stepping failed (singular matrix at ck2g) and source stepping ended with every node at NaN, which the bench caught, and the default solver then needed dynamic gmin, true gmin and source stepping. The other corners and ss_100c with doubled wires took 27 to 39 s. The shunt on every node is now 100 Mohm in place of 1 Gohm: the same deck converged under KLU in 33 s at ss_100c and in 20, 26 and 39 s at tt_25c, ff_0c and ss_100c with doubled wires (op decks of that CI run, by hand). 100 Mohm on 0.3 fF is still 30 ns against a 62.5 ps UI, and 7 nA a node at most. The floating nodes between two off devices of idle legs, and the kit flip-flops' stored states in the operating point, settle elsewhere with the smaller shunt; neither is a checked symbol.
