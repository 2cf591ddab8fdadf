# Serializer check: figures from incomplete waves

The `check` command of `benches/serializer_stim.py` reads the wrdata table of the serializer bench and prints the order, timing and power figures. Only `main_errors` and `post_errors` set its exit code, so every other figure must come from complete input or not be printed at all.

## What went wrong

The new tests (`tests/test_serializer_check.py`) feed the check synthetic waves with a known answer. Several damaged inputs passed with exit code 0:

- A NaN in a decode line was read as low, and a NaN in `i_vdda` printed `power_mw = nan`.
- Two rows with time going backwards were accepted, and the crossings were interpolated across them.
- A power window that ran past the end of the waves integrated only the part that was there and still divided by the full span. With the waves ending 0.3 ns before the end of a 3 ns window, the test case gave 0.252 mW instead of 0.280 mW, and a window wholly past the end gave 0.000 mW.
- A flat c0 left no reference edges, so `phase_error_ps` stayed at its start value of 0.00 and the duty range came from the other three phases.
- A flat retiming clock (for example main_rck90) had no edges, so `margins` skipped every lane transition against it and the setup and hold minima came from the remaining consumers only.

## Fix

- `load` rejects values that are not finite and a time column that does not strictly increase.
- `check` requires at least two edges after `--check-from` on every consumer clock, on the falling ck2g and on c0, and raises otherwise.
- `check` raises if the power window is not inside the simulated time.

The figures from complete waves are unchanged. We reran the check on the four earlier run folders under `build/signoff/` (tt_25c normal and flipped, ss_100c, ff_0c), and every printed line was identical to the output before the fix.
