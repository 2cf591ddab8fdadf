# AC check passed a ladder with the wrong inductance

## Symptom

We ran the channel tests on copies of the generator with planted slips. With the coupled inductors written at the odd-mode value instead of the self value (10% too little odd-mode inductance in the ladder), the AC check still passed and only the pulse check failed. Debye resistors written at twice their value also passed the AC check.

## Cause

The AC check compared only the magnitude of S21. The ladder carries 30 ps of the 150 ps, so a 10% error in its inductance moves the delay by about 1.5 ps and mismatches only an electrically short piece of the line, which hardly shows in |S21| at 1 to 8 GHz.

## Fix

The AC check now also holds the phase of the model against the analytic S21 at 1 to 8 GHz, as a delay error within 0.5 ps (the deck is within 0.07 ps). Both slips now fail the AC check as well as the pulse check.
