# Driver bench: DC sweep aborted on trim steps

We first stepped the 136 operating points of the driver bench (four levels and 64 trim codes, each at two far-end voltages) as one DC sweep of a case index, with every bench source a stepped `pwl()` of that index, so that each point started from the previous solution. It halved the run time against separate `op` commands, but at tt it aborted after eight points with "Timestep too small ... trouble with node zo0", and ngspice still printed the bench's closing echo. The bench caught it only because it checks the number of points in the raw file.

Every point of the sweep also needed dynamic gmin stepping, so the continuation bought little. `.option rshunt` (1e7 to 1e10 ohm), larger `itl1`/`itl2` and a larger gmin did not make plain Newton converge. We went back to a fresh `op` for each case, which converged at every point, and the bench now fails on any "could not be simulated" or "aborted" line in the log as well as on a missing case file. The cost is about 4 s a point (about 9 CPU minutes a corner), well over the driver bench's CPU budget, so the floating nodes behind disabled legs (both FETs of a stack off) are the next suspect to remove.
