# Driver bench: a seed's operating point lost under KLU

At the crossing ss_100c with the temperature at 0 °C (`make crossed`, schematic), the driver bench stopped on seed 4. Its level deck solved three levels and then lost the fourth: source stepping failed with a singular matrix at an internal node of a disabled tap leg (`xdrv.xmiddle.xtfu1`), the transient start that ngspice tries next failed too, and the DC sweep aborted.

## Cause

A convergence failure of the solver, not of the circuit. The nodes behind a disabled leg sit on leakage alone, and at 0 °C on ss that leakage is small enough that the KLU factorisation met a singular pivot on one source step. The same deck ran through with ngspice's default sparse solver in 9 CPU seconds, and with gmin stepping in 32 s.

## Fix

The driver bench runs a deck that fails under KLU once more without KLU (same source stepping), keeps the first log as `*_klu.log` and says so on stderr. A deck that fails the second time fails the bench. The rerun of the crossing took seed 4 through this way, and every driver row was met (50.54 to 51.09 ohm). No deck at the locked corners has needed the second run.
