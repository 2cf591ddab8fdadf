import functools
import re
import math
import pathlib
import subprocess
import sys
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "driver" / "thevenin.sp"
sys.path.insert(0, str(ROOT / "benches"))

import driver_dc  # noqa: E402

VDD = 0.7
MIDDLE = VDD / 2
CODES = """# typical
zc_o = 16
zc_m = 17
bp_o = 31
bn_o = 56
bp_m = 24
bn_m = 38
c10 = 16
c01 = 16
ffe = 6
"""
DROPS = {"bias_p": 0.04, "switch_p": 0.04, "bias_n": 0.04, "switch_n": 0.04}


def assert_fails(call, *args):
    with pytest.raises(BaseException) as failure:
        call(*args)
    if failure.type is SystemExit:
        assert failure.value.code not in (None, 0)


# SYNTHETIC BENCH

def level_model(bottom=0.20, top=0.50, upper_nominal=0.42, lower_nominal=0.288):
    """Pad level at the middle far-end voltage; c10 moves level 2 up 2 mV a code, c01 level 1 down 1 mV."""
    def level(index, upper, lower):
        return [bottom, lower_nominal - 0.001 * (lower - 16), upper_nominal + 0.002 * (upper - 16), top][index]
    return level


def raw_text(points, plot="DC transfer characteristic"):
    names = list(points[0])
    lines = ["Title: * driver DC bench", "Plotname: %s" % plot, "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(points), "Variables:"]
    lines += ["\t%d\t%s\tvoltage" % (k, name) for k, name in enumerate(names)]
    lines.append("Values:")
    for number, vectors in enumerate(points):
        lines += ["%s\t%.17e" % (" %d" % number if k == 0 else "", vectors[name]) for k, name in enumerate(names)]
    return "\n".join(lines) + "\n\n"


def thevenin(level, impedance, sign):
    """Pad and far-end voltages of a source that gives level at the middle far end."""
    term = MIDDLE + sign * driver_dc.STEP_V
    source = MIDDLE + (level - MIDDLE) * (impedance + driver_dc.LOAD_OHM) / driver_dc.LOAD_OHM
    return term + driver_dc.LOAD_OHM * (source - term) / (impedance + driver_dc.LOAD_OHM), term


def operating_point(level, impedance, sign, drops):
    pad, term = thevenin(level, impedance, sign)
    up_middle = VDD - drops["bias_p"]
    down_middle = drops["bias_n"]
    # off halves float, so they look like large drops
    return {
        "v(v-sweep)": term, "v(pad)": pad, "v(term)": term, "v(xdrv.drv)": pad,
        "v(xdrv.xouter.x0.pm)": up_middle, "v(xdrv.xouter.x0.pd)": up_middle - drops["switch_p"],
        "v(xdrv.xouter.x0.nd)": pad, "v(xdrv.xouter.x0.nm)": 0.3,
        "v(xdrv.xmiddle.pm_h0)": 0.1, "v(xdrv.xmiddle.pd_h0)": pad,
        "v(xdrv.xmiddle.nd_h0)": down_middle + drops["switch_n"], "v(xdrv.xmiddle.nm_h0)": down_middle,
    }


def write_bench(folder, level=None, impedance=None, drops=None, codes=CODES):
    level = level or level_model()
    impedance = impedance or (lambda index, upper, lower: 50.0)
    drops = drops or {}
    (folder / "codes.txt").write_text(codes)
    for number, (index, upper, lower) in enumerate(driver_dc.states(driver_dc.read_codes(folder / "codes.txt"))):
        points = [operating_point(level(index, upper, lower), impedance(index, upper, lower), sign,
                                  dict(DROPS, **drops.get(2 * number + k, {})))
                  for k, sign in enumerate((-1, 1))]
        (folder / ("case%03d.raw" % number)).write_text(raw_text(points))
    return folder


def measure(folder, monkeypatch, capsys, call=None):
    monkeypatch.chdir(folder)
    if call is None:
        driver_dc.measure([str(VDD), "codes.txt"])
    else:
        call()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def close(value, expected):
    return math.isclose(value, expected, rel_tol=2e-5, abs_tol=1e-9)


# CODES FILE

def test_codes_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(CODES.replace("c01 = 16", "c01 = 7  # trained").replace("zc_o = 16", "zc_o = 31"))
    codes = driver_dc.read_codes(path)
    assert codes["c01"] == 7 and codes["bn_o"] == 56 and codes["ffe"] == 6 and codes["zc_o"] == 31


@pytest.mark.parametrize("text", [
    CODES.replace("zc_m = 17\n", ""),
    CODES.replace("c10 = 16", "c10 = sixteen"),
    CODES.replace("c10 = 16", "c10 16"),
    CODES.replace("c10 = 16", "c10 = 32"),
    CODES.replace("c10 = 16", "c10 = -1"),
    CODES.replace("ffe = 6", "ffe = 8"),
    CODES.replace("bp_o = 31", "bp_o = 64"),
    CODES.replace("zc_o = 16", "zc_o = 32"),
    CODES.replace("c10 = 16", "c10 = 16 = 17"),
    CODES.replace("c10 = 16", "c10 = "),
    CODES + "c10 = 17\n",
    CODES + "gain = 3\n",
    "",
])
def test_codes_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    assert_fails(driver_dc.read_codes, path)


def test_codes_missing_file(tmp_path):
    assert_fails(driver_dc.read_codes, tmp_path / "codes.txt")


# CASE TABLE

def test_cases_order(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(CODES.replace("c10 = 16", "c10 = 20").replace("c01 = 16", "c01 = 12"))
    codes = driver_dc.read_codes(path)
    states = driver_dc.states(codes)
    assert len(states) == 68
    assert states[:4] == [(index, 20, 12) for index in range(4)]
    assert states[4 + 5] == (2, 5, 12) and states[36 + 5] == (1, 20, 5)
    table = driver_dc.cases(codes)
    assert len(table) == 136
    assert table[:8] == [(index, 20, 12, sign) for index in range(4) for sign in (-1, 1)]
    assert table[8 + 2 * 5] == (2, 5, 12, -1) and table[9 + 2 * 5] == (2, 5, 12, 1)
    assert table[72 + 2 * 5] == (1, 20, 5, -1) and table[73 + 2 * 5] == (1, 20, 5, 1)
    assert table[71] == (2, 31, 12, 1) and table[135] == (1, 20, 31, 1)


def test_dc_deck_sweeps_each_state(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(CODES)
    deck = deck_text(driver_dc.deck_dc, path)
    # the trim states at code 16 are the level states 2 and 1
    assert deck.count("dc vterm 0.345 0.355 0.01") == 66
    assert "write case067.raw all" in deck and "write case068.raw" not in deck
    assert "write case020.raw" not in deck and "write case052.raw" not in deck
    # zc_o = 16 sets only bit 4, zc_m = 17 bits 0 and 4
    assert "vzo4 zo4_s 0 dc 0.7" in deck and "vzo0 zo0_s 0 dc 0" in deck
    assert "vzm0 zm0_s 0 dc 0.7" in deck and "vzm4 zm4_s 0 dc 0.7" in deck and "vzm1 zm1_s 0 dc 0" in deck
    assert "zo0 zo1 zo2 zo3 zo4 zm0 zm1 zm2 zm3 zm4 bpo0" in deck


def deck_text(call, codes_path):
    import contextlib
    import io
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        call(["header.spice", "cells.spice", "/project", str(codes_path), str(VDD)])
    return text.getvalue()


# RAW FILES

@functools.lru_cache(maxsize=None)
def cases():
    """Raw files of the Thevenin deck, written by ngspice for this test run."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="driver_raw_"))
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=60)
    names = ("ohm50_low.raw", "ohm50_high.raw", "ohm100_low.raw", "ohm100_high.raw")
    if done.returncode or not all((folder / name).is_file() for name in names):
        raise RuntimeError(f"ngspice did not write the raw files:\n{done.stdout}\n{done.stderr}")
    return folder


def test_raw_from_ngspice():
    table, points = driver_dc.read_raw(cases() / "ohm50_low.raw")
    assert points == 1
    assert set(table) == {"v(source)", "v(pad)", "v(term)", "i(vsource)", "i(vterm)"}
    assert close(table["v(pad)"][0], 0.4725) and close(table["v(term)"][0], 0.345)


def test_raw_every_truncation_fails(tmp_path):
    text = (cases() / "ohm50_low.raw").read_text()
    path = tmp_path / "case.raw"
    # only the closing blank line may go
    for length in range(len(text) - 1):
        path.write_text(text[:length])
        assert_fails(driver_dc.read_raw, path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN"])
def test_raw_not_finite(tmp_path, value):
    text = (cases() / "ohm50_low.raw").read_text().replace("4.725000000000001e-01", value)
    path = tmp_path / "case.raw"
    path.write_text(text)
    assert_fails(driver_dc.read_raw, path)


def test_raw_missing(tmp_path):
    assert_fails(driver_dc.read_raw, tmp_path / "case000.raw")


# NODES AND PAIRS

def test_node_names():
    raw = {"v(pad)": [0.4, 0.5], "term": [0.3, 0.35]}
    assert driver_dc.node(raw, "pad", 1) == 0.5 and driver_dc.node(raw, "term", 0) == 0.3
    assert_fails(driver_dc.node, raw, "drv", 0)


def ngspice_pair(first, second):
    raw = {}
    for name in (first, second):
        table, _ = driver_dc.read_raw(cases() / name)
        for key, values in table.items():
            raw.setdefault(key, []).extend(values)
    return driver_dc.pair(raw, 0)


@pytest.mark.parametrize("first, second, impedance, level", [
    ("ohm50_low.raw", "ohm50_high.raw", 50.0, 0.475),
    ("ohm50_high.raw", "ohm50_low.raw", 50.0, 0.475),
    ("ohm100_low.raw", "ohm100_high.raw", 100.0, 0.35 + 0.125 / 1.5),
    ("ohm100_high.raw", "ohm100_low.raw", 100.0, 0.35 + 0.125 / 1.5),
])
def test_pair_ngspice(first, second, impedance, level):
    v, z = ngspice_pair(first, second)
    assert close(z, impedance) and close(v, level)


def test_pair_keeps_sign():
    # a pad that falls while the far end rises is a negative dV/dI, never folded to positive
    raw = {"pad": [0.45, 0.44], "term": [0.345, 0.355]}
    v, z = driver_dc.pair(raw, 0)
    assert close(z, -25.0) and close(v, 0.445)


def test_pair_without_step():
    raw = {"pad": [0.45, 0.45], "term": [0.35, 0.35]}
    assert_fails(driver_dc.pair, raw, 0)


# FET DROP

def leg(prefix, pm, pd, nd, nm):
    return {"v(%spm%s)" % prefix: [pm], "v(%spd%s)" % prefix: [pd],
            "v(%snd%s)" % prefix: [nd], "v(%snm%s)" % prefix: [nm]}


def up_leg(prefix, bias, switch, drv=0.4):
    return leg(prefix, VDD - bias, VDD - bias - switch, drv, 0.3)


def down_leg(prefix, bias, switch, drv=0.4):
    return leg(prefix, 0.1, drv, bias + switch, bias)


@pytest.mark.parametrize("drops, worst", [
    ((0.07, 0.03, 0.02, 0.01), 0.07),
    ((0.03, 0.07, 0.02, 0.01), 0.07),
    ((0.01, 0.02, 0.07, 0.03), 0.07),
    ((0.01, 0.02, 0.03, 0.07), 0.07),
])
@pytest.mark.parametrize("up_first", [True, False])
def test_fet_drop_worst(drops, worst, up_first):
    bias_p, switch_p, bias_n, switch_n = drops
    legs = [up_leg(("xdrv.xouter.", ""), bias_p, switch_p), down_leg(("xdrv.xmiddle.", "_l3"), bias_n, switch_n)]
    raw = {"v(xdrv.drv)": [0.4]}
    for part in legs if up_first else legs[::-1]:
        raw.update(part)
    assert close(driver_dc.fet_drop(raw, VDD, 0), worst)


def test_fet_drop_skips_off_legs():
    raw = {"xdrv.drv": [0.4]}
    raw.update(up_leg(("xdrv.xouter.x0.", ""), 0.02, 0.03))
    # 4 mV across the ballast is below the conduction threshold
    raw.update(leg(("xdrv.xmiddle.", "_h1"), 0.2, 0.404, 0.396, 0.3))
    assert close(driver_dc.fet_drop(raw, VDD, 0), 0.03)


@pytest.mark.parametrize("up_first", [True, False])
def test_fet_drop_half_legs(up_first):
    # fine legs have only a pull-up or only a pull-down half
    up = {"v(xdrv.xouter.pm_up3)": [VDD - 0.06], "v(xdrv.xouter.pd_up3)": [VDD - 0.08]}
    down = {"v(xdrv.xouter.nd_dn2)": [0.05], "v(xdrv.xouter.nm_dn2)": [0.01]}
    raw = {"v(xdrv.drv)": [0.4]}
    for part in (up, down) if up_first else (down, up):
        raw.update(part)
    assert close(driver_dc.fet_drop(raw, VDD, 0), 0.06)
    raw["v(xdrv.xouter.nd_dn2)"] = [0.09]
    assert close(driver_dc.fet_drop(raw, VDD, 0), 0.08)


@pytest.mark.parametrize("first, second", [(0.07, 0.03), (0.03, 0.07)])
def test_fet_drops_each_point_alone(first, second):
    # the same legs at two points, each point with its own worst drop
    raw = {"v(xdrv.drv)": [0.4, 0.4]}
    for name, values in up_leg(("xdrv.xouter.", ""), first, 0.01).items():
        raw[name] = values + up_leg(("xdrv.xouter.", ""), second, 0.01)[name]
    assert [round(value, 6) for value in driver_dc.fet_drops(raw, VDD, [0, 1])] == [first, second]
    assert close(driver_dc.fet_drop(raw, VDD, 1), second)
    # nothing conducts at the second point
    raw["v(xdrv.drv)"] = raw["v(xdrv.xouter.nd)"] = [0.4, VDD]
    assert_fails(driver_dc.fet_drops, raw, VDD, [0, 1])


def test_fet_drop_no_legs():
    assert_fails(driver_dc.fet_drop, {"v(xdrv.drv)": [0.4], "v(pad)": [0.4]}, VDD, 0)


def test_fet_drop_nothing_conducts():
    raw = {"v(xdrv.drv)": [0.4]}
    raw.update(leg(("xdrv.xouter.", ""), 0.5, 0.4, 0.4, 0.2))
    assert_fails(driver_dc.fet_drop, raw, VDD, 0)


# MEASURE

def test_measure_figures(tmp_path, monkeypatch, capsys):
    figures = measure(write_bench(tmp_path), monkeypatch, capsys)
    expected = {
        "impedance_min_ohm": 50.0, "impedance_max_ohm": 50.0, "fet_drop_max_v": 0.04,
        "level0_v": 0.20, "level1_v": 0.288, "level2_v": 0.42, "level3_v": 0.50,
        "impedance_level0_ohm": 50.0, "impedance_level3_ohm": 50.0,
        "middle_eye_v": 0.132,
        "trim_up_pct": 100 * 0.045 / 0.132,
        "trim_down_pct": 100 * 0.048 / 0.132,
        "trim_level_up_pct": 100 * 0.015 / 0.132,
        "trim_level_down_pct": 100 * 0.016 / 0.132,
        "trim_step_pct": 100 * 0.0015 / 0.132,
        "rlm_linear_pct": 100.0, "code_linear_hi": 6, "code_linear_lo": 4,
    }
    for name, value in expected.items():
        assert close(figures[name], value), name


def test_measure_levels_follow_codes(tmp_path, monkeypatch, capsys):
    codes = CODES.replace("c10 = 16", "c10 = 20").replace("c01 = 16", "c01 = 12")
    figures = measure(write_bench(tmp_path, codes=codes), monkeypatch, capsys)
    assert close(figures["level1_v"], 0.292) and close(figures["level2_v"], 0.428)
    assert close(figures["middle_eye_v"], 0.132)


@pytest.mark.parametrize("impedance", [50.0, 100.0])
def test_measure_impedance(tmp_path, monkeypatch, capsys, impedance):
    figures = measure(write_bench(tmp_path, impedance=lambda *case: impedance), monkeypatch, capsys)
    assert close(figures["impedance_min_ohm"], impedance) and close(figures["impedance_max_ohm"], impedance)
    assert close(figures["level0_v"], 0.20) and close(figures["level3_v"], 0.50)


@pytest.mark.parametrize("table, low, high", [
    ({(0, 16, 16): 46.0, (3, 16, 16): 54.0}, 46.0, 54.0),
    ({(0, 16, 16): 54.0, (3, 16, 16): 46.0}, 46.0, 54.0),
    ({(2, 31, 16): 44.0, (1, 16, 0): 57.0}, 44.0, 57.0),
    ({(2, 31, 16): 57.0, (1, 16, 0): 44.0}, 44.0, 57.0),
])
def test_measure_impedance_extremes(tmp_path, monkeypatch, capsys, table, low, high):
    bench = write_bench(tmp_path, impedance=lambda *case: table.get(case, 50.0))
    figures = measure(bench, monkeypatch, capsys)
    assert close(figures["impedance_min_ohm"], low) and close(figures["impedance_max_ohm"], high)
    for index in range(4):
        assert close(figures["impedance_level%d_ohm" % index], table.get((index, 16, 16), 50.0))


@pytest.mark.parametrize("first, last", [(0.09, 0.07), (0.07, 0.09)])
def test_measure_fet_drop_worst(tmp_path, monkeypatch, capsys, first, last):
    drops = {0: {"switch_p": first}, 135: {"bias_n": last}}
    # point 135 is the second point of the last state
    figures = measure(write_bench(tmp_path, drops=drops), monkeypatch, capsys)
    assert close(figures["fet_drop_max_v"], 0.09)


@pytest.mark.parametrize("bottom, top, rlm, hi, lo", [
    (0.26, 0.50, 300 * 0.044 / 0.24, None, 0),
    (0.20, 0.44, 300 * 0.052 / 0.24, 0, None),
    (0.00, 0.70, 300 * 0.177 / 0.70, 31, 31),
])
def test_measure_rlm_smallest_spacing(tmp_path, monkeypatch, capsys, bottom, top, rlm, hi, lo):
    bench = write_bench(tmp_path, level=level_model(bottom=bottom, top=top))
    figures = measure(bench, monkeypatch, capsys)
    assert close(figures["rlm_linear_pct"], rlm)
    # a code that leaves the smallest spacing alone ties, and then either choice is right
    assert hi is None or figures["code_linear_hi"] == hi
    assert lo is None or figures["code_linear_lo"] == lo


def test_measure_trim_direction(tmp_path, monkeypatch, capsys):
    # codes above 16 pulling the middle levels inward must read as negative range
    def level(index, upper, lower):
        return [0.20, 0.288 + 0.001 * (lower - 16), 0.42 - 0.002 * (upper - 16), 0.50][index]
    figures = measure(write_bench(tmp_path, level=level), monkeypatch, capsys)
    assert close(figures["trim_up_pct"], -100 * 0.045 / 0.132)
    assert close(figures["trim_down_pct"], -100 * 0.048 / 0.132)
    assert close(figures["trim_level_up_pct"], -100 * 0.030 / 0.132)
    assert close(figures["trim_level_down_pct"], -100 * 0.032 / 0.132)


@pytest.mark.parametrize("upper_slope, lower_slope", [(0.002, 0.001), (0.001, 0.002)])
def test_measure_trim_one_level_worst(tmp_path, monkeypatch, capsys, upper_slope, lower_slope):
    # the level that moves less sets the one-level figures, whichever it is
    def level(index, upper, lower):
        return [0.20, 0.288 - lower_slope * (lower - 16), 0.42 + upper_slope * (upper - 16), 0.50][index]
    figures = measure(write_bench(tmp_path, level=level), monkeypatch, capsys)
    assert close(figures["trim_level_up_pct"], 100 * 0.015 / 0.132)
    assert close(figures["trim_level_down_pct"], 100 * 0.016 / 0.132)
    assert close(figures["trim_up_pct"], 100 * 0.045 / 0.132)


@pytest.mark.parametrize("level", [
    lambda index, upper, lower: VDD - level_model()(index, upper, lower),
    level_model(upper_nominal=0.30, lower_nominal=0.40),
])
def test_measure_levels_out_of_order(tmp_path, monkeypatch, capsys, level):
    bench = write_bench(tmp_path, level=level)
    assert_fails(measure, bench, monkeypatch, capsys)


@pytest.mark.parametrize("c10, c01, shared", [(16, 16, {20: 2, 52: 1}), (20, 16, {24: 2, 52: 1}),
                                              (16, 9, {20: 2, 45: 1}), (3, 30, {7: 2, 66: 1})])
def test_trim_states_at_the_level_codes_run_once(tmp_path, monkeypatch, capsys, c10, c01, shared):
    codes = CODES.replace("c10 = 16", "c10 = %d" % c10).replace("c01 = 16", "c01 = %d" % c01)
    bench = write_bench(tmp_path, codes=codes)
    parsed = driver_dc.read_codes(bench / "codes.txt")
    sources = driver_dc.state_sources(parsed)
    assert {number: source for number, source in enumerate(sources) if number != source} == shared
    for number in shared:
        (bench / ("case%03d.raw" % number)).unlink()
    figures = measure(bench, monkeypatch, capsys)
    assert close(figures["level2_v"], 0.42 + 0.002 * (c10 - 16)) and close(figures["level1_v"], 0.288 - 0.001 * (c01 - 16))
    assert close(figures["middle_eye_v"], 0.132)
    deck = deck_text(driver_dc.deck_dc, bench / "codes.txt")
    assert all("write case%03d.raw" % number not in deck for number in shared)
    (bench / ("case%03d.raw" % (min(shared) + 1))).unlink()
    assert_fails(measure, bench, monkeypatch, capsys)


def test_measure_missing_case(tmp_path, monkeypatch, capsys):
    bench = write_bench(tmp_path)
    (bench / "case040.raw").unlink()
    assert_fails(measure, bench, monkeypatch, capsys)


def test_measure_missing_codes(tmp_path, monkeypatch, capsys):
    bench = write_bench(tmp_path)
    (bench / "codes.txt").unlink()
    assert_fails(measure, bench, monkeypatch, capsys)


def test_measure_garbled_codes(tmp_path, monkeypatch, capsys):
    bench = write_bench(tmp_path)
    (bench / "codes.txt").write_text(CODES.replace("c01 = 16", "c01 = 40"))
    assert_fails(measure, bench, monkeypatch, capsys)


@pytest.mark.parametrize("number, old, new", [
    (30, "No. Points: 2", "No. Points: 1"),
    (30, "No. Points: 2", "No. Points: 3"),
    (30, "\tv(term)\t", "\tv(farend)\t"),
    (30, "\tv(xdrv.drv)\t", "\tv(xdrv.driver)\t"),
])
def test_measure_missing_point(tmp_path, monkeypatch, capsys, number, old, new):
    bench = write_bench(tmp_path)
    path = bench / ("case%03d.raw" % number)
    path.write_text(path.read_text().replace(old, new))
    assert_fails(measure, bench, monkeypatch, capsys)


@pytest.mark.parametrize("number, vector", [(30, "v(pad)"), (50, "v(term)"), (67, "v(xdrv.xmiddle.nm_h0)"),
                                            (21, "v(xdrv.xouter.x0.pm)")])
def test_measure_nan(tmp_path, monkeypatch, capsys, number, vector):
    bench = write_bench(tmp_path)
    path = bench / ("case%03d.raw" % number)
    lines = path.read_text().splitlines()
    row = [k for k, line in enumerate(lines) if line.split("\t")[-2:-1] == [vector]][0]
    values = lines.index("Values:") + 1
    column = int(lines[row].split("\t")[1])
    lines[values + column] = lines[values + column].rsplit("\t", 1)[0] + "\tnan"
    path.write_text("\n".join(lines) + "\n\n")
    assert_fails(measure, bench, monkeypatch, capsys)


def test_measure_truncated_number(tmp_path, monkeypatch, capsys):
    # cut inside the exponent of the last value, which still parses as a float
    bench = write_bench(tmp_path)
    path = bench / "case050.raw"
    text = path.read_text().rstrip("\n")
    path.write_text(text[:text.rindex("e")])
    assert_fails(measure, bench, monkeypatch, capsys)


# COMMAND LINE

def test_command_line(tmp_path):
    bench = write_bench(tmp_path)
    command = [sys.executable, str(ROOT / "benches" / "driver_dc.py"), "measure", str(VDD), "codes.txt"]
    result = subprocess.run(command, cwd=bench, capture_output=True, text=True)
    assert result.returncode == 0 and "impedance_min_ohm = 50\n" in result.stdout

    (bench / "case067.raw").write_text("")
    result = subprocess.run(command, cwd=bench, capture_output=True, text=True)
    assert result.returncode != 0 and "rlm_linear_pct" not in result.stdout


# SET DECK

SET_IMPEDANCE = {"mid": 50.0, "weak": 53.0, "strong": 48.0, "zc0": 100.0, "zc31": 35.0}


def write_sets(folder, impedance=None, level=None):
    impedance = impedance or (lambda copy, state: SET_IMPEDANCE[state] + (0.5 if "middle" in copy else 0.0))
    level = level or (lambda copy, state: 0.525 if copy.endswith("up") else 0.175)
    copies = ["%s_%s" % (name, polarity) for name in driver_dc.SETS for polarity in driver_dc.POLARITIES]
    for number, state in enumerate(driver_dc.SET_STATES):
        points = []
        for sign in (-1, 1):
            vectors = {"v(v-sweep)": MIDDLE + sign * driver_dc.STEP_V}
            for copy in copies:
                pad, term = thevenin(level(copy, state), impedance(copy, state), sign)
                vectors["v(pad_%s)" % copy] = pad
                vectors["v(term)"] = term
            points.append(vectors)
        (folder / ("set%03d.raw" % number)).write_text(raw_text(points))
    return folder


def measure_sets(folder, monkeypatch, capsys):
    return measure(folder, monkeypatch, capsys, lambda: driver_dc.measure_sets([]))


def test_sets_figures(tmp_path, monkeypatch, capsys):
    figures = measure_sets(write_sets(tmp_path), monkeypatch, capsys)
    for name in driver_dc.SETS:
        extra = 0.5 if name == "middle" else 0.0
        for polarity in driver_dc.POLARITIES:
            copy = "%s_%s" % (name, polarity)
            assert close(figures["fine_%s_ohm" % copy], 5.0)
            assert close(figures["fine_%s_below_ohm" % copy], 2.0)
            assert close(figures["fine_%s_above_ohm" % copy], 3.0)
            assert close(figures["zc0_%s_ohm" % copy], 100.0 + extra)
            assert close(figures["zc31_%s_ohm" % copy], 35.0 + extra)


@pytest.mark.parametrize("swap", [("weak", "strong"), ("zc0", "zc31"), ("mid", "weak"), ("strong", "zc31")])
def test_sets_out_of_order(tmp_path, monkeypatch, capsys, swap):
    table = dict(SET_IMPEDANCE, **{swap[0]: SET_IMPEDANCE[swap[1]], swap[1]: SET_IMPEDANCE[swap[0]]})
    bench = write_sets(tmp_path, impedance=lambda copy, state: table[state] if copy == "middle_down" else SET_IMPEDANCE[state])
    assert_fails(measure_sets, bench, monkeypatch, capsys)


@pytest.mark.parametrize("end", [("strong", "zc31"), ("weak", "zc0")])
def test_sets_coarse_code_at_an_end(tmp_path, monkeypatch, capsys, end):
    # a set calibrated to coarse code 31 (or 0): its fine end state is the coarse end state,
    # equal but for the solver's last digits, in either order
    for sign in (1e-6, -1e-6):
        table = dict(SET_IMPEDANCE, **{end[0]: SET_IMPEDANCE[end[1]] + sign})
        bench = write_sets(tmp_path, impedance=lambda copy, state: table[state] if copy == "outer_up" else SET_IMPEDANCE[state])
        figures = measure_sets(bench, monkeypatch, capsys)
        assert close(figures["zc31_outer_up_ohm"], 35.0) and close(figures["zc0_outer_up_ohm"], 100.0)


def test_sets_wrong_direction(tmp_path, monkeypatch, capsys):
    # a pull-up copy whose pad sits below the far end pulls down
    bench = write_sets(tmp_path, level=lambda copy, state: 0.175 if copy == "outer_up" and state == "zc0" else
                       (0.525 if copy.endswith("up") else 0.175))
    assert_fails(measure_sets, bench, monkeypatch, capsys)


@pytest.mark.parametrize("damage", ["missing", "one point", "no pad"])
def test_sets_bad_files(tmp_path, monkeypatch, capsys, damage):
    bench = write_sets(tmp_path)
    path = bench / "set003.raw"
    if damage == "missing":
        path.unlink()
    elif damage == "one point":
        lines = path.read_text().splitlines()
        values = lines.index("Values:")
        count = int(lines[3].split(":")[1])
        path.write_text("\n".join(lines[:values + 1 + count]).replace("No. Points: 2", "No. Points: 1") + "\n\n")
    else:
        path.write_text(path.read_text().replace("v(pad_middle_up)", "v(pad_middle)"))
    assert_fails(measure_sets, bench, monkeypatch, capsys)


def test_sets_deck_states(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(CODES)
    deck = deck_text(driver_dc.deck_sets, path)
    assert deck.count("dc vterm") == 5 and "write set004.raw all" in deck
    # the weak state turns every fine pull-down leg off and every fine pull-up leg off
    assert driver_dc.set_codes(driver_dc.read_codes(path), "outer", "up", "weak") == (16, 0, 63)
    assert driver_dc.set_codes(driver_dc.read_codes(path), "middle", "down", "zc31") == (31, 63, 0)
    assert driver_dc.set_codes(driver_dc.read_codes(path), "middle", "up", "mid") == (17, 32, 32)
    assert "xouter_up VDD 0 0 0 0 0 f0 f1 f2 zc_outer_up_0" in deck
    assert "xmiddle_down VDD 0 VDD VDD VDD VDD VDD VDD VDD VDD f0 f1 f2 th0" in deck


# DC PARTS

@pytest.mark.parametrize("part, numbers", [
    ("all", range(68)), ("levels", range(4)), ("ends", [0, 1, 2, 3, 4, 35, 36, 67]), ("trim", range(4, 68)),
    ("trim_upper", range(5, 35)), ("trim_lower", range(37, 67)),
])
def test_dc_deck_parts(tmp_path, part, numbers):
    path = tmp_path / "codes.txt"
    path.write_text(CODES)
    import contextlib
    import io
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        driver_dc.deck_dc(["header.spice", "cells.spice", "/project", str(path), str(VDD), part])
    deck = text.getvalue()
    written = [int(number) for number in re.findall(r"write case(\d+)\.raw", deck)]
    assert written == [number for number in numbers if number not in (20, 52)]
    assert deck.count("dc vterm") == len(written)
    # a part starts from its own first state, so every trim and level source is set in it
    assert deck.split("dc vterm")[0].count("alter vth") == 5 and "alter vd11 dc = 0" in deck.split("dc vterm")[0]


def test_dc_deck_unknown_part(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(CODES)
    assert_fails(driver_dc.deck_dc, ["header.spice", "cells.spice", "/project", str(path), str(VDD), "upper"])


# MISMATCH SEEDS

SEEDS = 8


def seed_note(folder, seed, part=driver_dc.SEED_PART, sigma=15.0, stream=1, instances=1958, draw="1.5e-02"):
    (folder / ("dc_%s.sp" % part)).write_text(
        "* driver DC bench\n* mismatch: seed %d, sigma %g mV, %d transistor instances, stream %d\n"
        "n.xdrv.n1 pad d11 0 0 nmos_lvt nfin=1 l=20n delvtrand=%s\n.control\n%s\n.endc\n" %
        (seed, sigma, instances, stream, draw, "write case000.raw all" if part == driver_dc.SEED_PART else "write case005.raw all"))


def write_seeds(folder, impedance=None, level=None, drops=None, worst=None, notes=None):
    """Nominal and seed benches; impedance, level and drops take the seed first (0 the nominal)."""
    impedance = impedance or (lambda seed, *state: 50.0)
    level = level or (lambda seed, *state: level_model()(*state))
    drops = drops or {}
    notes = notes or {}
    write_bench(folder, level=lambda *state: level(0, *state), impedance=lambda *state: impedance(0, *state),
                drops=drops.get(0))
    for seed in range(1, SEEDS + 1):
        place = folder / ("seed%d" % seed)
        place.mkdir(exist_ok=True)
        write_bench(place, level=lambda *state, seed=seed: level(seed, *state),
                    impedance=lambda *state, seed=seed: impedance(seed, *state), drops=drops.get(seed))
        seed_note(place, seed, **notes.get(seed, {}))
        if seed == worst:
            for part in driver_dc.TRIM_PARTS:
                seed_note(place, seed, part, **notes.get(-seed, {}))
    return folder


def measure_seeds(folder, monkeypatch, capsys, worst):
    monkeypatch.chdir(folder)
    driver_dc.measure_seeds([str(VDD), str(SEEDS), str(worst)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, out


def find_worst(folder, monkeypatch, capsys):
    monkeypatch.chdir(folder)
    driver_dc.find_worst([str(VDD), str(SEEDS)])
    return int(capsys.readouterr().out)


def test_seeds_figures(tmp_path, monkeypatch, capsys):
    # seed 5 sits 6 ohm high at level 0 and trims 3 mV a code, the other seeds 1 ohm high and 2 mV
    def impedance(seed, index, upper, lower):
        if seed == 5:
            return {(0, 16, 16): 56.0, (2, 31, 16): 44.0}.get((index, upper, lower), 50.0)
        return 50.0 + (1.0 if seed and index == 3 else 0.0)

    def level(seed, index, upper, lower):
        if seed == 5:
            return [0.20, 0.288 - 0.001 * (lower - 16), 0.42 + 0.003 * (upper - 16), 0.50][index]
        return level_model()(index, upper, lower)

    bench = write_seeds(tmp_path, impedance=impedance, level=level, worst=5)
    assert find_worst(bench, monkeypatch, capsys) == 5
    figures, out = measure_seeds(bench, monkeypatch, capsys, 5)
    assert "trim figures from seed 5" in out
    expected = {
        "impedance_min_ohm": 44.0, "impedance_max_ohm": 56.0, "mismatch_seeds": 8, "sigma_vth_mv": 15,
        "trim_seed": 5, "trim_seed_impedance_min_ohm": 44.0, "trim_seed_impedance_max_ohm": 50.0,
        "level0_v": 0.20, "level2_v": 0.42, "impedance_level3_ohm": 50.0, "middle_eye_v": 0.132,
        "trim_up_pct": 100 * (0.045 + 0.015) / 0.132, "trim_down_pct": 100 * (0.048 + 0.016) / 0.132,
        "trim_step_pct": 100 * 0.002 / 0.132, "trim_seed_middle_eye_v": 0.132,
        "seed5_impedance_level0_ohm": 56.0, "seed2_impedance_level3_ohm": 51.0, "seed2_impedance_level0_ohm": 50.0,
        "fet_drop_max_v": 0.04,
    }
    for name, value in expected.items():
        assert close(figures[name], value), name
    assert sum(name.endswith("_ohm") and name.startswith("seed") for name in figures) == 4 * SEEDS


def slopes(table):
    """Levels with c10 moving level 2 up and c01 moving level 1 down, at each case's own slopes in V a code."""
    def level(seed, index, upper, lower):
        upper_slope, lower_slope = table.get(seed, (0.002, 0.001))
        return [0.20, 0.288 - lower_slope * (lower - 16), 0.42 + upper_slope * (upper - 16), 0.50][index]
    return level


def test_seeds_one_level_known_answer(tmp_path, monkeypatch, capsys):
    # c10 moves 2 mV a code, c01 1 mV, so c01 sets both figures: 15 and 16 mV of a 132 mV eye
    bench = write_seeds(tmp_path, level=slopes({}), worst=1)
    figures, out = measure_seeds(bench, monkeypatch, capsys, 1)
    assert close(figures["trim_level_up_pct"], 100 * 0.015 / 0.132)
    assert close(figures["trim_level_down_pct"], 100 * 0.016 / 0.132)
    for case in ["nominal"] + ["seed%d" % seed for seed in range(1, SEEDS + 1)]:
        assert close(figures[case + "_trim_level_up_pct"], 100 * 0.015 / 0.132), case
    assert "one-level trim figures from every case" in out


@pytest.mark.parametrize("case", [0, 1, 4, 8])
@pytest.mark.parametrize("weak", ["c10", "c01"])
def test_seeds_one_level_worst_case(tmp_path, monkeypatch, capsys, case, weak):
    # one case, the nominal or a seed that is not the trim seed, moves one level by 0.5 mV a
    # code; its figures are the rows, whichever code and case it is
    slow = (0.0005, 0.002) if weak == "c10" else (0.002, 0.0005)
    bench = write_seeds(tmp_path, level=slopes({case: slow}), worst=1)
    figures, _ = measure_seeds(bench, monkeypatch, capsys, 1)
    assert close(figures["trim_level_up_pct"], 100 * 0.0075 / 0.132)
    assert close(figures["trim_level_down_pct"], 100 * 0.008 / 0.132)
    name = "nominal" if case == 0 else "seed%d" % case
    assert close(figures[name + "_trim_level_up_pct"], 100 * 0.0075 / 0.132)
    # the trim seed's own figures stay its own
    assert close(figures["trim_up_pct"], 100 * (0.0075 + 0.030) / 0.132 if case == 1 else 100 * 0.045 / 0.132)


@pytest.mark.parametrize("wrong", ["c10", "c01"])
def test_seeds_one_level_swapped_side(tmp_path, monkeypatch, capsys, wrong):
    # a seed whose level moves inward with its code reads negative, never as a gain
    slope = (-0.002, 0.001) if wrong == "c10" else (0.002, -0.001)
    bench = write_seeds(tmp_path, level=slopes({6: slope}), worst=1)
    figures, _ = measure_seeds(bench, monkeypatch, capsys, 1)
    moved = 0.030 if wrong == "c10" else 0.015
    assert close(figures["trim_level_up_pct"], -100 * moved / 0.132)
    assert close(figures["trim_level_down_pct"], -100 * (0.032 if wrong == "c10" else 0.016) / 0.132)


def test_seeds_end_impedances_count(tmp_path, monkeypatch, capsys):
    # the end states of a seed that is not the trim seed bound the impedance rows
    table = {(2, 0, 16): 44.5, (1, 16, 31): 55.5}
    bench = write_seeds(tmp_path, impedance=lambda seed, *state: table.get(state, 50.0) if seed == 7 else 50.0,
                        worst=1)
    figures, _ = measure_seeds(bench, monkeypatch, capsys, 1)
    assert close(figures["impedance_min_ohm"], 44.5) and close(figures["impedance_max_ohm"], 55.5)


@pytest.mark.parametrize("high, low", [(2, 7), (7, 2)])
@pytest.mark.parametrize("high_wins", [True, False])
def test_worst_seed_either_side_and_order(tmp_path, monkeypatch, capsys, high, low, high_wins):
    # one seed lies above 50 ohm and one below; the larger distance wins, whichever seed number it has
    above, below = (54.0, 47.0) if high_wins else (53.0, 45.5)
    table = {high: {(1, 16, 16): above}, low: {(2, 16, 16): below}}
    bench = write_seeds(tmp_path, impedance=lambda seed, *state: table.get(seed, {}).get(state, 50.2),
                        worst=high if high_wins else low)
    worst = find_worst(bench, monkeypatch, capsys)
    assert worst == (high if high_wins else low)
    figures, _ = measure_seeds(bench, monkeypatch, capsys, worst)
    assert close(figures["impedance_min_ohm"], below) and close(figures["impedance_max_ohm"], above)
    assert figures["trim_seed"] == worst


def test_worst_seed_tie_takes_the_lowest(tmp_path, monkeypatch, capsys):
    table = {3: 47.0, 6: 53.0}
    bench = write_seeds(tmp_path, impedance=lambda seed, index, *codes: table.get(seed, 50.0) if index == 0 else 50.0)
    assert find_worst(bench, monkeypatch, capsys) == 3


def test_nominal_levels_count(tmp_path, monkeypatch, capsys):
    # the nominal case is never the trim seed, but its levels bound the impedance
    bench = write_seeds(tmp_path, impedance=lambda seed, index, *codes: 57.5 if seed == 0 and index == 2 else 50.0,
                        worst=1)
    assert find_worst(bench, monkeypatch, capsys) == 1
    figures, _ = measure_seeds(bench, monkeypatch, capsys, 1)
    assert close(figures["impedance_max_ohm"], 57.5) and close(figures["impedance_level2_ohm"], 57.5)


@pytest.mark.parametrize("seed, point", [(0, 3), (6, 6)])
def test_seeds_fet_drop(tmp_path, monkeypatch, capsys, seed, point):
    bench = write_seeds(tmp_path, drops={seed: {point: {"bias_n": 0.095}}}, worst=1)
    figures, _ = measure_seeds(bench, monkeypatch, capsys, 1)
    assert close(figures["fet_drop_max_v"], 0.095)


def test_seeds_wrong_trim_seed(tmp_path, monkeypatch, capsys):
    bench = write_seeds(tmp_path, impedance=lambda seed, index, *codes: 52.0 if seed == 4 else 50.0, worst=4)
    for part in driver_dc.TRIM_PARTS:
        seed_note(bench / "seed2", 2, part)
    assert_fails(measure_seeds, bench, monkeypatch, capsys, 2)
    measure_seeds(bench, monkeypatch, capsys, 4)


@pytest.mark.parametrize("damage", [
    "no seed folder", "missing level raw", "missing trim raw", "missing codes", "garbled codes", "truncated raw",
    "no note", "no trim note", "note of another seed", "note of the replica stream", "other sigma", "no instances",
    "levels out of order", "trim draws differ", "trim deck cut", "no lower trim note", "lower trim draws differ",
    "missing end raw", "missing nominal trim raw", "seed trim codes off 16", "nominal trim codes off 16",
])
def test_seeds_damaged(tmp_path, monkeypatch, capsys, damage):
    bench = write_seeds(tmp_path, impedance=lambda seed, index, *codes: 52.0 if seed == 3 else 50.0, worst=3)
    if damage == "no seed folder":
        import shutil
        shutil.rmtree(bench / "seed8")
    elif damage == "missing level raw":
        (bench / "seed6" / "case002.raw").unlink()
    elif damage == "missing trim raw":
        (bench / "seed3" / "case050.raw").unlink()
    elif damage == "missing codes":
        (bench / "seed1" / "codes.txt").unlink()
    elif damage == "garbled codes":
        (bench / "seed7" / "codes.txt").write_text(CODES.replace("bn_o = 56", "bn_o = 5 6"))
    elif damage == "truncated raw":
        path = bench / "seed4" / "case001.raw"
        path.write_text(path.read_text()[:-40])
    elif damage == "no note":
        (bench / "seed5" / "dc_ends.sp").unlink()
    elif damage == "no trim note":
        (bench / "seed3" / "dc_trim_upper.sp").write_text("* driver DC bench\n.include cells.spice\n")
    elif damage == "no lower trim note":
        (bench / "seed3" / "dc_trim_lower.sp").unlink()
    elif damage == "note of another seed":
        seed_note(bench / "seed5", 4)
    elif damage == "note of the replica stream":
        (bench / "seed2" / "dc_ends.sp").write_text(
            "* driver DC bench\n* mismatch: seed 2, sigma 15 mV, 1958 transistor instances\n")
    elif damage == "other sigma":
        seed_note(bench / "seed3", 3, "trim_upper", sigma=10.0)
    elif damage == "no instances":
        seed_note(bench / "seed8", 8, instances=0)
    elif damage == "trim draws differ":
        seed_note(bench / "seed3", 3, "trim_upper", draw="-1.5e-02")
    elif damage == "lower trim draws differ":
        seed_note(bench / "seed3", 3, "trim_lower", draw="-1.5e-02")
    elif damage == "missing end raw":
        (bench / "seed6" / "case067.raw").unlink()
    elif damage == "missing nominal trim raw":
        (bench / "case050.raw").unlink()
    elif damage == "seed trim codes off 16":
        (bench / "seed2" / "codes.txt").write_text(CODES.replace("c01 = 16", "c01 = 17"))
    elif damage == "nominal trim codes off 16":
        (bench / "codes.txt").write_text(CODES.replace("c10 = 16", "c10 = 15"))
    elif damage == "trim deck cut":
        path = bench / "seed3" / "dc_trim_lower.sp"
        path.write_text(path.read_text().split(".control")[0])
    else:
        write_bench(bench / "seed2", level=level_model(upper_nominal=0.25))
    assert_fails(measure_seeds, bench, monkeypatch, capsys, 3)


def test_note_of_a_flattened_deck(tmp_path, monkeypatch):
    # the note that mismatch.py writes is the one the measurement reads
    folder = tmp_path / "seed4"
    folder.mkdir()
    deck = folder / "dc_levels_nominal.sp"
    deck.write_text("* driver DC bench\nvg g 0 dc 0.3\nx1 d g unit\n.subckt unit d g\n"
                    "n1 d g 0 0 nmos_lvt nfin=1 l=20n\n.ends\n.end\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), str(deck), "--seed", "4",
                           "--stream", "driver", "--output", str(folder / "dc_levels.sp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    monkeypatch.chdir(tmp_path)
    assert driver_dc.seed_sigma(4) == 15.0
    assert_fails(driver_dc.seed_sigma, 3)


def fake_project(folder):
    """A driver side of one transistor behind the bench's own ports, and an empty pad."""
    (folder / "lane").mkdir()
    ports = driver_dc.side_ports().split()
    (folder / "lane" / "driver_side.sp").write_text(
        ".subckt driver_side %s\nn1 pad d11 0 0 nmos_lvt nfin=1 l=20n\nn2 pad d00 VDD VDD pmos_lvt nfin=1 l=20n\n.ends\n"
        % " ".join(ports))
    (folder / "cells.spice").write_text(".subckt esd_pad vss pad\nc1 pad vss 0.15f\n.ends\n")
    (folder / "header.spice").write_text("* tt_25c\n.param rscale=1.0\n")


def test_seed_decks(tmp_path, monkeypatch):
    import mismatch
    fake_project(tmp_path)
    for seed in (2, 5):
        (tmp_path / ("seed%d" % seed)).mkdir()
        (tmp_path / ("seed%d" % seed) / "codes.txt").write_text(CODES.replace("bp_o = 31", "bp_o = %d" % (30 + seed)))
    monkeypatch.chdir(tmp_path)
    driver_dc.deck_seeds([str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path), str(VDD),
                          "levels", "2", "5"])
    decks = {seed: (tmp_path / ("seed%d" % seed) / "dc_levels.sp").read_text() for seed in (2, 5)}
    draws = {}
    for seed, text in decks.items():
        assert driver_dc.seed_sigma(seed) == mismatch.SIGMA_MV
        assert text.count("dc vterm") == 4 and "write case003.raw" in text
        draws[seed] = re.findall(r"^n\.xdrv\.n1 .*delvtrand=(\S+)$", text, re.M)
        assert len(draws[seed]) == 1
    # each seed's codes, and the driver's draws, not the replica's
    assert "vbpo5 bpo5_s 0 dc 0" in decks[2] and "vbpo5 bpo5_s 0 dc 0.7" in decks[5]
    assert draws[2] != draws[5]
    nominal = tmp_path / "seed2" / "dc_levels_nominal.sp"
    replica = dict(mismatch.flatten(nominal, 2)[1])["n.xdrv.n1"]
    driver = dict(mismatch.flatten(nominal, 2, stream=mismatch.STREAMS["driver"])[1])["n.xdrv.n1"]
    assert float(draws[2][0]) == pytest.approx(driver, abs=1e-9) and replica != pytest.approx(driver, abs=1e-6)
    driver_dc.deck_seeds([str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path), str(VDD),
                          "ends", "5"])
    ends = (tmp_path / "seed5" / "dc_ends.sp").read_text()
    assert re.findall(r"write case(\d+)\.raw", ends) == ["000", "001", "002", "003", "004", "035", "036", "067"]
    assert driver_dc.circuit(tmp_path / "seed5" / "dc_ends.sp") == driver_dc.circuit(tmp_path / "seed5" / "dc_levels.sp")
    driver_dc.deck_seeds([str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path), str(VDD),
                          "trim", "5"])
    trim = (tmp_path / "seed5" / "dc_trim.sp").read_text()
    assert trim.count("dc vterm") == 62 and driver_dc.seed_sigma(5, "trim") == mismatch.SIGMA_MV
    assert driver_dc.circuit(tmp_path / "seed5" / "dc_trim.sp") == driver_dc.circuit(tmp_path / "seed5" / "dc_levels.sp")


def test_seed_decks_without_codes(tmp_path, monkeypatch):
    fake_project(tmp_path)
    (tmp_path / "seed1").mkdir()
    monkeypatch.chdir(tmp_path)
    assert_fails(driver_dc.deck_seeds, [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path),
                                        str(VDD), "levels", "1"])
