# Serializer bench stops at ff_0c with the passives at 1.15

With the clkbuf whose first inverter has a 4-fin nmos and ck2g divided from c270 (serializer-decode-skew, serializer-wire-retiming), the serializer bench at ff_0c with rscale = cscale = 1.15 stopped at 380 ps with "timestep too small", naming ck0. The same crossing ran through on the earlier clocking, and the other four serializer crossings ran through on the new one.

## Cause

It is the integration step, not the solver. At 380 ps ck0 has just finished its second rising edge into the first clkbuf inverter through the bench's 115 Ω. We ran the failing deck by hand (schematic, one run each):

| change to the deck | result | CPU |
|---|---|---|
| none (KLU, 2 ps maximum step) | stops at 380 ps | 32 s |
| default solver | stops at 380 ps | 60 s |
| Gear's rule | stops at 380 ps | 28 s |
| 1 ps maximum step | runs through | 148 s |

With the 1 ps step the bench's checks gave 0 main and 0 post-cursor errors, 62.7 ps of setup and 47.1 ps of hold margin, 1.54 ps of decode skew and phases at 50.5 to 50.7 % duty.

## Suggested mend

The bench's maximum step of 2 ps was chosen because 4 ps stopped at ff_0c, and this crossing shows that 2 ps is not enough either. A 1 ps step costs about 60 % more CPU time on this bench. The bench was not changed, because its step is outside the clock options.

## Fix

The bench keeps its 2 ps step, which runs through at every locked corner, and runs a deck that stops with "timestep too small" once more at a 1 ps maximum step, printing `max_step_ps`. A deck that fails at 1 ps as well fails the bench. Rerun of this crossing (`benches/crossed.sh run passives_fast serializer`, schematic): max_step_ps 1, 0 main and 0 post-cursor errors, 62.7 ps setup and 47.1 ps hold, 1.54 ps decode skew, 158 CPU s.
