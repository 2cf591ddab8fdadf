# Channel ladder drifted from the line above 8 GHz

## Symptom

The first channel deck (six sections, 30 ps in the ladder) lost 0.075 dB more than the analytic line at 8 GHz and 0.57 dB more at 20 GHz. Twenty-four sections only brought 20 GHz down to 0.23 dB, so the sectioning was not the main cause.

## Cause

The line's inductance was set to z_odd times the delay and did not count the internal inductance of the skin term, which is as large as its resistance ((1 + j) times skin times sqrt(f)). The real line was therefore 51.1 Ω at 8 GHz and 51.4 Ω at 20 GHz. The ideal lines that carry the delay are 50 Ω, and the short ladder has to make up the difference with its own small L and C, so its impedance came out near 53 Ω at 20 GHz. The loss of a line splits as R / (2 Zc) plus G Zc / 2, and above 8 GHz the dielectric part is the larger one, so the high ladder impedance added loss. We found this by evaluating the continuous version of the ladder values against the line in Python: the pole sums matched the skin and dielectric terms to 0.01%, but the cascade was 0.2 dB off at 20 GHz.

## Fix

The external inductance is now z_odd times the delay less the skin term's internal inductance at 8 GHz. The line is then 50.0 Ω and 150.0 ps at 8 GHz, and the continuous ladder plus the ideal lines agree with the line within 0.03 dB up to 20 GHz. Twelve sections leave 0.006 dB at 8 GHz and 0.09 dB at 20 GHz, which is what the deck uses.
