import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clock_floor as bench  # noqa: E402
import serializer_stim  # noqa: E402

VDD = 0.7


# STORAGE NODES

def test_storage_nodes_of_both_streams_and_both_dividers():
    nodes = bench.storage_nodes()
    assert len(nodes) == len(set(nodes)) == 2 * (4 * 3 + 5 * 2 + 2 * 8) + 4
    for node in ("xser_msb.xmux0.l0_x", "xser_lsb.xhold.r_s", "xser_lsb.xpost.r3_m", "xclk.xdiv2.state"):
        assert node in nodes
    assert not [node for node in nodes if "dummy" in node]


def cell_text(drop=None):
    cells = {"mux2": "l0_x la_x lb_x", "dff": "r_m r_s", "div2": "mst state",
             "mux4": " ".join("r%d_m r%d_s" % (k, k) for k in range(4))}
    text = ""
    for cell, nets in cells.items():
        if drop:
            nets = nets.replace(drop, "other")
        text += ".subckt %s VDD VSS a\nN1 %s a VSS VSS nmos_lvt nfin=2 l=20n\n.ends\n" % (cell, nets)
    return text


def test_cells_must_keep_their_storage_nodes():
    bench.check_cells(cell_text())
    with pytest.raises(bench.BenchError, match="lb_x"):
        bench.check_cells(cell_text("lb_x"))
    with pytest.raises(bench.BenchError, match="no div2"):
        bench.check_cells(cell_text().replace("div2", "div3"))


# TIMING

def rising_crossing(line):
    """Half-supply rising crossing of a pulse source, and whether it starts high."""
    fields = re.search(r"pulse\((\S+) (\S+) (\S+)p (\S+)p (\S+)p (\S+)p (\S+)p\)", line).groups()
    first, second, delay, rise, fall, flat, period = [float(value) for value in fields]
    if first == 0:
        return delay + rise / 2, False, period
    return delay + rise + flat + fall / 2, True, period


def test_clocks_at_4ghz_match_the_serializer_bench():
    lines = [line for line in bench.clock_lines(250.0, VDD) if line.startswith("vck")]
    for line in lines:
        phase = line.split()[0][3:]
        at, high, period = rising_crossing(line)
        expected, starts_high = serializer_stim.CLOCK_RISE[phase]
        assert at == pytest.approx(expected * 1e12) and high == starts_high and period == 250.0


def test_clocks_at_100mhz_keep_quadrature():
    found = {line.split()[0][3:]: rising_crossing(line) for line in bench.clock_lines(10000.0, VDD)
             if line.startswith("vck")}
    assert found["270"][0] == pytest.approx(45.0) and found["0"][0] == pytest.approx(2545.0)
    assert found["90"][0] == pytest.approx(5045.0) and found["180"][0] == pytest.approx(7545.0)
    assert [found[phase][1] for phase in ("270", "0", "90", "180")] == [False, False, True, True]
    with pytest.raises(bench.BenchError):
        bench.period_ps(0)


def test_words_change_after_the_launching_edge():
    lines = bench.word_lines(1000.0, VDD, 3, 88)
    levels = serializer_stim.symbols(24, 88)
    bits = bench.word_levels(3, 88)
    assert bits["msb"][1][2] == serializer_stim.GRAY[levels[10]][0]
    assert bits["lsb"][2][7] == serializer_stim.GRAY[levels[23]][1]
    for stream in ("msb", "lsb"):
        for k in range(8):
            source = [line for line in lines if line.startswith("vw_%s%d " % (stream, k))][0]
            points = [float(value.rstrip("p")) for value in source.split("pwl(")[1].rstrip(")").split()]
            times, values = points[0::2], points[1::2]
            assert values[0] == VDD * bits[stream][0][k]
            for at in times[1::2]:
                assert at in (45 + 2000 + 180, 45 + 4000 + 180)
            assert values[-1] == VDD * bits[stream][2][k]
    assert bench.stop_ps(250.0, 3) == pytest.approx(45 + 1500 + 20 * 62.5)
    assert bench.max_step_ps(250.0) == 2.0 and bench.max_step_ps(1000.0) == 8.0 and bench.max_step_ps(1e4) == 80.0
    assert bench.breakpoint_lines(1000.0, 5000.0) == []
    text = " ".join(bench.breakpoint_lines(1e4, 5000.0))
    times = [float(value.rstrip("p")) for value in re.findall(r"(\S+p) 0", text)]
    assert times[0] == 37.5 and times[37] == 37.5 + 37 * 8 and times[38] == 2537.5 and len(times) == 76


# CHECKS

def decode_waves(levels, ui, delay, late=None):
    """One-hot decode waves for main (level k in UI k from delay) and post (one UI later),
    with late = (k, fraction) flipping main symbol k to another level from that fraction on."""
    t = numpy.arange(0, (len(levels) + 2) * ui, ui / 50)
    wave = {}
    for path, shift in (("main", 0), ("post", 1)):
        index = numpy.floor((t - delay) / ui).astype(int) - shift
        for line_index, line in enumerate(serializer_stim.LINES):
            on = numpy.zeros_like(t)
            for k, level in enumerate(levels):
                inside = index == k
                if path == "main" and late and late[0] == k:
                    flipped = inside & ((t - delay) / ui - k >= late[1])
                    on[inside & ~flipped & (level == line_index)] = VDD
                    on[flipped & ((level + 1) % 4 == line_index)] = VDD
                elif level == line_index:
                    on[inside] = VDD
            wave["%s_%s" % (path, line)] = on
    return t, wave


def check(levels, ui, late=None, shift=3):
    sent = [0] * shift + levels
    t, wave = decode_waves(levels, ui, 0.3 * ui, late)
    starts = bench.symbol_grid(t, wave, VDD, ui, ui)
    indices = [int(round(begin / ui)) for begin in starts]
    points = bench.sample_points(4 * ui)
    main = bench.read_symbols(t, wave, "main_", VDD, ui, starts, points)
    post = bench.read_symbols(t, wave, "post_", VDD, ui, starts, points)
    return bench.symbol_errors(indices, main, post, sent, 10)


def test_symbols_right_and_a_late_flip_caught_on_a_long_ui():
    levels = serializer_stim.symbols(20, 88)
    latency, main_errors, post_errors, count = check(levels, 62.5)
    assert (latency, main_errors, post_errors) == (-3, 0, 0) and count >= 10
    assert check(levels, 2500.0)[1:3] == (0, 0)
    # a symbol that turns at 0.9 of its UI is wrong, seen only where the UI is long
    assert check(levels, 2500.0, late=(8, 0.9))[1] == 1
    assert check(levels, 62.5, late=(8, 0.9))[1] == 0
    assert check(levels, 62.5, late=(8, 0.6))[1] == 1
    assert bench.sample_points(250.0) == [0.3, 0.5, 0.7]
    assert bench.sample_points(10000.0)[-1] == pytest.approx(0.98)


def test_decode_that_does_not_toggle_fails():
    t, wave = decode_waves([0] * 20, 62.5, 20.0)
    with pytest.raises(bench.BenchError, match="do not toggle"):
        bench.symbol_grid(t, wave, VDD, 62.5, 62.5)
    with pytest.raises(bench.BenchError, match="fewer than"):
        bench.symbol_errors([5, 6, 7], [0, 1, 2], [0, 1, 2], [0, 1, 2, 3], 10)


def square(t, period, start, skip=None):
    phase = numpy.floor((t - start) / (period / 2)).astype(int)
    wave = numpy.where((t >= start) & (phase % 2 == 0), VDD, 0.0)
    if skip is not None:
        wave[(t >= skip) & (t < skip + period)] = 0.0
    return wave


def test_clock_errors_count_wrong_periods():
    t = numpy.arange(0, 12000.0, 1.0)
    wave = {"ck2g": square(t, 2000.0, 100.0), "ck1g": square(t, 4000.0, 100.0)}
    assert bench.clock_errors(t, wave, VDD, 1000.0, 1000.0) == 0
    wave["ck2g"] = square(t, 2000.0, 100.0, skip=4100.0)
    assert bench.clock_errors(t, wave, VDD, 1000.0, 1000.0) >= 1
    wave["ck1g"] = numpy.zeros_like(t)
    assert bench.clock_errors(t, wave, VDD, 1000.0, 1000.0) >= 2


def test_storage_levels_find_a_drooping_node():
    t = numpy.arange(0, 5000.0, 1.0)
    wave = {"held": numpy.where(t < 2500, VDD, 0.0),
            "leaky": numpy.where(t < 2500, VDD - 0.1 * (t % 1000) / 1000, 0.05),
            "stuck": numpy.full_like(t, VDD)}
    found = bench.storage_levels(t, wave, VDD, 1000.0, 250.0, ["held", "leaky", "stuck"])
    assert found["held"] == (0.0, True)
    # samples fall 12.5 ps before every quarter-period edge from 45 ps, the latest at 782.5 ps
    assert found["leaky"][0] == pytest.approx(0.1 * 0.7825) and found["leaky"][1]
    assert found["stuck"] == (0.0, False)


def test_floor_from_the_list():
    assert bench.floor([(4000, True), (2000, True), (1000, False), (500, True)]) == (2000, 1000)
    assert bench.floor([(100, True), (4000, True)]) == (100, None)
    with pytest.raises(bench.BenchError):
        bench.floor([(4000, False), (2000, True)])


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 0.2\n" * 200)
    with pytest.raises(bench.BenchError, match="no waves"):
        bench.load_waves(path, ["a", "b", "c"])
    rows = numpy.column_stack([numpy.arange(200) * 1e-12, numpy.zeros(200)] * 2)
    rows[50, 1] = numpy.nan
    numpy.savetxt(path, rows)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.load_waves(path, ["a", "b"])
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.load_waves(tmp_path / "none.txt", ["a"])


def test_bench_needs_its_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([str(tmp_path)]) == 1
    assert bench.main([str(tmp_path), "--mhz", "100", "4000"]) == 1
