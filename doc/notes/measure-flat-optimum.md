# Sampling instant on a flat optimum

The bench receiver picks the far-pad sampling instant that maximises the worst vertical eye opening. On a waveform with straight-line edges that maximum is flat over every instant where all symbols sit on their levels, which is (UI - edge) wide.

With the first version, which took the first grid point of the maximum, the receiver put an ideal waveform delayed by 732.1 ps at a latency of 708.5 ps. It sampled the left end of the flat region instead of the eye centre, so the latency was 23.6 ps short. The eye widths were still right, because they are measured over the whole open interval around the chosen instant.

We now take the centre of the contiguous run of instants whose worst opening is within 1 ppm of the waveform's peak-to-peak value of the maximum, with both ends of the run refined by bisection between grid points. The ideal waveform now returns its delay to within 1 fs. On a real waveform the run is a point or two wide and the choice is the plain maximum.
