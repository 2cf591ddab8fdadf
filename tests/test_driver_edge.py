import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import driver_dc  # noqa: E402

VDD = 0.7
STEP = 0.25e-12
DELAY = 25e-12
EDGE = 8e-12


def assert_fails(call, *args):
    with pytest.raises(SystemExit) as failure:
        call(*args)
    assert failure.value.code not in (None, 0)


# SYNTHETIC GATE NETS
def ramp_points(kind, level, invert, delay, edge):
    """Breakpoints of a level input (delay None) or of a gate net behind it, with linear edges."""
    symbols = driver_dc.edge_symbols(kind)
    index = driver_dc.LEVEL_INPUTS.index(level)
    value = float(symbols[0] == index) != invert
    points = [(0.0, value)]
    for k in range(1, len(symbols)):
        new = float(symbols[k] == index) != invert
        if new == value:
            continue
        start = driver_dc.EDGE_LEAD + k * driver_dc.EDGE_UI
        if delay is None:
            begin, length = start, driver_dc.EDGE_SOURCE_EDGE
        else:
            rising = (symbols[k] == index)
            length = edge(rising != invert) / 0.6
            begin = start + driver_dc.EDGE_SOURCE_EDGE / 2 + delay(rising != invert) - length / 2
        points += [(begin, value), (begin + length, new)]
        value = new
    return points


def synthetic(delays=None, edges=None, stop=None, stuck=()):
    """Raw vectors with every net at DELAY and EDGE, except delays[(net, rising)] and edges[(net, rising)]."""
    delays, edges = delays or {}, edges or {}
    time = numpy.arange(0, (stop or driver_dc.edge_stop()) + STEP / 2, STEP)
    raw = {"time": time.tolist()}
    for kind in ["d", "p"]:
        for level in driver_dc.LEVEL_INPUTS:
            points = ramp_points(kind, level, False, None, None)
            raw["v(%s%s)" % (kind, level)] = (VDD * numpy.interp(time, *zip(*points))).tolist()
    for net, (kind, level, invert) in driver_dc.GATE_NETS.items():
        points = ramp_points(kind, level, invert, lambda rising: delays.get((net, rising), DELAY),
                             lambda rising: edges.get((net, rising), EDGE))
        wave = VDD * numpy.interp(time, *zip(*points))
        if net in stuck:
            wave[:] = wave[0]
        raw["v(xdrv.%s)" % net] = wave.tolist()
    return raw


def figures(raw):
    return dict(driver_dc.edge_results(raw, VDD))


def write_raw(path, raw, cut=False):
    names = list(raw)
    count = len(raw["time"])
    lines = ["Title: * driver edge bench", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % count, "Variables:"]
    lines += ["\t%d\t%s\tvoltage" % (i, name) for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(" %d\t%.9e" % (point, raw[names[0]][point]))
        lines += ["\t%.9e" % raw[name][point] for name in names[1:]]
    text = "\n".join(lines) + "\n"
    path.write_text(text[:-20] if cut else text)


# STIMULUS
def test_sequence_has_every_transition_once():
    for kind in ["d", "p"]:
        symbols = driver_dc.edge_symbols(kind)
        moves = [(a, b) for a, b in zip(symbols, symbols[1:]) if a != b]
        assert sorted(moves) == sorted((a, b) for a in range(4) for b in range(4) if a != b)


def test_previous_symbol_is_one_ui_late():
    current, previous = driver_dc.edge_symbols("d"), driver_dc.edge_symbols("p")
    assert previous[1:] == current[:-1]


def test_inputs_are_one_hot_at_every_ui():
    raw = synthetic()
    time = numpy.array(raw["time"])
    for k in range(len(driver_dc.EDGE_SEQUENCE)):
        point = numpy.searchsorted(time, driver_dc.EDGE_LEAD + (k + 0.5) * driver_dc.EDGE_UI)
        for kind in ["d", "p"]:
            high = [level for level in driver_dc.LEVEL_INPUTS if raw["v(%s%s)" % (kind, level)][point] > VDD / 2]
            assert high == [driver_dc.LEVEL_INPUTS[driver_dc.edge_symbols(kind)[k]]]


def test_pwl_source_follows_the_symbols():
    text = driver_dc.edge_source("d", "11", VDD)
    values = text[len("pwl("):-1].split()[1::2]
    # 11 is entered and left three times
    assert values.count(repr(VDD)) == 6 and values[0] == "0"


# KNOWN ANSWERS
def test_equal_nets():
    result = figures(synthetic())
    assert result["level_delay_ps"] == pytest.approx(0, abs=0.01)
    assert result["gate_skew_ps"] == pytest.approx(0, abs=0.01)
    assert result["predrv_edge_ps"] == pytest.approx(8, abs=0.01)
    assert result["gate_delay_ps_pu_b_f"] == pytest.approx(25, abs=0.01)
    assert result["gate_edge_ps_plo_r"] == pytest.approx(8, abs=0.01)
    assert len([name for name in result if name.startswith("gate_delay_ps_")]) == 24


@pytest.mark.parametrize("pull_up_delay", [28e-12, 22e-12])
def test_outer_pull_up_early_or_late(pull_up_delay):
    # pu_b rises as the symbol leaves 11, against lo, lo_b, hi, hi_b and pd at 25 ps
    result = figures(synthetic(delays={("pu_b", True): pull_up_delay}))
    assert result["gate_delay_ps_pu_b_r"] == pytest.approx(pull_up_delay * 1e12, abs=0.01)
    assert result["gate_delay_ps_pu_b_f"] == pytest.approx(25, abs=0.01)
    assert result["level_delay_ps"] == pytest.approx(3, abs=0.01)
    assert result["gate_skew_ps"] == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("middle_delay", [27e-12, 23e-12])
def test_middle_set_late_without_skew(middle_delay):
    slow = {(net, rising): middle_delay for net in ["hi", "hi_b"] for rising in [True, False]}
    result = figures(synthetic(delays=slow))
    assert result["level_delay_ps"] == pytest.approx(2, abs=0.01)
    assert result["gate_skew_ps"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("first, second", [("phi_b", "phi"), ("phi", "phi_b")])
def test_post_cursor_skew_either_order(first, second):
    # phi and phi_b switch on one input: first 1.5 ps behind the other, at both edges
    result = figures(synthetic(delays={(first, True): 26.5e-12, (first, False): 26.5e-12}))
    assert result["gate_skew_ps"] == pytest.approx(1.5, abs=0.01)
    assert result["level_delay_ps"] == pytest.approx(0, abs=0.01)


def test_post_cursor_is_not_a_level_delay():
    result = figures(synthetic(delays={("ppd", True): 31e-12, ("ppu_b", True): 31e-12}))
    assert result["level_delay_ps"] == pytest.approx(0, abs=0.01)
    assert result["gate_delay_ps_ppd_r"] == pytest.approx(31, abs=0.01)


def test_slowest_edge_and_its_name():
    result = figures(synthetic(edges={("plo_b", False): 11e-12, ("pd", True): 9e-12}))
    assert result["predrv_edge_ps"] == pytest.approx(11, abs=0.01)
    assert result["gate_edge_ps_plo_b_f"] == pytest.approx(11, abs=0.01)
    assert result["gate_edge_ps_plo_b_r"] == pytest.approx(8, abs=0.01)
    assert result["gate_edge_ps_pd_r"] == pytest.approx(9, abs=0.01)


# BAD INPUT
def test_stuck_net_fails():
    assert_fails(figures, synthetic(stuck=("lo_b",)))


def test_missing_net_fails():
    raw = synthetic()
    del raw["v(xdrv.hi)"]
    assert_fails(figures, raw)


def test_short_run_fails():
    assert_fails(figures, synthetic(stop=driver_dc.edge_stop() - 40e-12))


def test_net_short_of_the_rail_fails():
    raw = synthetic()
    raw["v(xdrv.pd)"] = [0.7 * value for value in raw["v(xdrv.pd)"]]
    assert_fails(figures, raw)


def test_delay_near_a_ui():
    result = figures(synthetic(delays={("hi", True): 60e-12, ("hi", False): 58e-12}))
    assert result["gate_delay_ps_hi_r"] == pytest.approx(60, abs=0.01)
    assert result["gate_delay_ps_hi_f"] == pytest.approx(58, abs=0.01)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "edge.raw"
    write_raw(path, synthetic(delays={("lo", True): 27e-12}))
    raw, _ = driver_dc.read_raw(str(path))
    assert figures(raw)["gate_delay_ps_lo_r"] == pytest.approx(27, abs=0.01)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "edge.raw"
    write_raw(path, synthetic(), cut=True)
    assert_fails(driver_dc.measure_edge, [str(VDD), str(path)])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BaseException):
        driver_dc.measure_edge([str(VDD), str(tmp_path / "edge.raw")])
