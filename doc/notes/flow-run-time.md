# Flow: a detailed route costs half an hour of CPU

The first routed runs of the logic took 31 to 47 CPU minutes each (2 threads, 18 to 26 minutes of wall time), and CI would run the flow twice, once for its rows and once in the hold-repair fault. CI was already at about 130 to 145 of its 150 CPU minutes.

## Cause

- The detailed router took three quarters of it. On this design (about 4,300 nets, 512 flip-flops, 513 tie cells for the unused set pins of the asynchronous-reset flip-flops) its first pass left 740 to 880 violations, mostly end-of-line keep-outs on M2, and the second pass rips up and reroutes every net again. Each of the two passes cost 8 to 10 CPU minutes. Lower density (0.60 to 0.45, and 25 % utilisation), padding around the cells and four threads in place of two did not make them much cheaper. At one thread the router's pin access alone took 2 min 41 s.
- Until the training path was split (note flow-training-path), setup repair that could not succeed added about 15 CPU minutes.
- The port constraints first gave cmp_out, mon_valid and mon_value a 20 ps minimum input delay on ck1g, and the flow inserted about 390 hold buffers behind them. All three are read through two-flop synchronizers, so their paths are false paths now. The register bus keeps its 20 ps minimum, and the flow still inserts about 200 hold buffers for it.

## Fix

- The flow script takes FLOW_ROUTE. `make flow` runs it through detailed routing, extraction and the final report, and the CI bench runs it to global routing. The bench then times the global route with OpenROAD's parasitic estimate from its routes, one corner at a time, and takes the global router's total overflow as the route violations. `make flow` gives the detailed router's count and the timing on the extracted parasitics.
- Two sites of padding beside each cell in global placement (one in detailed placement) at 25 % utilisation cut the global router's pin access, and its step, from about 190 to about 90 CPU seconds.

The CI path costs about 6.5 CPU minutes a run (bench flow at tt, 2 threads: 5 min 48 s of wall time, 6.0 CPU minutes, with other runs on the machine). Its slacks sit below those of the extracted route at the slow corner: the same placement and repair gave 10.7 ps of setup slack at ss on the global route and 41.3 ps after detailed routing and extraction.
