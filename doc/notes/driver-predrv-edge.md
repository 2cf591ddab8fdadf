# Pre-driver edge at the outer pull-up gates

The first pre-driver drove its inverted output (yb) through one 14/10-fin stage into a 200/140-fin output stage. The outer pull-up gate net (pu_b, 40 units of 44-fin PMOS switches plus three tap selects) then had 20-80% edges of 13.6 ps rising and 15.5 ps falling at tt, against 8.6 ps on the pull-down net. Raising the yb path to 24/17 and 280/200 fins and the y output stage to 240/170 fins brought pu_b to 10.4 ps and 11.7 ps at tt, but ss was still at 16.3 ps, and the two outputs had unequal depth (four stages against three).

The pre-driver now has five stages on each path: an always-on pass gate or an inverter to split the input, then four inverters tapered by about 3.6 (7/5, 25/20, 95/75 and 340/270 fins). The driver bench gives 8.8 ps at ss_100c against the 10 ps budget. The lane-ss-errors note has the lane result.

With the per-fin device loads of every FinFET, this pre-driver's edge at ss_100c grew to 16.9 ps on pu_b (edge deck run by hand, run base_ss_100c, schematic). Each half is now its own size for the gate net it drives, and the halves that drove nothing are gone (note Driver gate-net timing).
