# Lane: the ff run that lost its step

With the supply network in the deck, run0 of the lane at ff_0c stopped at 5.617 ns with "Timestep too small ... trouble with node vdd_pkg", under KLU and again under the default solver, at the same instant with 300 pF and with 1.2 nF of decoupling (CI run of commit 9410c78, schematic). The default solver took twice as long and did not mend it. The bench had a retry at a lower step ceiling, but its match on the log was case-sensitive and ngspice writes "Timestep", so the retry never ran and the lane failed at ff.

The same run0 deck at a 2 ps ceiling under KLU ran through (by hand on that run's files). The bench now sends a run that lost its step straight to a 2 ps and then a 1.5 ps ceiling, matching the log without regard to case, and keeps the default solver for runs that fail otherwise. In the CI run of commit 4080b41 run0 at ff_0c ran again at 2 ps and the lane gave no bit error with a worst eye of 0.569 UI. The cause of the lost step is not known.
