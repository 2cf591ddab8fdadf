import itertools
import pathlib
import struct
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import lanemeasure as lm  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12                  # full ramp between any two levels
T_FIRST = 0.2e-9
DELAY = 0.7321e-9              # off the 0.25 ps search grid on purpose
MAX_LATENCY = 1.5e-9
PREROLL = 16
CHECKED = (PREROLL, PREROLL + 127)
LEVELS = (-0.3, -0.1, 0.1, 0.3)
SENT = lm.symbols_from_bits(lm.prbs7(2 * (CHECKED[1] + 8)))


# IDEAL WAVEFORM

def ideal_wave(received, levels=LEVELS, delay=DELAY, edge=EDGE):
    """Straight-line ramps of duration edge, centred on each symbol boundary."""
    times = [0.0]
    values = [levels[received[0]]]
    for k in range(1, len(received)):
        boundary = T_FIRST + k * UI + delay
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[received[k - 1]], levels[received[k]]]
    times.append(T_FIRST + (len(received) + 2) * UI + MAX_LATENCY)
    values.append(levels[received[-1]])
    return np.array(times), np.array(values)


def ramp_fraction(levels, before, after, eye):
    """Fraction of the ramp at which a before -> after transition crosses the eye's midpoint."""
    threshold = 0.5 * (levels[eye] + levels[eye + 1])
    return (threshold - levels[before]) / (levels[after] - levels[before])


def expected_width_ui(levels, eye, edge=EDGE):
    crossing = [ramp_fraction(levels, a, b, eye)
                for a, b in itertools.product(range(4), repeat=2) if (a > eye) != (b > eye)]
    return 1.0 - edge * (max(crossing) - min(crossing)) / UI


def measure(wave, sent=SENT, **options):
    t, v = wave
    return lm.analyse(t, v, sent, UI, T_FIRST, CHECKED, max_latency=MAX_LATENCY, **options)


def test_every_transition_is_checked():
    start, stop = CHECKED
    pairs = {(SENT[k - 1], SENT[k]) for k in range(start, stop + 1)}
    assert len(pairs) == 16


def test_ideal_eye_matches_analytic_widths():
    result = measure(ideal_wave(SENT))

    assert result.bit_errors == 0
    assert result.symbol_errors == 0
    assert result.bits_checked == 254
    assert result.latency_s == pytest.approx(DELAY, abs=1e-15)
    assert result.level_means == pytest.approx(LEVELS, abs=1e-12)
    assert result.thresholds == pytest.approx([-0.2, 0.0, 0.2], abs=1e-12)
    assert result.eye_heights_v == pytest.approx([0.2, 0.2, 0.2], abs=1e-9)
    assert result.outer_swing == pytest.approx(0.6, abs=1e-12)
    assert result.rlm_pct == pytest.approx(100.0, abs=1e-9)

    # outer eyes lose 2/3 of the edge (1/6 to 5/6 crossings), the middle eye 1/2
    outer = 1.0 - 2.0 / 3.0 * EDGE / UI
    middle = 1.0 - 0.5 * EDGE / UI
    assert result.eye_widths_ui == pytest.approx([outer, middle, outer], abs=1e-6)
    assert result.eye_width_ui == pytest.approx(outer, abs=1e-6)


def test_scaled_wave_doubles_heights_not_widths():
    base = measure(ideal_wave(SENT))
    double = measure(ideal_wave(SENT, levels=[2 * level for level in LEVELS]))

    assert double.eye_heights_v == pytest.approx([2 * h for h in base.eye_heights_v], abs=1e-9)
    assert double.outer_swing == pytest.approx(1.2, abs=1e-12)
    assert double.eye_widths_ui == pytest.approx(base.eye_widths_ui, abs=1e-6)
    assert double.latency_s == pytest.approx(DELAY, abs=1e-15)


def test_inverted_wave_gives_errors():
    t, v = ideal_wave(SENT)
    result = measure((t, -v))

    assert result.bit_errors > result.bits_checked // 4
    assert max(result.eye_heights_v) < 0


def plant(pattern, wrong):
    """Received levels with the middle symbol of the first checked pattern replaced."""
    start, stop = CHECKED
    for k in range(start + 1, stop - 1):
        if tuple(SENT[k - 1:k + 2]) == pattern:
            received = list(SENT)
            received[k] = wrong
            return received
    raise AssertionError(f"pattern {pattern} is not in the checked symbols")


@pytest.mark.parametrize("pattern, wrong, bits", [
    ((0, 1, 0), 0, 1),             # adjacent level, one Gray bit
    ((3, 2, 3), 3, 1),
    ((2, 0, 2), 2, 2),             # 0 read as 2, both bits
    ((1, 3, 1), 1, 2),             # 3 read as 1, both bits
])
def test_planted_symbol_error_counts_gray_bits(pattern, wrong, bits):
    result = measure(ideal_wave(plant(pattern, wrong)))

    assert result.symbol_errors == 1
    assert result.bit_errors == bits
    assert result.latency_s == pytest.approx(DELAY, abs=1e-15)


@pytest.mark.parametrize("levels, worst, other", [
    ((-0.3, -0.1, 0.1, 0.2), "upper", "lower"),
    ((-0.2, -0.1, 0.1, 0.3), "lower", "upper"),
])
def test_worst_eye_is_picked_in_both_orders(levels, worst, other):
    result = measure(ideal_wave(SENT, levels=levels))
    widths = dict(zip(lm.EYES, result.eye_widths_ui))
    heights = dict(zip(lm.EYES, result.eye_heights_v))

    assert result.bit_errors == 0
    assert result.worst_eye == worst
    assert widths[worst] == pytest.approx(1.0 - 0.8 * EDGE / UI, abs=1e-6)
    assert widths[other] == pytest.approx(1.0 - 0.6 * EDGE / UI, abs=1e-6)
    assert widths["middle"] == pytest.approx(1.0 - 0.5 * EDGE / UI, abs=1e-6)
    for eye, name in enumerate(lm.EYES):
        assert widths[name] == pytest.approx(expected_width_ui(levels, eye), abs=1e-6)
    assert result.eye_width_ui == pytest.approx(widths[worst], abs=1e-12)
    assert heights[worst] == pytest.approx(0.1, abs=1e-9)
    assert heights[other] == pytest.approx(0.2, abs=1e-9)
    assert result.rlm_pct == pytest.approx(100.0 * 3 * 0.1 / 0.5, abs=1e-9)


def test_closed_eye_has_zero_width():
    # level 2 sits on level 1, so the middle eye cannot open
    result = measure(ideal_wave(SENT, levels=(-0.3, -0.1, -0.1, 0.3)))

    assert result.eye_widths_ui[1] == 0.0
    assert result.eye_width_ui == 0.0
    assert result.worst_eye == "middle"


# ENERGY

def test_energy_of_constant_current():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full_like(t, 12e-3)
    energy = lm.energy_pj_per_bit(t, current, 0.7, 1.03e-9, 5.03e-9, 128)

    assert energy == pytest.approx(0.7 * 12e-3 * 4e-9 / 128 * 1e12, rel=1e-12)


def test_energy_window_ends_are_interpolated():
    t = np.linspace(0.0, 10e-9, 11)
    current = 1e-3 + 1e6 * t                    # 1 mA plus 1 mA/ns
    energy = lm.energy_pj_per_bit(t, current, 1.0, 0.5e-9, 2.5e-9, 10)
    charge = 1e-3 * 2e-9 + 0.5 * 1e6 * (2.5e-9 ** 2 - 0.5e-9 ** 2)

    assert energy == pytest.approx(charge / 10 * 1e12, rel=1e-9)


def test_energy_sign_needs_the_flag():
    t = np.linspace(0.0, 10e-9, 101)
    drawn = np.full_like(t, -5e-3)

    with pytest.raises(ValueError):
        lm.energy_pj_per_bit(t, drawn, 0.7, 1e-9, 2e-9, 32)
    assert lm.energy_pj_per_bit(t, drawn, 0.7, 1e-9, 2e-9, 32, drawn_negative=True) == \
        pytest.approx(0.7 * 5e-3 * 1e-9 / 32 * 1e12, rel=1e-12)


@pytest.mark.parametrize("t0, t1, bits", [
    (-1e-9, 2e-9, 32), (9e-9, 11e-9, 32), (2e-9, 1e-9, 32), (1e-9, 2e-9, 0), (1e-9, 2e-9, -4),
])
def test_energy_rejects_bad_window(t0, t1, bits):
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        lm.energy_pj_per_bit(t, np.full_like(t, 1e-3), 0.7, t0, t1, bits)


# PATTERN AND CODING

def test_prbs7_period_and_states():
    bits = lm.prbs7(3 * 127)

    assert bits[:7] == [1] * 7
    assert bits[127:254] == bits[:127] and bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64
    cyclic = bits[:127] + bits[:6]
    states = {int("".join(map(str, cyclic[n:n + 7])), 2) for n in range(127)}
    assert states == set(range(1, 128))


def test_prbs7_recurrence():
    bits = lm.prbs7(300, seed=0x35)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    with pytest.raises(ValueError):
        lm.prbs7(10, seed=0)


def test_gray_round_trip():
    assert [lm.GRAY[level] for level in range(4)] == [(0, 0), (0, 1), (1, 1), (1, 0)]
    assert lm.symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    bits = lm.prbs7(254)
    assert lm.bits_from_symbols(lm.symbols_from_bits(bits)) == bits
    for a, b in itertools.product(range(4), repeat=2):
        distance = sum(x != y for x, y in zip(lm.GRAY[a], lm.GRAY[b]))
        assert distance == (abs(a - b) if abs(a - b) < 3 else 1)
    with pytest.raises(ValueError):
        lm.symbols_from_bits([1, 0, 1])
    with pytest.raises(ValueError):
        lm.bits_from_symbols([4])

def test_words_decode_bit_0_first():
    # bit 0 of 0x01 and of 0x03 is the first symbol: msb 1, lsb 1 is level 2
    assert lm.symbols_from_words([(0x01, 0x03)]) == [2, 1, 0, 0, 0, 0, 0, 0]
    assert lm.symbols_from_words([(0x80, 0x00)]) == [0] * 7 + [3]


def test_prbs7_check():
    levels = lm.symbols_from_bits(lm.prbs7(2 * 136))
    lm.check_prbs7(levels)
    for index, wrong in ((0, 0), (77, (levels[77] + 1) % 4), (135, (levels[135] + 2) % 4)):
        changed = list(levels)
        changed[index] = wrong
        with pytest.raises(ValueError, match=f"symbol {index} "):
            lm.check_prbs7(changed)
    with pytest.raises(ValueError):
        lm.check_prbs7(levels[8:])



# SPLIT RUNS

def run_of(start, stop, lead=8, t_first=0.35e-9, offset=0.0, delay=DELAY):
    """A run that sends SENT[start - lead:stop + 1] and checks SENT[start:stop]."""
    sent = SENT[start - lead:stop + 1]
    t, v = ideal_wave(sent, delay=delay)
    return lm.Run(t + t_first - T_FIRST, v + offset, sent, t_first, (lead, lead + stop - start))


RUN_BOUNDS = [(16, 48), (48, 80), (80, 112), (112, 143)]


def test_split_runs_measure_as_one():
    single = measure(ideal_wave(SENT))
    runs = [run_of(start, stop, t_first=0.2e-9 + 0.1e-9 * index) for index, (start, stop) in enumerate(RUN_BOUNDS)]
    split = lm.analyse_runs(runs, UI, MAX_LATENCY)

    assert split.bits_checked == 254 and split.bit_errors == 0
    assert split.latency_s == pytest.approx(DELAY, abs=1e-15)
    assert split.eye_heights_v == pytest.approx(single.eye_heights_v, abs=1e-9)
    assert split.eye_widths_ui == pytest.approx(single.eye_widths_ui, abs=1e-6)
    assert split.decisions == SENT[16:143]


@pytest.mark.parametrize("shifted", [0, 3])
def test_offset_run_closes_the_joint_eyes(shifted):
    """A run whose levels sit 20 mV high takes 20 mV from every eye of the whole."""
    runs = [run_of(start, stop, offset=0.02 if index == shifted else 0.0)
            for index, (start, stop) in enumerate(RUN_BOUNDS)]
    result = lm.analyse_runs(runs, UI, MAX_LATENCY)

    assert result.bit_errors == 0
    assert result.eye_heights_v == pytest.approx([0.18, 0.18, 0.18], abs=1e-9)


def test_late_run_makes_errors():
    """A run one UI later than the others cannot share their sampling instant."""
    runs = [run_of(start, stop, delay=DELAY + (UI if index == 2 else 0.0))
            for index, (start, stop) in enumerate(RUN_BOUNDS)]
    result = lm.analyse_runs(runs, UI, MAX_LATENCY)

    assert result.bit_errors > 10
    assert min(result.eye_heights_v) < 0


def test_energy_of_runs():
    runs = [run_of(16, 48), run_of(48, 79)]
    for run, current in zip(runs, (10e-3, 20e-3)):
        run.supply = (run.t, np.full_like(run.t, current))
    energy = lm.energy_of_runs(runs, 0.7, UI, DELAY)

    assert energy == pytest.approx(0.7 * (10e-3 * 32 + 20e-3 * 31) * UI / 126 * 1e12, rel=1e-9)
    runs[1].supply = None
    with pytest.raises(ValueError):
        lm.energy_of_runs(runs, 0.7, UI, DELAY)


# FILES AND COMMAND LINE

def write_wrdata(path, t, v):
    """ngspice wrdata layout, with the time column repeated before the second vector."""
    with open(path, "w") as file:
        for time, value in zip(t, v):
            file.write(f" {time:.8e}  {value:.8e}  {time:.8e}  {0.0:.8e} \n")


TIMING = {"t_first": f"{T_FIRST:.6e}", "ui": f"{UI:.6e}", "checked": f"{CHECKED[0]}:{CHECKED[1]}",
          "max_latency": f"{MAX_LATENCY:.6e}", "stop": "1e-8"}


def write_run(directory, wave=None, sent=SENT, current=10e-3, timing=None):
    directory.mkdir(exist_ok=True)
    t, v = ideal_wave(SENT) if wave is None else wave
    write_wrdata(directory / "far.txt", t, v)
    (directory / "sent.txt").write_text("".join(f"{level}\n" for level in sent))
    supply_t = np.linspace(0.0, t[-1], 200)
    write_wrdata(directory / "supply.txt", supply_t, np.full_like(supply_t, current))
    (directory / "timing.txt").write_text("".join(f"{name}={value}\n" for name, value in (timing or TIMING).items()))
    return directory


def run_cli(arguments, capsys):
    status = lm.main(arguments)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, output


def test_load_wave_merges_repeated_time_points(tmp_path):
    t, v = ideal_wave(SENT)
    t = np.insert(t, 5, t[5])
    v = np.insert(v, 5, 9.0)
    write_wrdata(tmp_path / "far.txt", t, v)
    loaded_t, loaded_v = lm.load_wave(tmp_path / "far.txt")

    assert loaded_t.size == t.size - 1
    assert np.all(np.diff(loaded_t) > 0)
    assert loaded_v[5] == LEVELS[SENT[2]]


def test_cli_reports_every_figure(tmp_path, capsys):
    write_run(tmp_path / "run0")
    status, figures, _ = run_cli(["--run", str(tmp_path / "run0"), "--vdd", "0.7", "--cal-idle-uw", "640"], capsys)

    assert status == 0
    assert list(figures) == [
        "bit_errors", "bits_checked", "symbol_errors", "outer_swing_vppd", "eye_width_ui",
        "eye_lower_height_v", "eye_middle_height_v", "eye_upper_height_v",
        "eye_lower_width_ui", "eye_middle_width_ui", "eye_upper_width_ui",
        "rlm_pct", "latency_ps", "energy_slice_pj_per_bit", "supply_checked_ma", "cal_idle_uw", "energy_pj_per_bit"]
    assert figures["bit_errors"] == 0 and figures["bits_checked"] == 254
    assert figures["outer_swing_vppd"] == pytest.approx(0.6, rel=1e-5)
    assert figures["eye_middle_width_ui"] == pytest.approx(1.0 - 0.5 * EDGE / UI, rel=1e-5)
    assert figures["latency_ps"] == pytest.approx(DELAY * 1e12, abs=1e-3)
    # 10 mA at 0.7 V is 7 mW over 32 Gb/s, and 0.64 mW more makes 7.64 mW
    assert figures["energy_slice_pj_per_bit"] == pytest.approx(7e-3 / 32e9 * 1e12, rel=1e-5)
    assert figures["supply_checked_ma"] == pytest.approx(10.0, rel=1e-9)
    assert figures["cal_idle_uw"] == 640
    assert figures["energy_pj_per_bit"] == pytest.approx(7.64e-3 / 32e9 * 1e12, rel=1e-5)


def test_idle_power_over_the_bit_time():
    assert lm.energy_with_idle(0.25, 0.0, UI) == 0.25
    # 32 uW for 31.25 ps is 1 fJ
    assert lm.energy_with_idle(0.25, 32.0, UI) == pytest.approx(0.251, rel=1e-12)
    for bad in (-1.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            lm.energy_with_idle(0.25, bad, UI)


def test_energy_row_needs_the_idle_power(tmp_path, capsys):
    """The slice alone gives only its own figure, so a missing idle power leaves the row unmeasured."""
    write_run(tmp_path / "run0")
    status, figures, _ = run_cli(["--run", str(tmp_path / "run0"), "--vdd", "0.7"], capsys)
    assert status == 0
    assert "energy_slice_pj_per_bit" in figures and "energy_pj_per_bit" not in figures

    assert_cli_fails(["--run", str(tmp_path / "run0"), "--cal-idle-uw", "5"], capsys)
    assert_cli_fails(["--run", str(tmp_path / "run0"), "--vdd", "0.7", "--cal-idle-uw", "-5"], capsys)
    assert_cli_fails(["--run", str(tmp_path / "run0"), "--vdd", "0.7", "--cal-idle-uw", "five"], capsys)


def test_cli_joins_run_folders(tmp_path, capsys):
    folders = []
    for index, ((start, stop), current) in enumerate(zip(RUN_BOUNDS, (10e-3, 10e-3, 30e-3, 30e-3))):
        run = run_of(start, stop)
        timing = dict(TIMING, t_first=f"{run.t_first:.6e}", checked=f"{run.checked[0]}:{run.checked[1]}")
        folders += ["--run", str(write_run(tmp_path / f"run{index}", (run.t, run.v), run.sent, current, timing))]
    status, figures, _ = run_cli(folders + ["--vdd", "0.7", "--cal-idle-uw", "0"], capsys)

    assert status == 0
    assert figures["bits_checked"] == 254 and figures["bit_errors"] == 0
    # 64 + 64 bits at 10 mA and 64 + 62 at 30 mA
    charge = (10e-3 * 64 + 30e-3 * 63) * UI
    assert figures["energy_pj_per_bit"] == pytest.approx(0.7 * charge / 254 * 1e12, rel=1e-4)


GARBLED_WAVES = {
    "missing": None,
    "empty": "",
    "short": "".join(f"{n}e-12 0.1\n" for n in range(5)),
    "text": "".join(f"{n}e-12 0.1\n" for n in range(20)).replace("7e-12 0.1", "7e-12 high"),
    "nan": "".join(f"{n}e-12 0.1\n" for n in range(20)).replace("7e-12 0.1", "7e-12 nan"),
    "inf": "".join(f"{n}e-12 0.1\n" for n in range(20)).replace("7e-12 0.1", "7e-12 inf"),
    "backwards": "".join(f"{n}e-12 0.1\n" for n in range(20)).replace("7e-12", "5e-12"),
    "one column": "".join(f"{n}e-12\n" for n in range(20)),
    "torn row": "".join(f"{n}e-12 0.1 {n}e-12 0.2\n" for n in range(20)).replace("7e-12 0.1 7e-12 0.2", "7e-12 0.1"),
}


def assert_cli_fails(arguments, capsys):
    try:
        status = lm.main(arguments)
    except SystemExit as stop:
        status = 1 if isinstance(stop.code, str) else stop.code
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""


@pytest.mark.parametrize("case", GARBLED_WAVES)
def test_garbled_wave_fails(tmp_path, capsys, case):
    path = tmp_path / "wave.txt"
    if GARBLED_WAVES[case] is not None:
        path.write_text(GARBLED_WAVES[case])
    with pytest.raises(ValueError):
        lm.load_wave(path)

    run = write_run(tmp_path / "run0")
    (run / "far.txt").unlink()
    if GARBLED_WAVES[case] is not None:
        (run / "far.txt").write_text(GARBLED_WAVES[case])
    assert_cli_fails(["--run", str(run)], capsys)


GARBLED_LEVELS = {
    "missing": None,
    "empty": "",
    "level 4": "0\n1\n4\n2\n",
    "negative": "0\n-1\n2\n",
    "fraction": "0\n1.0\n2\n",
    "text": "0\nthree\n",
    "blank line": "0\n\n1\n",
}


@pytest.mark.parametrize("case", GARBLED_LEVELS)
def test_garbled_levels_fail(tmp_path, capsys, case):
    path = tmp_path / "levels.txt"
    if GARBLED_LEVELS[case] is not None:
        path.write_text(GARBLED_LEVELS[case])
    with pytest.raises(ValueError):
        lm.load_levels(path)

    run = write_run(tmp_path / "run0")
    (run / "sent.txt").unlink()
    if GARBLED_LEVELS[case] is not None:
        (run / "sent.txt").write_text(GARBLED_LEVELS[case])
    assert_cli_fails(["--run", str(run)], capsys)


@pytest.mark.parametrize("change", [
    {"checked": "16-143"}, {"checked": "100:20"}, {"checked": "0:9999"}, {"ui": "-1"},
    {"max_latency": "40e-9"}, {"ui": "fast"}, {"t_first": "nan"}, {"stop": None}, {"gain": "3"},
])
def test_garbled_timing_fails(tmp_path, capsys, change):
    timing = {name: value for name, value in dict(TIMING, **change).items() if value is not None}
    run = write_run(tmp_path / "run0", timing=timing)
    assert_cli_fails(["--run", str(run)], capsys)


def test_repeated_timing_line_fails(tmp_path):
    run = write_run(tmp_path / "run0")
    (run / "timing.txt").write_text((run / "timing.txt").read_text() + "ui=6.25e-11\n")
    with pytest.raises(ValueError):
        lm.load_timing(run / "timing.txt")


def test_runs_of_unlike_timing_fail(tmp_path, capsys):
    first = write_run(tmp_path / "run0")
    second = write_run(tmp_path / "run1", timing=dict(TIMING, ui="6.0e-11"))
    assert_cli_fails(["--run", str(first), "--run", str(second)], capsys)


def test_energy_without_supply_file_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run0")
    (run / "supply.txt").unlink()
    assert_cli_fails(["--run", str(run), "--vdd", "0.7"], capsys)
    assert lm.main(["--run", str(run)]) == 0


def test_no_run_fails(capsys):
    assert_cli_fails([], capsys)


def test_short_wave_for_the_latency_range_fails():
    t, v = ideal_wave(SENT)
    keep = t < T_FIRST + CHECKED[1] * UI + DELAY
    with pytest.raises(ValueError):
        lm.analyse(t[keep], v[keep], SENT, UI, T_FIRST, CHECKED, max_latency=MAX_LATENCY)


def test_checked_without_every_level_fails():
    sent = [0, 1, 2] * 60
    t, v = ideal_wave(sent)
    with pytest.raises(ValueError):
        lm.analyse(t, v, sent, UI, T_FIRST, (16, 143), max_latency=MAX_LATENCY)


def test_tool_exit_status(tmp_path):
    run = write_run(tmp_path / "run0")
    command = [sys.executable, str(BENCHES / "lanemeasure.py"), "--run", str(run)]
    good = subprocess.run(command, capture_output=True, text=True)
    (run / "sent.txt").write_text("0\n1\n4\n")
    bad = subprocess.run(command, capture_output=True, text=True)

    assert good.returncode == 0 and "bit_errors = 0" in good.stdout.splitlines()
    assert bad.returncode == 1 and bad.stdout == "" and "level" in bad.stderr


def test_eye_plot(tmp_path):
    pytest.importorskip("matplotlib")
    runs = [run_of(start, stop) for start, stop in RUN_BOUNDS]
    result = lm.analyse_runs(runs, UI, MAX_LATENCY)
    path = tmp_path / "eye.png"
    lm.plot_eye(runs, UI, result, path)

    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (600, 400)


# SUPPLY

def test_mean_current_of_a_square_wave():
    t = np.arange(0.0, 2e-9, 0.05e-12)
    i = np.where((t // 62.5e-12) % 2 == 0, 10e-3, 30e-3)
    # four whole periods, and a window that starts half way into a high half
    assert lm.mean_current(t, i, 0.0, 0.5e-9) == pytest.approx(20e-3, rel=1e-3)
    assert lm.mean_current(t, i, 31.25e-12, 93.75e-12) == pytest.approx(20e-3, rel=1e-3)
    assert lm.mean_current(t, i, 0.0, 62.5e-12) == pytest.approx(10e-3, rel=1e-3)


@pytest.mark.parametrize("t0, t1", [(0.5e-9, 0.5e-9), (0.6e-9, 0.5e-9), (-1e-12, 0.5e-9), (0.0, 3e-9)])
def test_mean_current_rejects_bad_window(t0, t1):
    t = np.linspace(0.0, 2e-9, 100)
    with pytest.raises(ValueError):
        lm.mean_current(t, np.ones_like(t), t0, t1)


def rails_with_dips(run, vdd, inside, before):
    """Rails at vdd, with a dip of inside (V) in the middle of the checked window and of before ahead of it."""
    t = np.arange(run.t[0], run.t[-1], 1e-12)
    t0 = run.t_first + run.checked[0] * UI + DELAY
    middle = t0 + 0.5 * (run.checked[1] - run.checked[0]) * UI
    v = np.full_like(t, vdd)
    v -= inside * np.exp(-((t - middle) / 20e-12) ** 2)
    v -= before * np.exp(-((t - (t0 - 200e-12)) / 20e-12) ** 2)
    return t, v


def test_droop_counts_only_the_checked_window():
    runs = [run_of(16, 48), run_of(48, 79)]
    runs[0].rails = rails_with_dips(runs[0], 0.7, 0.012, 0.050)
    runs[1].rails = rails_with_dips(runs[1], 0.7, 0.020, 0.0)
    assert lm.supply_droop(runs, 0.7, UI, DELAY) == pytest.approx(0.020, abs=2e-5)
    # a rise above the bench supply is not a dip, but a lower bench supply is
    runs[1].rails = (runs[1].t, np.full(runs[1].t.size, 0.71))
    assert lm.supply_droop(runs, 0.7, UI, DELAY) == pytest.approx(0.012, abs=2e-5)
    assert lm.supply_droop(runs, 0.73, UI, DELAY) == pytest.approx(0.042, abs=2e-5)


def test_droop_without_rails_fails():
    runs = [run_of(16, 48)]
    with pytest.raises(ValueError):
        lm.supply_droop(runs, 0.7, UI, DELAY)
    runs[0].rails = (runs[0].t[:20], np.full(20, 0.7))
    with pytest.raises(ValueError):
        lm.supply_droop(runs, 0.7, UI, DELAY)


def test_cli_reports_the_droop(tmp_path, capsys):
    run = write_run(tmp_path / "run0")
    t = np.linspace(0.0, 1e-8, 4000)
    t0 = T_FIRST + CHECKED[0] * UI + DELAY
    v = 0.7 - 0.015 * np.exp(-((t - (t0 + 3e-9)) / 30e-12) ** 2)
    write_wrdata(run / "rails.txt", t, v)
    status, figures, _ = run_cli(["--run", str(run), "--vdd", "0.7", "--rails"], capsys)

    assert status == 0
    assert figures["supply_droop_mv"] == pytest.approx(15.0, abs=0.05)
    assert figures["supply_checked_ma"] == pytest.approx(10.0, rel=1e-9)


def test_droop_without_rails_file_or_supply_voltage_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run0")
    assert_cli_fails(["--run", str(run), "--vdd", "0.7", "--rails"], capsys)
    (run / "rails.txt").write_text("0 0.7\n1e-9 0.7\n")
    assert_cli_fails(["--run", str(run), "--vdd", "0.7", "--rails"], capsys)
    (run / "rails.txt").write_text("".join(f"{k * 1e-11} 0.7x\n" for k in range(1000)))
    assert_cli_fails(["--run", str(run), "--vdd", "0.7", "--rails"], capsys)
    assert_cli_fails(["--run", str(run), "--rails"], capsys)
