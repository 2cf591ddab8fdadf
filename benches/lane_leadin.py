#!/usr/bin/env python3
"""Far-pad error of a split lane run against the repeated pattern, for each number of symbols sent ahead of the checked ones, on the linear channel."""

import argparse
import pathlib
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "channel"))

from lanemeasure import prbs7, symbols_from_bits  # noqa: E402

UI = 62.5e-12
STEP = 0.25e-12                # grid of the step response
VDD = 0.70
EDGE = 10e-12                  # driver edge, 20-80 %
TAP = 0.15
LEADS = (1, 2, 4, 8, 16, 32)
RUN_STARTS = (8, 40, 72, 104)  # first checked symbol of each run, as the lane splits them
RUN_LENGTHS = (32, 32, 32, 31)


def cursor_taps(step, tap=TAP, step_grid=STEP):
    """Far-pad response at the main cursor's peak to a one-symbol pulse of each earlier symbol.

    Element j is the share of the symbol j UI before the one sampled, on the +-1
    symbol scale with the post-cursor tap applied and a VDD swing at each side.
    """
    per_symbol = int(round(UI / step_grid))
    pulse = step - np.concatenate((np.zeros(per_symbol), step[:-per_symbol]))
    pulse = (1 - tap) * pulse - tap * np.concatenate((np.zeros(per_symbol), pulse[:-per_symbol]))
    peak = int(np.argmax(np.abs(pulse)))
    return VDD * pulse[peak % per_symbol::per_symbol][peak // per_symbol:]


def steady(levels, taps):
    """Samples of every symbol of the pattern repeated without end."""
    x = 2 * np.asarray(levels, dtype=float) / 3 - 1
    period = len(levels)
    folded = np.zeros(period)
    for j, weight in enumerate(taps):
        folded[j % period] += weight
    return np.array([sum(folded[j] * x[(k - j) % period] for j in range(period)) for k in range(period)])


def split_run(levels, taps, start, count, lead, history):
    """Samples of symbols start .. start + count - 1 of a run that sends lead symbols before
    them, after the level history held since long before."""
    period = len(levels)
    x = 2 * np.array([levels[(start - lead + n) % period] for n in range(lead + count)]) / 3 - 1
    held = 2 * history / 3 - 1
    samples = []
    for m in range(lead, lead + count):
        sent = sum(taps[j] * x[m - j] for j in range(min(m + 1, len(taps))))
        samples.append(sent + held * taps[m + 1:].sum())
    return np.array(samples)


def heights(values, labels):
    labels = np.asarray(labels)
    low = [values[labels == level].min() for level in range(4)]
    high = [values[labels == level].max() for level in range(4)]
    return np.array([min(low[j + 1:]) - max(high[:j + 1]) for j in range(3)])


def study(taps, leads=LEADS):
    """Rows of (lead, worst sample error with an outer and a middle history, height change when
    every run has the same middle history, height change when the runs alternate 0 and 3)."""
    levels = symbols_from_bits(prbs7(2 * 127))
    reference = steady(levels, taps)
    reference_heights = heights(reference, levels)
    rows = []
    for lead in leads:
        errors = {}
        for history in range(4):
            errors[history] = max(
                np.abs(split_run(levels, taps, start, count, lead, history)
                       - reference[[(start + n) % 127 for n in range(count)]]).max()
                for start, count in zip(RUN_STARTS, RUN_LENGTHS))
        changes = []
        for histories in ((2, 2, 2, 2), (0, 3, 0, 3)):
            values, labels = [], []
            for (start, count), history in zip(zip(RUN_STARTS, RUN_LENGTHS), histories):
                values += list(split_run(levels, taps, start, count, lead, history))
                labels += [levels[(start + n) % 127] for n in range(count)]
            changes.append(np.abs(heights(np.array(values), labels) - reference_heights).max())
        rows.append((lead, max(errors[0], errors[3]), max(errors[1], errors[2]), *changes))
    return rows


def main(argv=None):
    import linear_study
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", type=pathlib.Path, default=HERE.parent / "channel" / "channel.sp")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        step = linear_study.step_response(args.channel.resolve(), EDGE, folder)
    print("lead (symbols)  outer history (mV)  middle history (mV)  same history, heights (mV)  "
          "histories 0 and 3, heights (mV)")
    for lead, outer, middle, same, mixed in study(cursor_taps(step)):
        print(f"{lead:14d}  {outer * 1e3:18.2f}  {middle * 1e3:19.2f}  {same * 1e3:26.2f}  {mixed * 1e3:31.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
