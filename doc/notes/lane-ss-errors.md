# Lane errors at ss

The first-cut lane carries PRBS7 without error at tt and ff, but not at ss_100c. With the bench's word timing mended (lane-word-handoff), the ss run still made 35 bit errors in 254 (30 symbol errors), while the serializer bench, with the same clocking, serializers and decodes, passes at ss with 22 ps of retiming setup margin and 30 ps of hold.

The blocks that the lane adds to the serializer bench are the driver sides, the bias DACs and the pads, and at the slice level the estimated wire loads (8 fF on each clock phase and on ck2g, 5 fF on each decode line). The pre-drivers' edge at ss is 15.5 ps against 10 ps in the budget, and the driver runs the codes chosen at tt, so it is 61 ohm there. The cause is not found yet. The next run probes the decode outputs, the post-cursor lines and the pads at ss over the first 4.5 ns.
