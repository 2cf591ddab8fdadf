import math
import pathlib
import subprocess
import sys
from statistics import NormalDist

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
BATHTUB = ROOT / "build" / "model" / "kahlevel_bathtub"
PLOT = ROOT / "model" / "bathtub_plot.py"

UI = 62.5
RAMP = 20.0                          # 0 to 100 % of the test edge, ps
STEP = 0.7 / 3                       # differential level step of the ideal params, volts


def q_inverse(rate):
    return -NormalDist().inv_cdf(rate)


def ramp_params(folder, rj=0.3, noise=0.5):
    """The ideal params with a linear 20 ps edge in place of the step."""
    lines = []
    for line in (CASES / "ideal.params").read_text().splitlines():
        if line.startswith("edge "):
            continue
        if line.startswith("rj_ps_rms "):
            line = f"rj_ps_rms {rj}"
        if line.startswith("noise_mv_rms "):
            line = f"noise_mv_rms {noise}"
        if line == "end":
            lines += [f"edge {t / 4:g} {(t / 4 + RAMP / 2) / RAMP:.9f}" for t in range(-40, 41)]
        lines.append(line)
    path = folder / f"ramp_{rj}_{noise}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def codes(folder, **changes):
    text = (CASES / "codes_ideal.txt").read_text()
    for name, value in changes.items():
        text = text.replace(f"{name} = 16", f"{name} = {value}")
    path = folder / ("codes_" + "_".join(f"{k}{v}" for k, v in changes.items()) + ".txt")
    path.write_text(text)
    return path


def pattern(folder, levels):
    path = folder / ("pattern_" + "".join(map(str, levels)) + ".txt")
    path.write_text("\n".join(map(str, levels)) + "\n")
    return path


def run(params, codes_path, symbols=None, table=None):
    assert BATHTUB.exists(), "the bathtub command is not built: run make all"
    command = [BATHTUB, "--params", params, "--codes", codes_path]
    if symbols:
        command += ["--symbols", symbols]
    if table:
        command += ["--table", table]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return result, figures


def outer_width_ps(rj, threshold_fraction, density):
    """A 0 <-> 3 pattern on the ramp: the slicer at threshold_fraction of the swing is crossed
    (threshold_fraction - 1/2) RAMP after the 50 % point, and density of the symbols see the wall."""
    wall = (threshold_fraction - 0.5) * RAMP
    return UI - 2 * wall - 2 * rj * q_inverse(1e-12 / density)


# KNOWN ANSWERS

def test_random_jitter_alone_gives_the_q_function_width(tmp_path):
    widths = {}
    for rj in (0.3, 0.6):
        result, figures = run(ramp_params(tmp_path, rj=rj, noise=0), codes(tmp_path), pattern(tmp_path, [0, 3]))
        assert result.returncode == 0, result.stderr
        widths[rj] = float(figures["worst_eye_width_1e-12_ps"])
        # the outer slicers sit at 1/6 and 5/6 of the swing, and only half the symbols see a wall
        assert widths[rj] == pytest.approx(outer_width_ps(rj, 5 / 6, 0.5), abs=0.02)
        # every symbol sees the middle slicer crossed at 50 %
        assert float(figures["width_middle_1e-12_ui"]) * UI == pytest.approx(UI - 2 * rj * q_inverse(1e-12),
                                                                              abs=0.02)
    # twice the jitter closes the eye twice as far
    closure = UI - 2 * RAMP / 3 - widths[0.3]
    assert UI - 2 * RAMP / 3 - widths[0.6] == pytest.approx(2 * closure, abs=0.03)


def test_noise_alone_on_a_flat_eye(tmp_path):
    table = tmp_path / "noise.txt"
    result, figures = run(ramp_params(tmp_path, rj=0.3, noise=20), codes(tmp_path), pattern(tmp_path, [0, 3]),
                          table)
    assert result.returncode == 0, result.stderr
    rows = [list(map(float, line.split())) for line in table.read_text().splitlines() if not line.startswith("#")]
    middle_of_eye = min(rows, key=lambda row: abs(row[0] - 0.5))
    # half the symbols sit half a level step from each outer slicer, the rest three halves
    lower_rate = 0.5 * (1 - NormalDist().cdf(STEP / 2 / 0.020)) + 0.5 * (1 - NormalDist().cdf(1.5 * STEP / 0.020))
    assert middle_of_eye[1] == pytest.approx(lower_rate, rel=1e-3)
    assert middle_of_eye[3] == pytest.approx(lower_rate, rel=1e-3)
    assert figures["width_lower_1e-12_ui"] == "0.00000"


def test_worst_eye_in_both_orders(tmp_path):
    params = ramp_params(tmp_path, rj=0.3, noise=0)
    symbols = pattern(tmp_path, [0, 3])
    # c10 = 31 lifts level 2 by 30 mV: the upper slicer moves up 15 mV and its eye narrows
    upper_fraction = ((STEP / 2 + 0.030 + 0.35) / 2 + 0.35) / 0.7
    for changes, worst in (({"c10": 31}, "upper"), ({"c01": 31}, "lower")):
        result, figures = run(params, codes(tmp_path, **changes), symbols)
        assert result.returncode == 0, result.stderr
        assert figures["worst_eye_1e-12"] == worst
        assert float(figures["worst_eye_width_1e-12_ps"]) == pytest.approx(
            outer_width_ps(0.3, upper_fraction, 0.5), abs=0.02)
        other = "lower" if worst == "upper" else "upper"
        assert float(figures[f"width_{other}_1e-12_ui"]) * UI == pytest.approx(outer_width_ps(0.3, 5 / 6, 0.5),
                                                                               abs=0.02)


def test_one_eye_without_crossings_is_left_out(tmp_path):
    params = ramp_params(tmp_path, rj=0.3, noise=0)
    for levels, worst, quiet in (([0, 1], "lower", "upper"), ([2, 3], "upper", "lower")):
        result, figures = run(params, codes(tmp_path), pattern(tmp_path, levels))
        assert result.returncode == 0, result.stderr
        assert figures["worst_eye_1e-12"] == worst
        assert figures[f"width_{quiet}_1e-12_ui"] == "none"
        assert float(figures["worst_eye_width_1e-12_ps"]) == pytest.approx(UI - 2 * 0.3 * q_inverse(1e-12),
                                                                           abs=0.02)


def test_model_params_at_ss(tmp_path):
    table = tmp_path / "ss.txt"
    codes_ss = CASES / "codes_ideal.txt"
    text = codes_ss.read_text()
    for name, value in (("zc_o", 23), ("zc_m", 23), ("bp_o", 39), ("bn_o", 32), ("bp_m", 31), ("bn_m", 43),
                        ("c10", 11), ("c01", 12)):
        text = "\n".join(f"{name} = {value}" if line.split(" =")[0] == name else line for line in text.splitlines())
    (tmp_path / "codes_ss.txt").write_text(text + "\n")
    result, figures = run(CASES / "ss.params", tmp_path / "codes_ss.txt", table=table)
    assert result.returncode == 0, result.stderr
    width = float(figures["worst_eye_width_1e-12_ui"])
    assert 0.3 < width < float(figures["worst_eye_width_1e-6_ui"]) < 1.0
    assert float(figures["common_window_1e-12_ui"]) <= width
    plot = subprocess.run([sys.executable, PLOT, "--table", table, "--out", tmp_path / "ss.png"],
                          capture_output=True, text=True)
    assert plot.returncode == 0, plot.stderr
    assert (tmp_path / "ss.png").stat().st_size > 1000


# BAD INPUT

def test_missing_or_garbled_input_fails(tmp_path):
    good = ramp_params(tmp_path)
    symbols = pattern(tmp_path, [0, 3])
    cut = tmp_path / "cut.params"
    cut.write_text(good.read_text().replace("end\n", ""))
    garbled = tmp_path / "garbled.params"
    garbled.write_text(good.read_text().replace("rj_ps_rms 0.3", "rj_ps_rms 0.3ps"))
    no_rj = tmp_path / "no_rj.params"
    no_rj.write_text(good.read_text().replace("rj_ps_rms 0.3\n", ""))
    bad_symbols = tmp_path / "bad_symbols.txt"
    bad_symbols.write_text("0\n4\n")
    cases = [
        (tmp_path / "missing.params", codes(tmp_path), symbols),
        (cut, codes(tmp_path), symbols),
        (garbled, codes(tmp_path), symbols),
        (no_rj, codes(tmp_path), symbols),
        (good, tmp_path / "missing_codes.txt", symbols),
        (good, codes(tmp_path), bad_symbols),
    ]
    for params, codes_path, pattern_path in cases:
        result, figures = run(params, codes_path, pattern_path)
        assert result.returncode != 0, (params, codes_path, pattern_path)
        assert "worst_eye_width_1e-12_ps" not in figures


def test_plot_refuses_a_bad_table(tmp_path):
    table = tmp_path / "table.txt"
    result, _ = run(ramp_params(tmp_path), codes(tmp_path), pattern(tmp_path, [0, 3]), table)
    assert result.returncode == 0, result.stderr
    text = table.read_text()
    cases = {"missing": None, "garbled": text.replace("\n0.000000 ", "\n0.000000 x"),
             "headless": "".join(line + "\n" for line in text.splitlines() if not line.startswith("# rj_ps_rms"))}
    for name, content in cases.items():
        path = tmp_path / f"{name}.txt"
        if content is not None:
            assert content != text
            path.write_text(content)
        plot = subprocess.run([sys.executable, PLOT, "--table", path, "--out", tmp_path / f"{name}.png"],
                              capture_output=True, text=True)
        assert plot.returncode != 0, name
        assert not (tmp_path / f"{name}.png").exists()
