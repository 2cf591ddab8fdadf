# Driver DC measure: bad inputs that passed

The `measure` step of `benches/driver_dc.py` reduces the 136 operating points of the driver bench to the impedance, level, trim, FET-drop and RLM figures. On valid operating points it gives the known answers of the synthetic benches in `tests/test_driver_measure.py`, and on the ff_0c run it still prints exactly the same figures after the changes below. Several broken inputs, however, gave plausible figures instead of a failure.

## Causes

- A NaN in a raw file was dropped without notice. Python's `min` and `max` skip a NaN that is not the first item, and so does the comparison in the old RLM search. With the pad voltage of case 30 set to NaN, the bench printed 50 ohm for both impedance rows and an RLM of 104% at c10 = 11, the code whose upper level was NaN.
- A raw file cut inside its last number could still parse. Cutting off the exponent of 7.35e-01 leaves 7.35, which is ten times too large, and the value count still matches.
- Codes were not checked against their bus widths. `c10 = 32` was run as code 0, and a negative code set every bit. Unknown names and repeated names were also accepted.
- Inverted levels passed. With every level mirrored about VDD/2 (level 0 on top), the spacings and the swing are all negative, so the RLM came out as 177% and both trim ranges kept their positive values.
- The RLM search started from a sentinel of -1% at codes 0 and 0. With crossed middle levels it reported exactly that, and not the true (more negative) figure or its codes.
- `fet_drop` returned 0 V when no leg conducted, which reads as a pass.

## Fixes

- `read_raw` rejects any value that is not finite, and a file that does not end in a newline. Every ASCII raw file that ngspice 45 wrote for the ff_0c run ends in one.
- `read_codes` accepts only the nine known names, each once, as unsigned integers that fit their bus (4 bits for zc, 6 for the bias DACs, 5 for c10 and c01, 3 for ffe). This matches the checks of `lane_deck.read_codes` on the same file.
- `measure` fails when level 3 is not above level 0 or the middle eye at code 16 is not positive, and takes the RLM maximum over all 1024 code pairs without a sentinel.
- `fet_drop` fails when no leg has more than 5 mV across its ballast. On the ff_0c run 41 legs conduct at every point.
