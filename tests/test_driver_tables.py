import contextlib
import io
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import driver_tables  # noqa: E402

VDD = 0.7
CODES = "zc_o = 16\nzc_m = 17\nbp_o = 31\nbn_o = 30\nbp_m = 24\nbn_m = 38\nc10 = 16\nc01 = 16\nffe = 6\n"
BIT_STEP = [0.0011, 0.0021, 0.0043, 0.0086, 0.0170]


def assert_fails(call, *args):
    with pytest.raises(SystemExit) as failure:
        call(*args)
    assert failure.value.code not in (None, 0)


def model_level(main, post, ffe, upper, lower, bend=0.0):
    """A linear level model; bend adds a term that no sum of bit steps reproduces."""
    level = 0.175 + 0.1 * main - 0.01 * ffe * (post - 1.5) / 6
    if main == 2:
        level += sum(((upper >> i) & 1) * BIT_STEP[i] for i in range(5)) - BIT_STEP[4] + bend * (upper == 31)
    if main == 1:
        level -= sum(((lower >> i) & 1) * BIT_STEP[i] for i in range(5)) - BIT_STEP[4]
    return level


def raw_text(value):
    lines = ["Title: * driver level table", "Plotname: Operating Point", "Flags: real", "No. Variables: 1",
             "No. Points: 1", "Variables:", "\t0\tv(pad)\tvoltage", "Values:", " 0\t%.17e" % value]
    return "\n".join(lines) + "\n\n"


def write_levels(folder, bend=0.0):
    for number, state in enumerate(driver_tables.states()):
        (folder / ("level%03d.raw" % number)).write_text(raw_text(model_level(*state, bend=bend)))
    (folder / "codes.txt").write_text(CODES)


def run_levels(folder, monkeypatch):
    monkeypatch.chdir(folder)
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        driver_tables.levels([str(VDD), "codes.txt"])
    return text.getvalue()


def table(text):
    return {tuple(int(x) for x in line.split()[1:6]): float(line.split()[6]) for line in text.splitlines() if line.startswith("v ")}


# LEVEL TABLE

def test_levels_cover_the_model(tmp_path, monkeypatch):
    write_levels(tmp_path)
    text = run_levels(tmp_path, monkeypatch)
    assert text.splitlines()[0] == "vdd 0.700"
    assert text.splitlines()[1] == "codes zc_o=16 zc_m=17 bp_o=31 bn_o=30 bp_m=24 bn_m=38"
    levels = table(text)
    needed = [(main, post, ffe, 16, 16) for main in range(4) for post in range(4) for ffe in (0, 6)]
    needed += [(2, 2, 6, code, 16) for code in range(32)] + [(1, 1, 6, 16, code) for code in range(32)]
    assert set(needed) <= set(levels)
    for key in needed:
        assert levels[key] == pytest.approx(model_level(*key), abs=2e-6), key


def test_levels_ffe0_listed_for_every_post(tmp_path, monkeypatch):
    write_levels(tmp_path)
    levels = table(run_levels(tmp_path, monkeypatch))
    for main in range(4):
        assert len({levels[(main, post, 0, 16, 16)] for post in range(4)}) == 1
    # at ffe 6 the post symbol moves the level, highest post lowest
    assert levels[(3, 0, 6, 16, 16)] > levels[(3, 3, 6, 16, 16)]


def test_levels_trim_direction(tmp_path, monkeypatch):
    write_levels(tmp_path)
    levels = table(run_levels(tmp_path, monkeypatch))
    # c10 raises level 2 by bit weights, c01 lowers level 1
    assert levels[(2, 2, 6, 31, 16)] - levels[(2, 2, 6, 0, 16)] == pytest.approx(sum(BIT_STEP), abs=2e-6)
    assert levels[(2, 2, 6, 5, 16)] - levels[(2, 2, 6, 4, 16)] == pytest.approx(BIT_STEP[0], abs=2e-6)
    assert levels[(1, 1, 6, 16, 0)] - levels[(1, 1, 6, 16, 31)] == pytest.approx(sum(BIT_STEP), abs=2e-6)


def test_levels_reject_bent_trim(tmp_path, monkeypatch):
    write_levels(tmp_path, bend=0.001)
    assert_fails(run_levels, tmp_path, monkeypatch)


def test_levels_accept_small_bend(tmp_path, monkeypatch):
    write_levels(tmp_path, bend=0.0002)
    assert "0.200 mV" in run_levels(tmp_path, monkeypatch)


@pytest.mark.parametrize("damage", ["missing", "empty", "cut", "nan", "two points", "no pad"])
def test_levels_bad_files(tmp_path, monkeypatch, damage):
    write_levels(tmp_path)
    path = tmp_path / "level020.raw"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "cut":
        path.write_text(text.rstrip("\n")[:-4])
    elif damage == "nan":
        path.write_text(text.rsplit("\t", 1)[0] + "\tnan\n\n")
    elif damage == "two points":
        path.write_text(text.replace("No. Points: 1", "No. Points: 2").rstrip("\n") + "\n 1\t0.3\n\n")
    else:
        path.write_text(text.replace("v(pad)", "v(drv)"))
    with pytest.raises((SystemExit, OSError)) as failure:
        run_levels(tmp_path, monkeypatch)
    assert failure.type is not SystemExit or failure.value.code not in (None, 0)


def test_levels_deck(tmp_path):
    (tmp_path / "codes.txt").write_text(CODES)
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        driver_tables.deck_levels(["header.spice", "cells.spice", "/project", str(tmp_path / "codes.txt"), str(VDD)])
    deck = text.getvalue()
    states = driver_tables.states()
    assert deck.count("\nop\n") == len(states) == 32
    assert "write level031.raw v(pad)" in deck and "write level032.raw" not in deck
    # c10 = 0 after 16 clears only bit 4, and level 2 takes over from level 3
    first = states.index((2, 2, 6, 0, 16))
    assert states[first - 1] == (3, 3, 6, 16, 16)
    between = deck.split("write level%03d.raw" % (first - 1))[1].split("write level%03d.raw" % first)[0]
    assert "alter vth4 dc = 0\n" in between and "vth3" not in between
    assert "alter vd10 dc = 0.7\n" in between and "alter vd11 dc = 0\n" in between


# STEP TABLE

def ramp(times, start, duration, low, high):
    return [low if t <= start else high if t >= start + duration else low + (high - low) * (t - start) / duration
            for t in times]


def waveform(rise=20.0, fall=30.0, bottom=0.175, top=0.525, end=None):
    times = [float(t) for t in range(int(driver_tables.STEP_END_PS) + 1)]
    up = ramp(times, driver_tables.STEP_AT_PS[0], rise, bottom, top)
    down = ramp(times, driver_tables.STEP_AT_PS[1], fall, 0.0, top - (bottom if end is None else end))
    return times, [a - b for a, b in zip(up, down)]


@pytest.mark.parametrize("rise, fall", [(20.0, 30.0), (30.0, 20.0)])
def test_step_edges(rise, fall):
    times, values = waveform(rise, fall)
    measured = driver_tables.edges(times, values)
    assert measured == pytest.approx((0.6 * rise, 0.6 * fall), abs=1e-9)


def test_step_not_returning():
    times, values = waveform(end=0.3)
    assert_fails(driver_tables.edges, times, values)


def test_step_inverted():
    times, values = waveform(bottom=0.525, top=0.175)
    assert_fails(driver_tables.edges, times, values)


def write_step_raw(path, times, values):
    names = ["time", "v(pad)"]
    lines = ["Title: * driver step table", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", "No. Points: %d" % len(times), "Variables:"]
    lines += ["\t%d\t%s\tvoltage" % (k, name) for k, name in enumerate(names)]
    lines.append("Values:")
    for number, (t, v) in enumerate(zip(times, values)):
        lines += [" %d\t%.17e" % (number, t * 1e-12), "\t%.17e" % v]
    path.write_text("\n".join(lines) + "\n\n")


def test_step_table(tmp_path):
    times, values = waveform(20.0, 25.0)
    write_step_raw(tmp_path / "step.raw", times, values)
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        driver_tables.step([str(tmp_path / "step.raw")])
    lines = text.getvalue().splitlines()
    assert lines[0] == "edge 12.00 15.00"
    assert len(lines) == len(times) + 1
    assert lines[1] == "0.0 0.175000" and lines[-1].startswith("%.1f " % driver_tables.STEP_END_PS)


def test_step_short_run(tmp_path):
    times, values = waveform()
    write_step_raw(tmp_path / "step.raw", times[:200], values[:200])
    assert_fails(driver_tables.step, [str(tmp_path / "step.raw")])


# MERGED LEGS

def test_merge_scales_parallel_legs(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leg VDD VSS in out\nNp out in VDD VDD pmos_lvt nfin=3 l=20n\n"
                     "Rs out VSS {100*rscale}\n.ends\n"
                     ".subckt set VDD VSS in out\nx0 VDD VSS in out leg\nx1 VDD VSS in out leg\n"
                     "x2 VDD VSS out in leg\n.ends\n")
    driver_tables.merge([str(cells), str(tmp_path / "merged.spice")])
    text = (tmp_path / "merged.spice").read_text()
    assert "x0 VDD VSS in out leg_par2" in text and "x1 VDD VSS" not in text
    assert "x2 VDD VSS out in leg\n" in text and "nfin=3 l=20n m=2" in text


def test_merge_without_parallel_legs_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leg VDD VSS in out\nNp out in VDD VDD pmos_lvt nfin=3 l=20n\n.ends\n")
    assert_fails(driver_tables.merge, [str(cells), str(tmp_path / "merged.spice")])
    assert not (tmp_path / "merged.spice").exists()

