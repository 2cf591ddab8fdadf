import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import serializer_stim as stim  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


def seconds(word):
    assert word.endswith("p")
    return float(word[:-1]) * PS


def edges(line):
    """First half-supply rising and falling crossings of one pulse source."""
    match = re.fullmatch(r"vck(\d+) ck\1_src 0 pulse\((\S+) (\S+) (.*)\)", line)
    assert match, line
    delay, rise, fall, flat, period = map(seconds, match[4].split())
    assert period == pytest.approx(PERIOD)
    if match[2] == "0":
        first_rise = delay + rise / 2
        first_fall = delay + rise + flat + fall / 2
    else:
        first_fall = delay + fall / 2
        first_rise = delay + fall + flat + rise / 2
    return match[1], first_rise, (first_fall - first_rise) % PERIOD


def clocks(**options):
    return {phase: (rise, high) for phase, rise, high in map(edges, stim.clock_sources(**options))}


# DEFAULT CLOCKS

def test_default_clocks_are_the_fixed_quadrature_sources():
    assert stim.clock_sources() == [
        "vck0 ck0_src 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)",
        "vck90 ck90_src 0 pulse({vdd} 0 37.5p 15p 15p 110p 250p)",
        "vck180 ck180_src 0 pulse({vdd} 0 100p 15p 15p 110p 250p)",
        "vck270 ck270_src 0 pulse(0 {vdd} 37.5p 15p 15p 110p 250p)",
    ]


def test_default_phases_rise_a_ui_apart_at_half_duty():
    phases = clocks()
    rise0 = phases["0"][0]
    assert rise0 == pytest.approx(107.5 * PS)
    for k, phase in enumerate(("90", "180", "270")):
        assert (phases[phase][0] - rise0) % PERIOD == pytest.approx((k + 1) * stim.UI)
    assert all(high == pytest.approx(125 * PS) for _, high in phases.values())


# SKEW AND DUTY

@pytest.mark.parametrize("skew", [3 * PS, -2 * PS])
def test_skew_moves_c90_and_c270_alone_with_its_sign(skew):
    plain, skewed = clocks(), clocks(skew=skew)

    assert skewed["0"] == plain["0"] and skewed["180"] == plain["180"]
    for phase in ("90", "270"):
        assert skewed[phase][0] - plain[phase][0] == pytest.approx(skew)
        assert skewed[phase][1] == pytest.approx(plain[phase][1])


@pytest.mark.parametrize("duty", [0.48, 0.52])
def test_duty_sets_the_high_time_and_keeps_the_rising_edges(duty):
    plain, distorted = clocks(), clocks(skew=3 * PS, duty=duty)

    assert distorted["90"][0] == pytest.approx(173 * PS)
    for phase in stim.PHASES:
        assert distorted[phase][1] == pytest.approx(duty * PERIOD)
        shift = 3 * PS if phase in ("90", "270") else 0.0
        assert distorted[phase][0] == pytest.approx(plain[phase][0] + shift)


# BAD VALUES

@pytest.mark.parametrize("options", [{"duty": 0.0}, {"duty": 1.2}, {"skew": 20 * PS}, {"skew": -50 * PS}])
def test_clocks_refuse_values_out_of_range(options):
    with pytest.raises(ValueError):
        stim.clock_sources(**options)


def test_clocks_command_fails_on_a_garbled_value():
    done = subprocess.run([sys.executable, str(ROOT / "benches/serializer_stim.py"), "clocks", "--skew", "3ps"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not done.stdout
