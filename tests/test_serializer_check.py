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
SENT_LEVELS = stim.symbols(SENT)
CHECK_FROM = 1.0e-9
DELAY = 10 * UI + 20 * PS      # main symbol n starts at n*UI + DELAY
CLOCK_RISE = 100 * PS          # c0 crosses half rising here, every 4 UI
RETIME_DELAY = 20 * PS         # retiming copies behind c0..c270
LANE_CHANGE = 148 * PS         # lanes change here, every 4 UI
CK2G_FALL = 400 * PS           # every 8 UI
WORD_CHANGE = 250 * PS         # every 8 UI
POWER_FROM = 1.3e-9
POWER_SPAN = 3.0e-9
CURRENT_IN = 0.4e-3            # drawn from vdda inside the power window
CURRENT_OUT = 1.0e-3           # and outside it

# same arguments as benches/serializer.sh
COLUMNS = """main_d00 main_d01 main_d10 main_d11 post_d00 post_d01 post_d10 post_d11
 main_msb main_lsb post_msb post_lsb
 msb_lane0 msb_lane1 msb_lane2 msb_lane3 lsb_lane0 lsb_lane1 lsb_lane2 lsb_lane3
 c0 c90 c180 c270 ck2g msb_w0 msb_w4 lsb_w0 lsb_w4 i_vdda
 main_rck0 main_rck90 main_rck180 main_rck270 post_rck0 post_rck90 post_rck270"""
CLOCKS = ["rt_lane0=main_rck180", "rt_lane1=main_rck270", "rt_lane2=main_rck0",
          "rt_lane3=main_rck90", "rt_post1=post_rck270", "rt_post2=post_rck0",
          "rt_post3=post_rck90", "rt_hold=c0"]

# main symbols whose boundary is after CHECK_FROM and whose centre is a UI before STOP
CHECKED = [n for n in range(1, SENT)
           if n * UI + DELAY >= CHECK_FROM and (n + 0.5) * UI + DELAY < STOP - UI]

# The latency is counted to the centre of the received symbol, so DELAY reads as 11 UI.
CLEAN = {
    "main_errors": 0, "post_errors": 0, "symbols_checked": 63, "latency_ui": 11,
    "decode_skew_ps": 0.0, "glitch_max_v": 0.0,
    "setup_margin_ps": 34.5, "hold_margin_ps": 28.0,
    "word_setup_ps": 150.0, "word_hold_ps": 350.0,
    "mux4_edge_ps": 6.0, "decode_edge_ps": 6.0, "phase_error_ps": 0.0,
    "duty_min_pct": 50.0, "duty_max_pct": 50.0, "power_mw": 0.28,
}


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
    for stream in ("msb", "lsb"):
        for lane in range(4):
            waves[f"{stream}_lane{lane}"] = toggle(LANE_CHANGE, 4 * UI)
        for k in (0, 4):
            waves[f"{stream}_w{k}"] = toggle(WORD_CHANGE, 8 * UI)
    for k, phase in enumerate(("0", "90", "180", "270")):
        waves["c" + phase] = square(CLOCK_RISE + k * UI, 4 * UI, 2 * UI)
        waves["main_rck" + phase] = square(CLOCK_RISE + RETIME_DELAY + k * UI, 4 * UI, 2 * UI)
        if phase != "180":
            waves["post_rck" + phase] = square(CLOCK_RISE + RETIME_DELAY + k * UI, 4 * UI, 2 * UI)
    waves["ck2g"] = square(CK2G_FALL - 4 * UI, 8 * UI, 4 * UI)
    waves["i_vdda"] = ramps(-CURRENT_OUT, [(POWER_FROM - EDGE / 2, -CURRENT_IN),
                                           (POWER_FROM + POWER_SPAN + EDGE / 2, -CURRENT_OUT)])
    return waves


def shifted(wave, offset):
    times, values = wave
    return np.concatenate([[0.0], times[1:-1] + offset, [STOP]]), values


def write_waves(path, waves, columns=COLUMNS, stop=STOP):
    """wrdata layout: a time column before every vector, on the union of all breakpoints."""
    names = columns.split()
    points = np.concatenate([np.arange(0.0, stop, 5 * PS)] + [waves[name][0] for name in names])
    grid = np.unique(np.round(points[points <= stop] / 1e-16)) * 1e-16
    table = []
    for name in names:
        table += [grid, np.interp(grid, *waves[name])]
    np.savetxt(path, np.column_stack(table), fmt="%.12e")
    return path


def run_check(monkeypatch, waves_path, sent=SENT, columns=COLUMNS, extra=()):
    argv = ["serializer_stim.py", "check", "--waves", str(waves_path), "--columns", columns,
            "--vdd", str(VDD), "--sent", str(sent), "--check-from", str(CHECK_FROM),
            "--power-from", str(POWER_FROM), "--power-span", str(POWER_SPAN)]
    for clock in CLOCKS:
        argv += ["--clock", clock]
    argv += extra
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

    assert [stim.GRAY[level] for level in SENT_LEVELS] == list(zip(bits[0::2], bits[1::2]))
    assert set(SENT_LEVELS) == {0, 1, 2, 3}
    assert stim.symbols(200)[:SENT] == SENT_LEVELS


# STIMULUS

def pwl_at(line, time):
    pairs = re.findall(r"([\d.]+)p ([\d.]+)", line)
    times = np.array([float(t) * PS for t, _ in pairs])
    values = np.array([float(v) for _, v in pairs])
    assert np.all(np.diff(times) > 0)
    return float(np.interp(time, times, values))


def test_stimulus_holds_inverted_bits_between_word_changes(tmp_path):
    words, first_change, edge = 5, 315 * PS, 15 * PS
    path = tmp_path / "words.sp"
    stim.write_stimulus(path, words, first_change, edge, VDD)
    lines = path.read_text().splitlines()
    sources = {line.split()[0][3:]: line for line in lines if line.startswith("vd_")}
    levels = stim.symbols(8 * words)

    assert len(lines) == 32
    assert f"rd_msb3 dsrc_msb3 dn_msb3 {{100*rscale}}" in lines
    for stream, bit in (("msb", 0), ("lsb", 1)):
        for k in range(8):
            line = sources[f"{stream}{k}"]
            for w in range(words):
                # word w holds from first_change + (w-1)*WORD to the next change
                start = first_change + (w - 1) * stim.WORD
                for time in (max(start + edge, 0.0), start + stim.WORD - 1 * PS):
                    expected = 0.0 if stim.GRAY[levels[8 * w + k]][bit] else VDD
                    assert pwl_at(line, time) == pytest.approx(expected, abs=1e-9)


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


# LOAD

def test_load_reads_a_wrdata_table(tmp_path):
    path = write_waves(tmp_path / "waves.txt", bench_waves())
    data = stim.load(path)

    assert data.shape[1] == 2 * len(COLUMNS.split())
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
    data[len(data) // 2, 2 * COLUMNS.split().index("i_vdda") + 1] = np.nan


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


@pytest.mark.parametrize("delay, latency", [(DELAY - 40 * PS, 10), (DELAY + UI, 12)])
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
    start = np.searchsorted(times, boundary - EDGE / 2)
    waves["main_d01"] = (np.insert(times, start, boundary - EDGE),
                         np.insert(values, start, VDD + 0.05))
    code, results = check(waves)

    assert code == 0
    assert results["glitch_max_v"] == 0.0


@pytest.mark.parametrize("stream", ["msb", "lsb"])
@pytest.mark.parametrize("lane, shift, setup, hold", [
    (0, 80 * PS, 17.0, 28.0),      # setup to rt_lane0 (main_rck180)
    (1, -20 * PS, 34.5, 8.0),      # hold from rt_post2 (post_rck0)
])
def test_lane_margins_pick_the_worst_without_swapping(check, stream, lane, shift, setup, hold):
    waves = bench_waves()
    waves[f"{stream}_lane{lane}"] = toggle(LANE_CHANGE + shift, 4 * UI)
    _, results = check(waves)

    assert results["setup_margin_ps"] == pytest.approx(setup, abs=1e-9)
    assert results["hold_margin_ps"] == pytest.approx(hold, abs=1e-9)


@pytest.mark.parametrize("column", ["msb_w0", "lsb_w4"])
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
    waves["c90"] = square(CLOCK_RISE + UI, 4 * UI, high90)
    waves["c180"] = square(CLOCK_RISE + 2 * UI, 4 * UI, high180)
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
    names = COLUMNS.split()
    path = write_waves(tmp_path / "waves.txt", bench_waves(), " ".join(names[:-1]))

    with pytest.raises(ValueError):
        run_check(monkeypatch, path)


def test_check_fails_on_a_column_it_needs_but_was_not_given(tmp_path, monkeypatch):
    columns = COLUMNS.replace("ck2g", "ck2g_spare")
    waves = bench_waves()
    waves["ck2g_spare"] = waves["ck2g"]
    path = write_waves(tmp_path / "waves.txt", waves, columns)

    with pytest.raises(KeyError):
        run_check(monkeypatch, path, columns=columns)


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


@pytest.mark.parametrize("clock, extra", [
    ("main_rck90", []),
    ("post_rck0", []),
    ("ck2g", []),
    ("c0", ["--clock", "rt_hold=main_rck0"]),       # so that only the phase check sees c0
])
def test_check_fails_when_a_clock_is_flat(tmp_path, monkeypatch, clock, extra):
    waves = bench_waves()
    waves[clock] = ramps(0.0, [])
    path = write_waves(tmp_path / "waves.txt", waves)

    with pytest.raises(ValueError, match=f"{clock} does not toggle"):
        run_check(monkeypatch, path, extra=extra)


# BENCH ARGUMENTS

def test_bench_passes_these_columns_in_wrdata_order():
    script = (ROOT / "benches" / "serializer.sh").read_text()
    columns = re.search(r'columns="([^"]*)"', script).group(1).split()
    clocks = re.findall(r"--clock (\S+)", script)
    block = script[script.index("wrdata waves.txt"):script.index("echo serializer_run_complete")]
    vectors = block.replace("wrdata waves.txt", "").replace("+", " ").split()

    def column_name(vector):
        parts = vector.replace("i(", "i_").rstrip(")").split(".")
        if len(parts) == 2:
            return parts[0].removeprefix("xser_") + "_" + parts[1]
        if len(parts) == 3:
            return parts[1].removeprefix("x") + "_" + parts[2]
        return parts[0]

    assert columns == COLUMNS.split()
    assert clocks == CLOCKS
    assert [column_name(vector) for vector in vectors] == columns
