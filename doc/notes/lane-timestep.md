# Lane transient step

The whole lane has about 4,100 FinFETs (3,700 in the slice and the bench's 16 kit flip-flops with their extracted parasitics), and about 70% of its CPU time goes into evaluating them. At a 1 ps maximum step, 2.5 ns of the lane at tt took 310 s of transient time and 2,748 time points, so the 127-symbol run came to about 25 CPU minutes, five times the plan.

We compared the far-pad waveform of that 2.5 ns run with the same deck at a 2 ps maximum step (1,508 points, 169 s). Over 1.0 to 2.45 ns the two differ by 1.4 mV rms and 6.6 mV at most, against 537 mV peak to peak. On an edge of about 0.5 V in 30 ps, 6.6 mV is 0.4 ps, or 0.006 UI of eye width. The lane bench now runs at a 2 ps maximum step.

The operating point still takes about 90 s, because the clocked CMOS stages leave floating nodes and ngspice needs dynamic gmin stepping to start.
