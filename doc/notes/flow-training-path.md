# Flow: the training decision did not fit one ck1g cycle at the slow corner

The first routed run of the logic (`signoff sim signoff/kahlevel.toml flow`) met hold and routed clean, but its setup slack was -0.875 ns at the slow corner and -0.002 ns at the fast one, both on the same path of the training FSM. The flow's setup repair worked on it for about 15 CPU minutes without gain.

## Cause

In the DECIDE state the training logic did in one ck1g cycle what a step needs from the four levels: three 17-bit subtractions for the eyes, the minimum of the three, the comparison with the best minimum so far, the choice of the codes to move, their ±1 step and the budget and range checks. At ss that chain is about 1.87 ns, from the last level register to c10, c01 and the step count. A multicycle exception would not be true, because the last level is written on the edge that enters DECIDE.

## Fix

Two states now come ahead of DECIDE. EYES registers the three eyes, and ORDER registers their minimum and the comparisons that the decision uses (middle eye largest, lower below upper and the reverse, each outer eye against the middle one, middle below lower). DECIDE then compares one registered minimum with the best one and steps the codes. A training step takes two cycles more than before, against about 90 cycles of monitor readings. The logic bench gives the same codes in every case (training 652 to 747 ck1g cycles against 638 to 731 before), and the reset test finds no unknown output.
