import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import lane_leadin as ll  # noqa: E402
from lanemeasure import prbs7, symbols_from_bits  # noqa: E402

LEVELS = symbols_from_bits(prbs7(2 * 127))


def ideal_step(samples=4000):
    return np.ones(samples)


def slow_step(tau=300e-12, tail=0.1, samples=40000):
    t = np.arange(samples) * ll.STEP
    return 1.0 - tail * np.exp(-t / tau)


def test_ideal_step_gives_the_tap_alone():
    taps = ll.cursor_taps(ideal_step())
    assert taps[:3] == pytest.approx([0.7 * 0.85, -0.7 * 0.15, 0.0], abs=1e-12)


def test_ideal_channel_needs_one_symbol_for_the_tap():
    taps = ll.cursor_taps(ideal_step())
    reference = ll.steady(LEVELS, taps)
    for start, count in zip(ll.RUN_STARTS, ll.RUN_LENGTHS):
        run = ll.split_run(LEVELS, taps, start, count, 1, 3)
        assert run == pytest.approx(reference[[(start + n) % 127 for n in range(count)]], abs=1e-12)
    # with no symbol sent ahead the first symbol's post-cursor comes from the held level
    run = ll.split_run(LEVELS, taps, 8, 4, 0, 3)
    wrong = 0.7 * 0.15 * abs((2 * 3 / 3 - 1) - (2 * LEVELS[7] / 3 - 1))
    assert abs(run[0] - reference[8]) == pytest.approx(wrong, abs=1e-12)


def test_slow_tail_error_falls_with_more_symbols_sent_ahead():
    rows = ll.study(ll.cursor_taps(slow_step()), leads=(1, 4, 16, 64))
    outer = [row[1] for row in rows]
    assert all(a > b for a, b in zip(outer, outer[1:]))
    assert outer[-1] < 1e-3 * outer[0]
    # a middle-level history is a third as far from the pattern's mean as an outer one
    assert rows[0][2] < 0.5 * rows[0][1]


def test_steady_state_of_a_repeated_pattern():
    taps = np.array([1.0, 0.5])
    levels = [0, 3] * 4 + [0]
    values = ll.steady(levels, taps)
    # each symbol plus half the one before, on the +-1 scale, wrapping round the period
    assert values[1] == pytest.approx(1.0 - 0.5)
    assert values[0] == pytest.approx(-1.0 - 0.5)
