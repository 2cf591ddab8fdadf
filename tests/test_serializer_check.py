import contextlib
import io
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import serializer_stim as stim  # noqa: E402

UI = stim.UI
PS = 1e-12
VDD = 0.7
EDGE = 10 * PS                 # full ramp, so every 20-80% time is 6 ps
STOP = 5.0e-9
SENT = 96
START = 5                      # first PRBS7 symbol sent
SENT_LEVELS = stim.symbols(SENT, START)
CHECK_FROM = 1.0e-9
DELAY = 10 * UI + 20 * PS      # main symbol n starts at n*UI + DELAY
POWER_FROM = 1.3e-9
POWER_SPAN = 3.0e-9
CURRENT_IN = 0.4e-3            # drawn from vdda inside the power window
CURRENT_OUT = 1.0e-3           # and outside it

# Clock and data instants of the synthetic bench, every 4 UI unless noted. c0 crosses half
# rising at 100 ps and the mux4 ports ck0..ck270 are wired to c90, c180, c270, c0.
PHASE_RISE = {"0": 100 * PS, "90": 162.5 * PS, "180": 225 * PS, "270": 287.5 * PS}
PORT_PHASE = {"0": "90", "90": "180", "180": "270", "270": "0"}
RETIME_DELAY = 20 * PS         # mux4 local copies behind their phase
CLOCK_TO_Q = 25 * PS
LANE_CHANGE = 160 * PS
EARLY_CHANGE = {0: 250 * PS, 1: 250 * PS, 2: 312.5 * PS, 3: 312.5 * PS}
HELD_CHANGE = 187.5 * PS
CK2G_FALL = 400 * PS           # every 8 UI
WORD_CHANGE = 250 * PS         # every 8 UI

# setup and hold of each stage on these waves, in ps
STAGES = {
    "word": (150.0, 350.0),
    "first0": (65.0, 185.0), "first1": (65.0, 185.0),
    "first2": (127.5, 122.5), "first3": (127.5, 122.5),
    "held": (100.0, 150.0),
    "main0": (57.5, 192.5), "main1": (120.0, 130.0), "main2": (120.0, 130.0), "main3": (182.5, 67.5),
    "post0": (120.0, 130.0), "post1": (120.0, 130.0), "post2": (182.5, 67.5), "post3": (182.5, 67.5),
}

# main symbols whose boundary is after CHECK_FROM and whose centre is a UI before STOP
CHECKED = [n for n in range(1, SENT)
           if n * UI + DELAY >= CHECK_FROM and (n + 0.5) * UI + DELAY < STOP - UI]

# The latency is counted to the centre of the received symbol, so DELAY reads as 11 UI.
CLEAN = {
    "main_errors": 0, "post_errors": 0, "symbols_checked": 63, "latency_ui": 11,
    "decode_skew_ps": 0.0, "dj_pp_ps": 0.0, "mux4_edge_offset_ps": 0.0, "glitch_max_v": 0.0,
    "setup_margin_min_ps": 57.5, "hold_margin_min_ps": 67.5,
    "mux4_edge_ps": 6.0, "decode_edge_ps": 6.0, "phase_error_ps": 0.0,
    "duty_min_pct": 50.0, "duty_max_pct": 50.0, "power_mw": 0.28,
}
for _stage, (_setup, _hold) in STAGES.items():
    CLEAN[f"{_stage}_setup_ps"] = _setup
    CLEAN[f"{_stage}_hold_ps"] = _hold


# PIECEWISE-LINEAR WAVES

def ramps(start, changes, edge=EDGE):
    """Level start, then a ramp of length edge centred on each (time, level) change."""
    times, values = [0.0], [start]
    level = start
    for time, new in changes:
        if new == level:
            continue
        # keep 20 ps clear of both ends, so tests can shift a wave
        if time + edge / 2 >= STOP - 20 * PS:
            break
        if time - edge / 2 <= 20 * PS:
            values = [new]
        else:
            times += [time - edge / 2, time + edge / 2]
            values += [level, new]
        level = new
    times.append(STOP)
    values.append(level)
    return np.array(times), np.array(values)


def square(rise, period, high, edge=EDGE):
    """Crosses VDD/2 rising at rise + m*period and falling high later."""
    changes = []
    time = rise % period - period
    while time < STOP:
        changes += [(time, VDD), (time + high, 0.0)]
        time += period
    return ramps(0.0, changes, edge)


def toggle(first, period, edge=EDGE):
    changes = []
    level = 0.0
    time = first % period
    while time < STOP:
        level = VDD - level
        changes.append((time, level))
        time += period
    return ramps(0.0, changes, edge)


def decode_lines(levels, delay, edge=EDGE):
    """One-hot lines d00..d11 carrying levels[n] from n*UI + delay."""
    return [ramps(VDD * (levels[0] == line), [(n * UI + delay, VDD * (levels[n] == line))
                                              for n in range(1, len(levels))], edge)
            for line in range(4)]


def gray_lines(levels, delay, edge=EDGE):
    """msb and lsb carrying levels[n] from n*UI + delay."""
    bits = [[VDD * stim.GRAY[level][bit] for level in levels] for bit in (0, 1)]
    return [ramps(line[0], [(n * UI + delay, line[n]) for n in range(1, len(levels))], edge)
            for line in bits]


def bench_waves(main=SENT_LEVELS, post=SENT_LEVELS, delay=DELAY, post_late=1):
    waves = {}
    for path, levels, start in (("main", main, delay), ("post", post, delay + post_late * UI)):
        for line, wave in zip(stim.LINES, decode_lines(levels, start)):
            waves[f"{path}_{line}"] = wave
        waves[f"{path}_msb"], waves[f"{path}_lsb"] = gray_lines(levels, start)
    for stream in stim.STREAMS:
        for lane in range(4):
            waves[f"{stream}_lane{lane}"] = toggle(LANE_CHANGE, 4 * UI)
            waves[f"{stream}_early{lane}"] = toggle(EARLY_CHANGE[lane], 4 * UI)
        waves[f"{stream}_lane3_held"] = toggle(HELD_CHANGE, 4 * UI)
        for k in range(8):
            waves[f"{stream}_w{k}"] = toggle(WORD_CHANGE, 8 * UI)
        for mux in ("main", "post"):
            for port, phase in PORT_PHASE.items():
                waves[f"{stream}_{mux}_rck{port}"] = square(PHASE_RISE[phase] + RETIME_DELAY,
                                                             4 * UI, 2 * UI)
    for phase, rise in PHASE_RISE.items():
        waves["c" + phase] = square(rise, 4 * UI, 2 * UI)
    waves["ck2g"] = square(CK2G_FALL - 4 * UI, 8 * UI, 4 * UI)
    waves["i_vdda"] = ramps(-CURRENT_OUT, [(POWER_FROM - EDGE / 2, -CURRENT_IN),
                                           (POWER_FROM + POWER_SPAN + EDGE / 2, -CURRENT_OUT)])
    return waves


def shifted(wave, offset):
    times, values = wave
    return np.concatenate([[0.0], times[1:-1] + offset, [STOP]]), values


def write_waves(path, waves, columns=stim.COLUMNS, stop=STOP):
    """wrdata layout: a time column before every vector, on the union of all breakpoints."""
    points = np.concatenate([np.arange(0.0, stop, 5 * PS)] + [waves[name][0] for name in columns])
    grid = np.unique(np.round(points[points <= stop] / 1e-16)) * 1e-16
    table = []
    for name in columns:
        table += [grid, np.interp(grid, *waves[name])]
    np.savetxt(path, np.column_stack(table), fmt="%.12e")
    return path


def run_check(monkeypatch, waves_path, sent=SENT, extra=()):
    argv = ["serializer_stim.py", "check", "--waves", str(waves_path),
            "--vdd", str(VDD), "--sent", str(sent), "--start", str(START),
            "--check-from", str(CHECK_FROM), "--min-symbols", "48",
            "--power-from", str(POWER_FROM), "--power-span", str(POWER_SPAN), *extra]
    monkeypatch.setattr(sys, "argv", argv)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = stim.main()
    results = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        results[name] = float(value)
    return code, results


@pytest.fixture
def check(tmp_path, monkeypatch):
    def run(waves, **options):
        return run_check(monkeypatch, write_waves(tmp_path / "waves.txt", waves), **options)
    return run


# PRBS7 AND SYMBOLS

def test_prbs7_follows_its_recurrence_and_period():
    bits = stim.prbs7_bits(300)
    history = [1] * 7 + bits

    assert all(history[n + 7] == history[n + 1] ^ history[n] for n in range(300))
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]


def test_symbols_are_gray_pairs_of_the_bits():
    bits = stim.prbs7_bits(2 * SENT)
    levels = stim.symbols(SENT)

    assert [stim.GRAY[level] for level in levels] == list(zip(bits[0::2], bits[1::2]))
    assert set(levels) == {0, 1, 2, 3}
    assert stim.symbols(200)[:SENT] == levels


def test_symbols_from_a_later_start_continue_the_sequence():
    assert stim.symbols(30, 83) == stim.symbols(113)[83:]
    assert stim.symbols(10, 127) == stim.symbols(10)


# STIMULUS

def pwl_at(line, time):
    pairs = re.findall(r"([\d.]+)p ([\d.]+)", line)
    times = np.array([float(t) * PS for t, _ in pairs])
    values = np.array([float(v) for _, v in pairs])
    assert np.all(np.diff(times) > 0)
    return float(np.interp(time, times, values))


@pytest.mark.parametrize("start", [0, 83])
def test_stimulus_holds_inverted_bits_between_word_changes(tmp_path, start):
    words, first_change, edge = 5, 315 * PS, 15 * PS
    path = tmp_path / "words.sp"
    stim.write_stimulus(path, words, first_change, edge, VDD, start)
    lines = path.read_text().splitlines()
    sources = {line.split()[0][3:]: line for line in lines if line.startswith("vd_")}
    levels = stim.symbols(8 * words, start)

    assert len(lines) == 32
    assert "rd_msb3 dsrc_msb3 dn_msb3 {100*rscale}" in lines
    for stream, bit in (("msb", 0), ("lsb", 1)):
        for k in range(8):
            line = sources[f"{stream}{k}"]
            for w in range(words):
                # word w holds from first_change + (w-1)*WORD to the next change
                begin = first_change + (w - 1) * stim.WORD
                for time in (max(begin + edge, 0.0), begin + stim.WORD - 1 * PS):
                    expected = 0.0 if stim.GRAY[levels[8 * w + k]][bit] else VDD
                    assert pwl_at(line, time) == pytest.approx(expected, abs=1e-9)


# PROBES AND STAGES

def test_probes_name_every_column_once():
    vectors = [vector for vector, _ in stim.probes()]

    assert len(set(vectors)) == len(vectors)
    assert len(set(stim.COLUMNS)) == len(stim.COLUMNS)
    assert ("xser_lsb.xpost.rck270", "lsb_post_rck270") in stim.probes()
    assert ("xser_msb.early2", "msb_early2") in stim.probes()
    for _, data, clock, _ in stim.stages():
        assert data in stim.COLUMNS and clock in stim.COLUMNS


def netlist_instances():
    text = (ROOT / "lane" / "serializer.sp").read_text()
    return {fields[0]: fields[1:] for fields in
            (line.split() for line in text.splitlines()) if fields and fields[0].startswith("x")}


def test_stages_follow_the_serializer_netlist():
    # dff: VDD VSS d ck ckb q dff; mux4: VDD VSS d0..d3 ck0 ck90 ck180 ck270 q mux4
    instances = netlist_instances()
    table = {(stage, data.split("_", 1)[1]): (clock, edge)
             for stage, data, clock, edge in stim.stages() if data.startswith("msb_")}
    flops = {name: pins for name, pins in instances.items() if pins[-1] == "dff"}
    muxes = {name: pins for name, pins in instances.items() if pins[-1] == "mux4"}

    for lane in range(4):
        pins = flops[f"xfirst{lane}"]
        assert pins[2] == f"lane{lane}" and pins[5] == f"early{lane}"
        assert table[(f"first{lane}", f"lane{lane}")] == (pins[3], +1)
    assert flops["xhold"][2:6] == ["early3", "c90", "c270", "lane3_held"]
    assert table[("held", "early3")] == ("c90", +1)
    for mux in ("main", "post"):
        pins = muxes[f"x{mux}"]
        assert pins[6:10] == [f"c{PORT_PHASE[port]}" for port in stim.PHASES]
        for k in range(4):
            # input k is captured on the rising edge of port ck(k+2)
            assert table[(f"{mux}{k}", pins[2 + k])] == (
                f"msb_{mux}_rck{stim.PHASES[(k + 2) % 4]}", +1)


def test_no_flop_output_is_retimed_on_its_own_phase():
    # a flop fed by another on the same phase would race its clock-to-q
    instances = netlist_instances()
    launch = {pins[5]: pins[3] for pins in instances.values() if pins[-1] == "dff"}
    capture = {}
    for name, pins in instances.items():
        if pins[-1] == "mux4":
            for k in range(4):
                capture.setdefault(pins[2 + k], []).append(pins[6 + (k + 2) % 4])
        elif pins[-1] == "dff":
            capture.setdefault(pins[2], []).append(pins[3])

    assert set(launch) >= {"early0", "early1", "early2", "early3", "lane3_held"}
    for net, clock in launch.items():
        for phase in capture.get(net, []):
            assert (int(phase[1:]) - int(clock[1:])) % 360 in (90, 180, 270), (net, phase)


# CROSSINGS AND EDGES

def test_crossings_of_a_ramp_at_exact_times():
    t = np.arange(0, 101) * PS
    v = np.interp(t, [0, 10 * PS, 20 * PS, 50 * PS, 80 * PS], [0, 0, 1, 1, 0])

    assert stim.crossings(t, v, 0.25, +1) == pytest.approx([12.5 * PS], abs=1e-18)
    assert stim.crossings(t, v, 0.25, -1) == pytest.approx([72.5 * PS], abs=1e-18)
    assert stim.crossings(t, v, 0.25) == pytest.approx([12.5 * PS, 72.5 * PS], abs=1e-18)
    assert stim.crossings(t, v, 0.8, +1) == pytest.approx([18 * PS], abs=1e-18)
    assert len(stim.crossings(t, v, 1.5)) == 0


@pytest.mark.parametrize("rise, fall", [(10 * PS, 30 * PS), (30 * PS, 10 * PS)])
def test_edge_times_keep_rise_and_fall_apart(rise, fall):
    # two rising edges and one falling edge after the start, one of each before it
    times = [0, 10 * PS, 10 * PS + rise, 100 * PS, 100 * PS + fall, 200 * PS, 200 * PS + rise,
             300 * PS, 300 * PS + fall, 400 * PS, 400 * PS + rise, 500 * PS]
    values = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1]
    t = np.arange(0, 501) * 1.0 * PS
    v = np.interp(t, times, values)
    edges = sorted(stim.edge_times(t, v, 1.0, 150 * PS))

    assert edges == pytest.approx(sorted([0.6 * rise, 0.6 * fall, 0.6 * rise]), abs=1e-16)
    assert max(edges) == pytest.approx(18 * PS, abs=1e-16)


def test_margins_measure_setup_to_the_next_edge_and_hold_from_the_last():
    edges = np.array([100, 200, 300]) * PS
    transitions = np.array([50, 110, 200, 260, 350]) * PS
    setup, hold = stim.margins(transitions, edges)

    assert setup == pytest.approx(np.array([90, 100, 40]) * PS, abs=1e-18)
    assert hold == pytest.approx(np.array([10, 0, 60]) * PS, abs=1e-18)


T = np.arange(0, 1001) * 1.0 * PS


def pulse_train(changes):
    """Starts low and toggles at each change, with a 2 ps ramp."""
    times, values, level = [0.0], [0.0], 0.0
    for change in changes:
        times += [change - 1 * PS, change + 1 * PS]
        values += [level, 1.0 - level]
        level = 1.0 - level
    return np.interp(T, times + [T[-1]], values + [level])


# rising edges at 200 and 700 ps, falling at 50, 450 and 950 ps
CLOCK = np.interp(T, np.array([0, 49, 51, 199, 201, 449, 451, 699, 701, 949, 951, 1000]) * PS,
                  [1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0])


@pytest.mark.parametrize("direction, setup, hold", [(+1, 80, 100), (-1, 150, 170)])
def test_stage_margins_on_either_clock_edge(direction, setup, hold):
    wave = {"d": pulse_train([300 * PS, 620 * PS]), "ck": CLOCK}
    result = stim.stage_margins(T, wave, [("s", "d", "ck", direction)], 0.5, 0.0)

    assert result["s"] == pytest.approx((setup * PS, hold * PS), abs=1e-15)


@pytest.mark.parametrize("order", [("d", "e"), ("e", "d")])
def test_stage_margins_take_the_worst_of_every_entry_in_both_orders(order):
    wave = {"d": pulse_train([260 * PS, 620 * PS]), "e": pulse_train([330 * PS, 680 * PS]),
            "ck": CLOCK}
    table = [("s", name, "ck", +1) for name in order]
    result = stim.stage_margins(T, wave, table, 0.5, 0.0)

    # setup from 680 to 700 ps on e, hold from 200 to 260 ps on d
    assert result["s"] == pytest.approx((20 * PS, 60 * PS), abs=1e-15)


def test_stage_margins_fail_on_a_stage_without_transitions():
    wave = {"d": np.zeros_like(T), "ck": CLOCK}

    with pytest.raises(ValueError, match="stage s"):
        stim.stage_margins(T, wave, [("s", "d", "ck", +1)], 0.5, 0.0)


def test_stage_margins_fail_on_a_flat_clock():
    wave = {"d": pulse_train([300 * PS]), "ck": np.full_like(T, 0.2)}

    with pytest.raises(ValueError, match="ck does not toggle"):
        stim.stage_margins(T, wave, [("s", "d", "ck", +1)], 0.5, 0.0)


# GRID SPREAD

@pytest.mark.parametrize("centre", [3 * PS, 31 * PS, 60 * PS])
def test_grid_spread_of_known_offsets(centre):
    offsets = np.array([2, -3, 0, 1.5, -1, 0.5]) * PS
    times = centre + np.arange(len(offsets)) * 7 * UI + offsets

    assert stim.grid_spread(times, UI) == pytest.approx(5 * PS, abs=1e-16)


@pytest.mark.parametrize("early, late", [(-4 * PS, 1 * PS), (1 * PS, -4 * PS)])
def test_grid_spread_is_independent_of_order(early, late):
    times = np.array([10 * UI + early, 20 * UI, 30 * UI + late, 40 * UI])

    assert stim.grid_spread(times, UI) == pytest.approx(5 * PS, abs=1e-16)


def test_grid_spread_needs_crossings():
    with pytest.raises(ValueError):
        stim.grid_spread(np.array([5 * PS]), UI)


# EDGE OFFSET

@pytest.mark.parametrize("centre", [3 * PS, 31 * PS, 61 * PS])
def test_edge_offset_of_known_rise_and_fall(centre):
    rises = centre + np.array([4, 9, 17, 30]) * UI + 3 * PS + np.array([0.5, -0.5, 0, 0]) * PS
    falls = centre + np.array([6, 11, 12]) * UI - 2 * PS

    assert stim.edge_offset(rises, falls, UI) == pytest.approx(5 * PS, abs=1e-16)


def test_edge_offset_changes_sign_with_the_edges():
    rises = np.array([4, 9, 17]) * UI + 3 * PS
    falls = np.array([6, 11, 12]) * UI - 2 * PS

    assert stim.edge_offset(falls, rises, UI) == pytest.approx(-5 * PS, abs=1e-16)


@pytest.mark.parametrize("rises, falls", [
    ([], [2 * UI, 5 * UI]),
    ([2 * UI, 5 * UI], []),
    ([2 * UI, np.nan], [3 * UI]),
    ([2 * UI, 5 * UI + 30 * PS], [3 * UI]),       # beyond a quarter UI of the grid
])
def test_edge_offset_rejects_missing_or_garbled_crossings(rises, falls):
    with pytest.raises(ValueError):
        stim.edge_offset(rises, falls, UI)


# LOAD

def test_load_reads_a_wrdata_table(tmp_path):
    path = write_waves(tmp_path / "waves.txt", bench_waves())
    data = stim.load(path)

    assert data.shape[1] == 2 * len(stim.COLUMNS)
    assert np.all(np.diff(data[:, 0]) > 0)


def test_load_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        stim.load(tmp_path / "waves.txt")


def garble(path, edit):
    data = np.loadtxt(path)
    edit(data)
    np.savetxt(path, data, fmt="%.12e")


def put_nan(data):
    data[len(data) // 2, 3] = np.nan


def put_nan_in_current(data):
    data[len(data) // 2, 2 * stim.COLUMNS.index("i_vdda") + 1] = np.nan


def reverse_time(data):
    data[[500, 501]] = data[[501, 500]]


@pytest.mark.parametrize("edit", [put_nan, reverse_time])
def test_load_rejects_garbled_tables(tmp_path, edit):
    path = write_waves(tmp_path / "waves.txt", bench_waves())
    garble(path, edit)

    with pytest.raises(ValueError):
        stim.load(path)


def test_load_rejects_a_short_table(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.ones((50, 4)) * np.arange(50)[:, None])

    with pytest.raises(ValueError):
        stim.load(path)


def test_load_rejects_a_ragged_table(tmp_path):
    path = write_waves(tmp_path / "waves.txt", bench_waves())
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:-1])
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ValueError):
        stim.load(path)


# CHECK ON CLEAN WAVES

def test_clean_waves_give_the_constructed_figures(check):
    code, results = check(bench_waves())

    assert code == 0
    assert results == pytest.approx(CLEAN, abs=1e-9)
    assert results["symbols_checked"] == len(CHECKED)


def test_dj_table_is_written(tmp_path, monkeypatch):
    waves = bench_waves()
    waves["main_lsb"] = shifted(waves["main_lsb"], 3 * PS)
    waves["post_lsb"] = shifted(waves["post_lsb"], -2 * PS)
    table = tmp_path / "dj.tab"
    code, results = run_check(monkeypatch, write_waves(tmp_path / "waves.txt", waves),
                              extra=["--dj-table", str(table)])
    rows = dict(line.split() for line in table.read_text().splitlines())

    assert code == 0
    assert set(rows) == {"dj_pp_ps", "level_delay_ps"}
    assert float(rows["dj_pp_ps"]) == pytest.approx(3.0, abs=0.01)
    assert float(rows["level_delay_ps"]) == pytest.approx(3.0, abs=0.01)
    assert results["dj_pp_ps"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("delay, latency", [
    (DELAY - 40 * PS, 10), (DELAY + UI, 12),
    (DELAY + 20 * UI, 31),       # the first symbol arrives well after the checked span begins
])
def test_latency_follows_the_delay(check, delay, latency):
    code, results = check(bench_waves(delay=delay))

    assert code == 0
    assert results["latency_ui"] == latency
    assert results["main_errors"] == 0


# CHECK ON SYMBOL ERRORS

def with_symbol(levels, index, level):
    changed = list(levels)
    changed[index] = level
    return changed


def test_one_wrong_main_symbol_is_one_error(check):
    index = CHECKED[len(CHECKED) // 2]
    wrong = (SENT_LEVELS[index] + 2) % 4
    code, results = check(bench_waves(main=with_symbol(SENT_LEVELS, index, wrong)))

    assert code == 1
    assert results["main_errors"] == 1
    assert results["post_errors"] == 0
    assert results["latency_ui"] == CLEAN["latency_ui"]


def test_one_wrong_post_symbol_is_one_error(check):
    # post slot n carries sent symbol n-1
    index = CHECKED[len(CHECKED) // 2] - 1
    wrong = (SENT_LEVELS[index] + 1) % 4
    code, results = check(bench_waves(post=with_symbol(SENT_LEVELS, index, wrong)))

    assert code == 1
    assert results["main_errors"] == 0
    assert results["post_errors"] == 1


@pytest.mark.parametrize("late", [2, 0])
def test_post_off_by_one_ui_fails_on_every_change(check, late):
    code, results = check(bench_waves(post_late=late))
    changes = sum(SENT_LEVELS[n - late] != SENT_LEVELS[n - 1] for n in CHECKED)

    assert changes > 30
    assert code == 1
    assert results["main_errors"] == 0
    assert results["post_errors"] == changes


def test_dead_post_path_fails_every_symbol(check):
    waves = bench_waves()
    for line in stim.LINES:
        waves["post_" + line] = ramps(0.0, [])
    code, results = check(waves)

    assert code == 1
    assert results["post_errors"] == len(CHECKED)


# CHECK ON TIMING FIGURES

@pytest.mark.parametrize("main_shift, post_shift", [(3 * PS, -7 * PS), (-7 * PS, 3 * PS)])
def test_skew_is_the_worst_of_both_paths(check, main_shift, post_shift):
    waves = bench_waves()
    waves["main_lsb"] = shifted(waves["main_lsb"], main_shift)
    waves["post_lsb"] = shifted(waves["post_lsb"], post_shift)
    code, results = check(waves)

    assert code == 0
    assert results["decode_skew_ps"] == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("msb_shift, lsb_shift", [(2 * PS, -3 * PS), (-3 * PS, 2 * PS)])
def test_dj_spans_both_main_streams(check, msb_shift, lsb_shift):
    waves = bench_waves()
    waves["main_msb"] = shifted(waves["main_msb"], msb_shift)
    waves["main_lsb"] = shifted(waves["main_lsb"], lsb_shift)
    waves["post_msb"] = shifted(waves["post_msb"], 20 * PS)    # the post stream is not counted
    _, results = check(waves)

    assert results["dj_pp_ps"] == pytest.approx(5.0, abs=1e-9)


def bump(wave, time, height):
    """A triangle of the given height at time on a wave that is low there."""
    times, values = wave
    later = np.searchsorted(times, time)
    assert values[later - 1] == 0 and values[later] == 0
    return (np.insert(times, later, [time - 10 * PS, time, time + 10 * PS]),
            np.insert(values, later, [0.0, height, 0.0]))


def quiet_boundary(line):
    """A checked symbol n such that neither n nor n+1 is on the line."""
    return next(n for n in CHECKED[5:] if line not in (SENT_LEVELS[n], SENT_LEVELS[n + 1]))


@pytest.mark.parametrize("main_height, post_height", [(0.12, 0.2), (0.2, 0.12)])
def test_glitch_is_the_worst_of_both_paths(check, main_height, post_height):
    waves = bench_waves()
    main_symbol, post_symbol = quiet_boundary(1), quiet_boundary(2)
    waves["main_d01"] = bump(waves["main_d01"], (main_symbol + 1) * UI + DELAY, main_height)
    waves["post_d10"] = bump(waves["post_d10"], (post_symbol + 2) * UI + DELAY, post_height)
    code, results = check(waves)

    assert code == 0
    assert results["glitch_max_v"] == pytest.approx(0.2, abs=1e-9)


def test_a_line_that_switches_is_no_glitch(check):
    # an overshoot on a line that is high on one side of the boundary is no glitch
    waves = bench_waves()
    n = next(n for n in CHECKED[5:] if SENT_LEVELS[n] == 1 and SENT_LEVELS[n + 1] != 1)
    times, values = waves["main_d01"]
    boundary = (n + 1) * UI + DELAY
    begin = np.searchsorted(times, boundary - EDGE / 2)
    waves["main_d01"] = (np.insert(times, begin, boundary - EDGE),
                         np.insert(values, begin, VDD + 0.05))
    code, results = check(waves)

    assert code == 0
    assert results["glitch_max_v"] == 0.0


@pytest.mark.parametrize("net, shift, stage, setup, hold", [
    ("lane0", 45 * PS, "first0", 20.0, 230.0),        # toward c180
    ("lane2", -90 * PS, "first2", 217.5, 32.5),       # toward the c270 before
    ("early3", -30 * PS, "held", 130.0, 120.0),
    ("early0", 40 * PS, "main0", 17.5, 232.5),        # toward main rck180 (c270)
    ("early3", 40 * PS, "main3", 142.5, 107.5),
    ("lane3_held", 90 * PS, "post0", 30.0, 220.0),
    ("early2", -50 * PS, "post3", 232.5, 17.5),       # toward post rck90 (c180) before
])
def test_each_stage_measures_against_its_own_clock(check, net, shift, stage, setup, hold):
    waves = bench_waves()
    first = {"lane0": LANE_CHANGE, "lane2": LANE_CHANGE, "early0": EARLY_CHANGE[0],
             "early2": EARLY_CHANGE[2], "early3": EARLY_CHANGE[3], "lane3_held": HELD_CHANGE}[net]
    for stream in stim.STREAMS:
        waves[f"{stream}_{net}"] = toggle(first + shift, 4 * UI)
    _, results = check(waves)

    # a shared data net moves every stage that it feeds, so only this stage is compared
    assert results[f"{stage}_setup_ps"] == pytest.approx(setup, abs=1e-9)
    assert results[f"{stage}_hold_ps"] == pytest.approx(hold, abs=1e-9)


@pytest.mark.parametrize("msb_shift, lsb_shift", [(45 * PS, 30 * PS), (30 * PS, 45 * PS)])
def test_a_stage_takes_the_worst_stream(check, msb_shift, lsb_shift):
    waves = bench_waves()
    waves["msb_lane1"] = toggle(LANE_CHANGE + msb_shift, 4 * UI)
    waves["lsb_lane1"] = toggle(LANE_CHANGE + lsb_shift, 4 * UI)
    _, results = check(waves)

    assert results["first1_setup_ps"] == pytest.approx(20.0, abs=1e-9)
    assert results["first1_hold_ps"] == pytest.approx(215.0, abs=1e-9)
    assert results["first0_setup_ps"] == pytest.approx(65.0, abs=1e-9)


@pytest.mark.parametrize("setup_first", [True, False])
def test_minimum_margins_pick_the_worst_stage_in_either_order(check, setup_first):
    # first0 worst in setup and first2 worst in hold, then the other way round
    waves = bench_waves()
    waves["msb_lane0"] = toggle(LANE_CHANGE + (45 * PS if setup_first else -160 * PS), 4 * UI)
    waves["lsb_lane2"] = toggle(LANE_CHANGE + (-110 * PS if setup_first else 115 * PS), 4 * UI)
    _, results = check(waves)
    setups = [value for name, value in results.items() if name.endswith("_setup_ps")]
    holds = [value for name, value in results.items() if name.endswith("_hold_ps")]

    if setup_first:
        assert results["first0_setup_ps"] == pytest.approx(20.0, abs=1e-9)
        assert results["first2_hold_ps"] == pytest.approx(12.5, abs=1e-9)
        assert results["setup_margin_min_ps"] == pytest.approx(20.0, abs=1e-9)
        assert results["hold_margin_min_ps"] == pytest.approx(12.5, abs=1e-9)
    else:
        assert results["first2_setup_ps"] == pytest.approx(12.5, abs=1e-9)
        assert results["first0_hold_ps"] == pytest.approx(25.0, abs=1e-9)
        assert results["setup_margin_min_ps"] == pytest.approx(12.5, abs=1e-9)
        assert results["hold_margin_min_ps"] == pytest.approx(25.0, abs=1e-9)
    assert min(setups) == results["setup_margin_min_ps"]
    assert min(holds) == results["hold_margin_min_ps"]


@pytest.mark.parametrize("column", ["msb_w0", "lsb_w7"])
@pytest.mark.parametrize("shift, setup, hold", [(100 * PS, 50.0, 350.0), (-100 * PS, 150.0, 250.0)])
def test_word_margins_against_the_falling_ck2g(check, column, shift, setup, hold):
    waves = bench_waves()
    waves[column] = toggle(WORD_CHANGE + shift, 8 * UI)
    _, results = check(waves)

    assert results["word_setup_ps"] == pytest.approx(setup, abs=1e-9)
    assert results["word_hold_ps"] == pytest.approx(hold, abs=1e-9)


@pytest.mark.parametrize("slow, other, figure", [
    ("main_msb", "post_lsb", "mux4_edge_ps"),
    ("post_lsb", "main_msb", "mux4_edge_ps"),
    ("main_d00", "post_d11", "decode_edge_ps"),
    ("post_d11", "main_d00", "decode_edge_ps"),
])
def test_edge_time_is_the_slowest_wave(check, slow, other, figure):
    waves = bench_waves()
    for name, edge in ((slow, 20 * PS), (other, 15 * PS)):
        times, values = waves[name]
        centres = (times[1:-1:2] + times[2:-1:2]) / 2
        corners = np.repeat(centres - edge / 2, 2)
        corners[1::2] += edge
        waves[name] = (np.concatenate([[0.0], corners, [STOP]]), values)
    code, results = check(waves)
    unchanged = "decode_edge_ps" if figure == "mux4_edge_ps" else "mux4_edge_ps"

    assert code == 0
    assert results[figure] == pytest.approx(12.0, abs=1e-9)
    assert results[unchanged] == pytest.approx(6.0, abs=1e-9)


def rising_shifted(wave, offset):
    """The wave with every rising ramp moved by offset."""
    times, values = wave
    times = times.copy()
    for k in range(1, len(times) - 2, 2):
        if values[k + 1] > values[k]:
            times[k:k + 2] += offset
    return times, values


@pytest.mark.parametrize("offset", [4 * PS, -4 * PS])
def test_edge_offset_of_every_mux4_output(check, offset):
    waves = bench_waves()
    for path in ("main", "post"):
        for stream in stim.STREAMS:
            name = f"{path}_{stream}"
            waves[name] = rising_shifted(waves[name], offset)
    code, results = check(waves)

    assert code == 0
    assert results["mux4_edge_offset_ps"] == pytest.approx(offset / PS, abs=1e-9)


def test_edge_offset_takes_each_mux4_output_on_its_own_grid(check):
    waves = bench_waves()
    waves["post_msb"] = shifted(waves["post_msb"], 20 * PS)
    waves["main_lsb"] = rising_shifted(waves["main_lsb"], 8 * PS)
    _, results = check(waves)

    assert results["mux4_edge_offset_ps"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("shift90, shift270", [(2 * PS, -5 * PS), (-5 * PS, 2 * PS)])
def test_phase_error_is_the_worst_phase(check, shift90, shift270):
    waves = bench_waves()
    waves["c90"] = shifted(waves["c90"], shift90)
    waves["c270"] = shifted(waves["c270"], shift270)
    _, results = check(waves)

    assert results["phase_error_ps"] == pytest.approx(5.0, abs=1e-9)


def test_swapped_phases_are_two_ui_off(check):
    waves = bench_waves()
    waves["c90"], waves["c270"] = waves["c270"], waves["c90"]
    _, results = check(waves)

    assert results["phase_error_ps"] == pytest.approx(2 * UI / PS, abs=1e-9)


@pytest.mark.parametrize("high90, high180", [(130 * PS, 115 * PS), (115 * PS, 130 * PS)])
def test_duty_range_covers_every_phase(check, high90, high180):
    waves = bench_waves()
    waves["c90"] = square(PHASE_RISE["90"], 4 * UI, high90)
    waves["c180"] = square(PHASE_RISE["180"], 4 * UI, high180)
    _, results = check(waves)

    assert results["duty_min_pct"] == pytest.approx(46.0, abs=1e-9)
    assert results["duty_max_pct"] == pytest.approx(52.0, abs=1e-9)
    assert results["phase_error_ps"] == 0.0


def test_power_counts_only_the_window(check):
    _, results = check(bench_waves())

    assert results["power_mw"] == pytest.approx(VDD * CURRENT_IN * 1e3, abs=1e-9)


# CHECK ON MISSING OR GARBLED INPUT

def test_check_fails_on_a_missing_file(tmp_path, monkeypatch):
    with pytest.raises(OSError):
        run_check(monkeypatch, tmp_path / "waves.txt")


def test_check_fails_on_a_missing_column(tmp_path, monkeypatch):
    path = write_waves(tmp_path / "waves.txt", bench_waves(), stim.COLUMNS[:-1])

    with pytest.raises(ValueError, match="columns"):
        run_check(monkeypatch, path)


@pytest.mark.parametrize("edit", [put_nan, put_nan_in_current, reverse_time])
def test_check_fails_on_garbled_waves(tmp_path, monkeypatch, edit):
    path = write_waves(tmp_path / "waves.txt", bench_waves())
    garble(path, edit)

    with pytest.raises(ValueError):
        run_check(monkeypatch, path)


def test_check_fails_with_too_few_symbols_sent(tmp_path, monkeypatch):
    path = write_waves(tmp_path / "waves.txt", bench_waves())

    with pytest.raises(ValueError, match="fewer symbols"):
        run_check(monkeypatch, path, sent=40)


def test_check_fails_on_a_short_run(tmp_path, monkeypatch):
    path = write_waves(tmp_path / "waves.txt", bench_waves(), stop=3.5e-9)

    with pytest.raises(ValueError, match="fewer symbols"):
        run_check(monkeypatch, path, extra=["--power-span", "1e-9"])


def test_check_fails_when_the_main_decode_is_flat(tmp_path, monkeypatch):
    waves = bench_waves()
    for line in stim.LINES:
        waves["main_" + line] = ramps(VDD if line == "d00" else 0.0, [])
    path = write_waves(tmp_path / "waves.txt", waves)

    with pytest.raises(ValueError, match="do not toggle"):
        run_check(monkeypatch, path)


@pytest.mark.parametrize("stop, power_from", [(4.0e-9, POWER_FROM), (STOP, 6.0e-9)])
def test_check_fails_when_the_power_window_runs_past_the_waves(tmp_path, monkeypatch,
                                                               stop, power_from):
    path = write_waves(tmp_path / "waves.txt", bench_waves(), stop=stop)

    with pytest.raises(ValueError, match="power window"):
        run_check(monkeypatch, path,
                  extra=["--min-symbols", "40", "--power-from", str(power_from)])


@pytest.mark.parametrize("clock", ["msb_main_rck90", "lsb_post_rck0", "c270", "ck2g", "c0"])
def test_check_fails_when_a_clock_is_flat(tmp_path, monkeypatch, clock):
    waves = bench_waves()
    waves[clock] = ramps(0.0, [])
    path = write_waves(tmp_path / "waves.txt", waves)

    with pytest.raises(ValueError, match=f"{clock} does not toggle"):
        run_check(monkeypatch, path)


@pytest.mark.parametrize("net", ["early1", "lane3_held"])
def test_check_fails_when_a_stage_never_switches(tmp_path, monkeypatch, net):
    waves = bench_waves()
    for stream in stim.STREAMS:
        waves[f"{stream}_{net}"] = ramps(0.0, [])
    path = write_waves(tmp_path / "waves.txt", waves)

    with pytest.raises(ValueError, match="no data transition"):
        run_check(monkeypatch, path)


def test_check_fails_when_msb_and_lsb_never_switch_together(tmp_path, monkeypatch):
    waves = bench_waves()
    for path in ("main", "post"):
        waves[f"{path}_lsb"] = ramps(0.0, [])
    path = write_waves(tmp_path / "waves.txt", waves)

    with pytest.raises(ValueError, match="never switch together"):
        run_check(monkeypatch, path)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_check_fails_when_a_post_mux4_output_is_flat(tmp_path, monkeypatch, level):
    waves = bench_waves()
    waves["post_msb"] = ramps(level, [])
    path = write_waves(tmp_path / "waves.txt", waves)

    with pytest.raises(ValueError, match="rising and falling"):
        run_check(monkeypatch, path)


def test_check_writes_no_dj_table_when_it_fails(tmp_path, monkeypatch):
    waves = bench_waves()
    waves["c180"] = ramps(0.0, [])
    table = tmp_path / "dj.tab"

    with pytest.raises(ValueError):
        run_check(monkeypatch, write_waves(tmp_path / "waves.txt", waves),
                  extra=["--dj-table", str(table)])
    assert not table.exists()


# BENCH

def test_bench_loads_every_clock_net_as_the_slice_does():
    script = (ROOT / "benches" / "serializer.sh").read_text()
    slice_text = (ROOT / "lane" / "slice.sp").read_text()
    pattern = r"^cw_(c0|c90|c180|c270|ck2g|ck2gb) \S+ \S+ (\{[^}]*\})"
    slice_loads = dict(re.findall(pattern, slice_text, re.M))
    bench_loads = dict(re.findall(pattern, script, re.M))

    assert len(slice_loads) == 6
    assert bench_loads == slice_loads
