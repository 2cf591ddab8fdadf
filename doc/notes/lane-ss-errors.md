# Lane errors at ss

The first-cut lane carries PRBS7 without error at tt and ff, but not at ss_100c. With the bench's word timing mended (lane-word-handoff), the ss run still made 35 bit errors in 254 (30 symbol errors), while the serializer bench, with the same clocking, serializers and decodes, passes at ss with 22 ps of retiming setup margin and 30 ps of hold.

## Cause

We probed the first 4.5 ns of the ss lane (msb_main, lsb_main, msb_post, both decodes). The post-cursor stream matched the sent pattern one UI late at every symbol, but the main streams were wrong at lane 0 of a group now and then, and each wrong symbol carried lane 0 of the group before. The main mux4 therefore retimes lane 0 before the 2:1 muxes have moved it to the new group, a setup miss on lane 0. The post mux4 takes lane 3 from its own hold register and is not affected.

The lane adds what the serializer bench does not have: the slice's estimated routing of 8 fF on each clock phase and on ck2g and ck2gb, on top of the 2 fF that the clocking block carries for its own routing. The extra load on ck2g delays the lane transitions by a few ps more than it delays the retiming clocks, and at ss that is more than the 22 ps of margin that the serializer bench saw.

## Fix, not yet made

The mux4's retiming delay (four inverters a phase) must grow with the lane delay under the slice's real clock loads, and the serializer bench must carry the same clock-net loads as the slice, so that its margins are the lane's. Hold on lane 3 at ff (18 ps in the serializer bench) bounds how far the retiming can move. The prbs_errors row stays open at ss until this is done and the lane is rerun there.
