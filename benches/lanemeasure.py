#!/usr/bin/env python3

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
LEVEL_OF = {bits: level for level, bits in GRAY.items()}
EYES = ("lower", "middle", "upper")

SEARCH_STEP = 0.25e-12         # grid of the sampling-instant search and the width scan
MIN_ROWS = 10
FLAT_TOLERANCE = 1e-6          # of the waveform's peak-to-peak value
BISECTIONS = 60


# PATTERN AND CODING

def prbs7(nbits, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 Fibonacci LFSR.

    Each step sends state bit 6 and then shifts the state left by one, with bit 6 XOR
    bit 5 entering at bit 0. The first seven bits are therefore the seed read from
    bit 6 down to bit 0 (all ones by default).
    """
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed}")
    if nbits < 0:
        raise ValueError(f"bit count must not be negative, not {nbits}")
    state = seed
    bits = []
    for _ in range(nbits):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def symbols_from_bits(bits):
    if len(bits) % 2:
        raise ValueError(f"an odd number of bits ({len(bits)}) does not make whole symbols")
    try:
        return [LEVEL_OF[(bits[n], bits[n + 1])] for n in range(0, len(bits), 2)]
    except KeyError as error:
        raise ValueError(f"not a bit pair: {error.args[0]}") from None


def bits_from_symbols(levels):
    bits = []
    for level in levels:
        if level not in GRAY:
            raise ValueError(f"not a PAM4 level: {level!r}")
        bits.extend(GRAY[level])
    return bits


def symbols_from_words(words):
    """Levels of (msb, lsb) word pairs, bit 0 of each word sent first."""
    levels = []
    for msb, lsb in words:
        levels += [LEVEL_OF[((msb >> k) & 1, (lsb >> k) & 1)] for k in range(8)]
    return levels


def check_prbs7(levels):
    """Raises ValueError unless the levels are PRBS7 from its first bit."""
    expected = symbols_from_bits(prbs7(2 * len(levels)))
    for index, (level, wanted) in enumerate(zip(levels, expected)):
        if level != wanted:
            raise ValueError(f"symbol {index} (word {index // 8}, bit {index % 8}) is level {level}, "
                             f"PRBS7 sends level {wanted} there")


# INPUT FILES

def load_wave(path):
    """Time and value columns of an ngspice wrdata file, as numpy arrays.

    A first line without any number is taken as the vector names that wrdata writes
    with wr_vecnames set. Exact repeats of a time point, which ngspice writes at some
    breakpoints, are merged and keep the last value.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not rows and width is None and not any(_is_number(field) for field in fields):
            width = len(fields)
            continue
        if width is None:
            width = len(fields)
        if len(fields) < 2 or len(fields) != width:
            raise ValueError(f"{path}:{number}: expected {max(width, 2)} columns, found {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append((time, value))

    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} are needed")

    data = np.array(rows)
    t, v = data[:, 0], data[:, 1]
    repeat = np.append(t[1:] == t[:-1], False)
    t, v = t[~repeat], v[~repeat]
    backwards = np.nonzero(np.diff(t) <= 0)[0]
    if backwards.size:
        index = backwards[0] + 1
        raise ValueError(f"{path}: time goes backwards at {t[index]:.6e} s (after {t[index - 1]:.6e} s)")
    return t, v


def load_levels(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    levels = []
    for number, line in enumerate(text.rstrip().splitlines(), 1):
        if not re.fullmatch(r"[0-3]", line.strip()):
            raise ValueError(f"{path}:{number}: not a PAM4 level 0 to 3: {line.strip()!r}")
        levels.append(int(line))
    if not levels:
        raise ValueError(f"{path}: no levels")
    return levels


def load_words(path):
    """(msb, lsb) pairs of a recorded words file, one ck2g cycle a line as two hex bytes."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise ValueError(f"{path}: no words")
    words = []
    for number, line in enumerate(text.rstrip("\n").split("\n"), 1):
        if not re.fullmatch(r"[0-9A-Fa-f]{2} [0-9A-Fa-f]{2}", line.strip()):
            raise ValueError(f"{path}:{number}: not an MSB LSB pair of hex bytes: {line.strip()!r}")
        msb, lsb = line.split()
        words.append((int(msb, 16), int(lsb, 16)))
    return words


TIMING_KEYS = ("t_first", "ui", "checked", "max_latency", "stop")


def load_timing(path):
    """t_first, ui, checked (START:STOP), max_latency and stop of a run, one name=value a line."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    timing = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.strip().partition("=")
        if not equals or name not in TIMING_KEYS or name in timing:
            raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            if name == "checked":
                start, colon, stop = value.partition(":")
                if not colon:
                    raise ValueError
                timing[name] = (int(start), int(stop))
            else:
                timing[name] = float(value)
                if not math.isfinite(timing[name]):
                    raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: not a value for {name}: {value!r}") from None
    if missing := [name for name in TIMING_KEYS if name not in timing]:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return timing


def load_run(folder, supply=False, rails=False):
    """A run folder's far-pad wave, sent levels and timing, and its supply current and rail voltage if asked."""
    folder = pathlib.Path(folder)
    timing = load_timing(folder / "timing.txt")
    t, v = load_wave(folder / "far.txt")
    run = Run(t, v, load_levels(folder / "sent.txt"), timing["t_first"], timing["checked"], name=str(folder))
    if supply:
        run.supply = load_wave(folder / "supply.txt")
    if rails:
        run.rails = load_wave(folder / "rails.txt")
    return run, timing


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# RECEIVER

@dataclasses.dataclass
class Run:
    """One simulated stretch of the pattern and the symbols of it that are checked."""
    t: np.ndarray
    v: np.ndarray
    sent: list
    t_first: float             # launch time of sent symbol 0
    checked: tuple             # START:STOP into sent, STOP excluded
    name: str = "run"
    supply: tuple = None       # time and current, positive when drawn
    rails: tuple = None        # time and VDD less VSS at the slice


@dataclasses.dataclass
class Result:
    latency_s: float
    level_means: list
    thresholds: list
    symbols_checked: int
    symbol_errors: int
    bit_errors: int
    bits_checked: int
    eye_heights_v: list        # lower, middle, upper
    eye_widths_ui: list
    eye_width_ui: float
    worst_eye: str             # name of the narrowest eye
    outer_swing: float
    rlm_pct: float
    decisions: list

    def figures(self):
        figures = {
            "bit_errors": self.bit_errors,
            "bits_checked": self.bits_checked,
            "symbol_errors": self.symbol_errors,
            "outer_swing_vppd": self.outer_swing,
            "eye_width_ui": self.eye_width_ui,
        }
        for name, height in zip(EYES, self.eye_heights_v):
            figures[f"eye_{name}_height_v"] = height
        for name, width in zip(EYES, self.eye_widths_ui):
            figures[f"eye_{name}_width_ui"] = width
        figures["rlm_pct"] = self.rlm_pct
        figures["latency_ps"] = self.latency_s * 1e12
        return figures


class _Samples:
    """Samples of the checked symbols of every run for any sampling offset, grouped by sent level."""

    def __init__(self, parts, labels):
        self.parts = parts                 # (t, v, centres) of each run
        self.groups = [np.nonzero(labels == level)[0] for level in range(4)]
        self.count = labels.size

    def values(self, offsets):
        offsets = np.asarray(offsets, dtype=float)[:, None]
        columns = []
        for t, v, centres in self.parts:
            times = centres[None, :] + offsets
            values = np.interp(times, t, v)
            values[(times < t[0]) | (times > t[-1])] = np.nan
            columns.append(values)
        return np.hstack(columns)

    def extremes(self, offsets):
        """Per-level minimum and maximum, each of shape (offsets, 4)."""
        offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
        low = np.empty((offsets.size, 4))
        high = np.empty((offsets.size, 4))
        chunk = max(1, 2_000_000 // self.count)
        for begin in range(0, offsets.size, chunk):
            values = self.values(offsets[begin:begin + chunk])
            for level, members in enumerate(self.groups):
                low[begin:begin + chunk, level] = values[:, members].min(axis=1)
                high[begin:begin + chunk, level] = values[:, members].max(axis=1)
        return low, high


def _heights(low, high):
    """Vertical opening of each eye against the other levels, shape (offsets, 3)."""
    return np.stack([low[:, j + 1:].min(axis=1) - high[:, :j + 1].max(axis=1) for j in range(3)], axis=1)


def _margins(low, high, thresholds):
    """Distance of the nearest sample to each fixed threshold, negative when one is on the wrong side."""
    return np.stack([np.minimum(low[:, j + 1:].min(axis=1) - thresholds[j],
                                thresholds[j] - high[:, :j + 1].max(axis=1)) for j in range(3)], axis=1)


def _edge(inside, outside, good):
    """Boundary of good() between an offset inside the region and one outside it."""
    for _ in range(BISECTIONS):
        middle = 0.5 * (inside + outside)
        if good(middle):
            inside = middle
        else:
            outside = middle
    return 0.5 * (inside + outside)


def _run_edges(grid, good_mask, centre_index, good):
    """Ends of the contiguous good run around centre_index, refined between grid points."""
    bad = np.nonzero(~good_mask)[0]
    before = bad[bad < centre_index]
    after = bad[bad > centre_index]
    left = grid[0] if before.size == 0 else _edge(grid[before[-1] + 1], grid[before[-1]], good)
    right = grid[-1] if after.size == 0 else _edge(grid[after[0] - 1], grid[after[0]], good)
    return left, right


def analyse(t, v, sent, ui, t_first, checked, max_latency=3e-9):
    """analyse_runs for a single waveform."""
    return analyse_runs([Run(t, v, sent, t_first, checked)], ui, max_latency)


def analyse_runs(runs, ui, max_latency=3e-9):
    """Decide the checked symbols of one or more far-pad waveforms and measure the three eyes over all of them.

    Symbol k of a run is sampled at t_first + (k + 0.5) * ui + latency_s. The offset
    latency_s is common to the runs, since each starts the same circuit the same way. It
    is searched over [0, max_latency], and the one that maximises the worst vertical
    opening, judged with the sent labels, is kept. Where that maximum is flat (ideal
    edges), the centre of the flat run is taken.
    """
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, not {ui}")
    if not max_latency >= 0:
        raise ValueError(f"maximum latency must not be negative, not {max_latency}")
    if not runs:
        raise ValueError("no runs to measure")
    parts, labels = [], []
    for run in runs:
        t = np.asarray(run.t, dtype=float)
        v = np.asarray(run.v, dtype=float)
        start, stop = run.checked
        if not 0 <= start < stop <= len(run.sent):
            raise ValueError(f"{run.name}: checked symbols {start}:{stop} are not within the {len(run.sent)} sent")
        if not np.isin(run.sent[start:stop], list(GRAY)).all():
            raise ValueError(f"{run.name}: sent levels must be 0 to 3")
        centres = run.t_first + (np.arange(start, stop) + 0.5) * ui
        if centres[0] < t[0] or centres[-1] + max_latency > t[-1]:
            raise ValueError(
                f"{run.name}: waveform {t[0]:.4e} to {t[-1]:.4e} s does not hold every checked symbol "
                f"({centres[0]:.4e} to {centres[-1] + max_latency:.4e} s with the maximum latency)")
        parts.append((t, v, centres))
        labels += run.sent[start:stop]
    labels = np.array(labels)
    missing = [level for level in range(4) if level not in labels]
    if missing:
        raise ValueError(f"checked symbols never send level {', '.join(map(str, missing))}")
    samples = _Samples(parts, labels)
    tolerance = FLAT_TOLERANCE * max(float(np.ptp(v)) for _, v, _ in parts)

    # SAMPLING INSTANT
    grid = np.linspace(0.0, max_latency, int(math.ceil(max_latency / SEARCH_STEP)) + 1)
    worst = _heights(*samples.extremes(grid)).min(axis=1)
    best = int(np.argmax(worst))
    level = worst[best] - tolerance

    def flat(offset):
        return _heights(*samples.extremes(offset)).min() >= level

    left, right = _run_edges(grid, worst >= level, best, flat)
    latency = 0.5 * (left + right)

    # DECISIONS
    values = samples.values([latency])[0]
    means = [float(values[members].mean()) for members in samples.groups]
    thresholds = [0.5 * (means[j] + means[j + 1]) for j in range(3)]
    decided = (values[:, None] > np.array(thresholds)[None, :]).sum(axis=1)
    sent_bits = np.array(bits_from_symbols(labels.tolist()))
    decided_bits = np.array(bits_from_symbols(decided.tolist()))
    heights = _heights(*samples.extremes(latency))[0]

    # EYE WIDTHS
    steps = int(math.ceil(ui / SEARCH_STEP))
    scan = latency + np.linspace(-ui, ui, 2 * steps + 1)
    with np.errstate(invalid="ignore"):
        margins = _margins(*samples.extremes(scan), thresholds)
    widths = []
    for j in range(3):
        def open_(offset, j=j):
            with np.errstate(invalid="ignore"):
                return bool(_margins(*samples.extremes(offset), thresholds)[0, j] > 0)
        if not margins[steps, j] > 0:
            widths.append(0.0)
            continue
        with np.errstate(invalid="ignore"):
            mask = margins[:, j] > 0
        low_edge, high_edge = _run_edges(scan, mask, steps, open_)
        widths.append(float(min((high_edge - low_edge) / ui, 1.0)))

    spacings = np.diff(means)
    swing = means[3] - means[0]
    return Result(
        latency_s=float(latency),
        level_means=means,
        thresholds=thresholds,
        symbols_checked=int(labels.size),
        symbol_errors=int((decided != labels).sum()),
        bit_errors=int((decided_bits != sent_bits).sum()),
        bits_checked=int(sent_bits.size),
        eye_heights_v=[float(height) for height in heights],
        eye_widths_ui=widths,
        eye_width_ui=min(widths),
        worst_eye=EYES[int(np.argmin(widths))],
        outer_swing=float(swing),
        rlm_pct=float(100.0 * 3.0 * spacings.min() / swing) if swing else float("nan"),
        decisions=decided.tolist(),
    )


# ENERGY

def energy_pj_per_bit(t, i, vdd, t0, t1, bits, drawn_negative=False):
    """Supply energy over [t0, t1] per bit, in pJ.

    The current is positive when drawn from the supply. A file in the other
    convention (ngspice's i(vsource)) needs drawn_negative=True.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if drawn_negative:
        i = -i
    if not bits > 0:
        raise ValueError(f"bit count must be positive, not {bits}")
    if not t0 < t1:
        raise ValueError(f"energy window {t0:.4e} to {t1:.4e} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"energy window {t0:.4e} to {t1:.4e} s is outside the data ({t[0]:.4e} to {t[-1]:.4e} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    charge = float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))
    if charge < 0:
        raise ValueError("supply charge over the window is negative, so the current sign convention is wrong")
    return vdd * charge / bits * 1e12


def energy_of_runs(runs, vdd, ui, latency):
    """Supply energy per bit over the checked symbols of every run, as they pass the far pad."""
    energy, bits = 0.0, 0
    for run in runs:
        if run.supply is None:
            raise ValueError(f"{run.name}: no supply current")
        start, stop = run.checked
        t0 = run.t_first + start * ui + latency
        count = 2 * (stop - start)
        energy += energy_pj_per_bit(*run.supply, vdd, t0, t0 + (stop - start) * ui, count) * count
        bits += count
    return energy / bits


# SUPPLY

def mean_current(t, i, t0, t1):
    """Mean of a current over [t0, t1], in its own unit."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not t0 < t1:
        raise ValueError(f"current window {t0:.4e} to {t1:.4e} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"current window {t0:.4e} to {t1:.4e} s is outside the data ({t[0]:.4e} to {t[-1]:.4e} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)) / (t1 - t0))


def checked_windows(runs, ui, latency):
    """(run, start, end) of each run's checked symbols as they pass the far pad."""
    for run in runs:
        start, stop = run.checked
        t0 = run.t_first + start * ui + latency
        yield run, t0, t0 + (stop - start) * ui


def supply_droop(runs, vdd, ui, latency):
    """Worst dip of the slice's rails (VDD less VSS at the slice) below the bench supply vdd,
    over every run's checked symbols as they pass the far pad, in V."""
    worst = -math.inf
    for run, t0, t1 in checked_windows(runs, ui, latency):
        if run.rails is None:
            raise ValueError(f"{run.name}: no rail voltage")
        t, v = run.rails
        if t0 < t[0] or t1 > t[-1]:
            raise ValueError(f"{run.name}: rail voltage {t[0]:.4e} to {t[-1]:.4e} s does not hold {t0:.4e} to {t1:.4e} s")
        inside = (t > t0) & (t < t1)
        lowest = min(float(v[inside].min()) if inside.any() else math.inf, *np.interp([t0, t1], t, v))
        worst = max(worst, vdd - lowest)
    return worst


def supply_mean_of_runs(runs, ui, latency):
    """Mean supply current over every run's checked symbols as they pass the far pad, in A."""
    charge, span = 0.0, 0.0
    for run, t0, t1 in checked_windows(runs, ui, latency):
        if run.supply is None:
            raise ValueError(f"{run.name}: no supply current")
        charge += mean_current(*run.supply, t0, t1) * (t1 - t0)
        span += t1 - t0
    return charge / span


# EYE PLOT

def plot_eye(runs, ui, result, path):
    """Far-pad eye over two UI around the sampling instant, every run overlaid, thresholds dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase = np.linspace(-1.0, 1.0, 201)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for run in runs:
        start, stop = run.checked
        instants = run.t_first + (np.arange(start, stop) + 0.5) * ui + result.latency_s
        traces = np.interp(instants[:, None] + phase[None, :] * ui, run.t, run.v)
        for row, level in zip(traces, run.sent[start:stop]):
            axes.plot(phase, row, color=colours[level], linewidth=0.5, alpha=0.4)
    for threshold in result.thresholds:
        axes.axhline(threshold, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(0.0, color="grey", linewidth=0.6)
    axes.set_xlim(-1.0, 1.0)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("far-pad differential voltage (V)")
    axes.set_title(f"Far-pad eye, {result.symbols_checked} symbols, {result.bit_errors} bit errors, "
                   f"worst eye {result.eye_width_ui:.2f} UI ({result.worst_eye})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        raise SystemExit(f"{self.prog}: {message}")


def energy_with_idle(slice_pj, idle_uw, ui):
    """Energy per bit of the slice and of static blocks drawing idle_uw, two bits a symbol."""
    if not (math.isfinite(idle_uw) and idle_uw >= 0):
        raise ValueError(f"idle power must be finite and not negative, not {idle_uw} uW")
    return slice_pj + idle_uw * 1e-6 * (ui / 2) * 1e12


def measure_runs(folders, vdd=None, cal_idle_uw=None, rails=False):
    """Result, figures and runs of run folders (far.txt, sent.txt, timing.txt, supply.txt with vdd,
    and rails.txt with rails).

    The energy row needs both the slice's supply and the calibration blocks' idle power,
    so without the latter only the slice's energy is given.
    """
    if cal_idle_uw is not None and vdd is None:
        raise ValueError("the calibration blocks' idle power needs the slice's supply voltage too")
    if rails and vdd is None:
        raise ValueError("the supply droop needs the bench supply voltage")
    runs, timings = zip(*(load_run(folder, supply=vdd is not None, rails=rails) for folder in folders))
    for name in ("ui", "max_latency"):
        if len({timing[name] for timing in timings}) > 1:
            raise ValueError(f"the runs differ in {name}")
    ui, max_latency = timings[0]["ui"], timings[0]["max_latency"]
    result = analyse_runs(runs, ui, max_latency)
    figures = result.figures()
    if vdd is not None:
        figures["energy_slice_pj_per_bit"] = energy_of_runs(runs, vdd, ui, result.latency_s)
        figures["supply_checked_ma"] = 1e3 * supply_mean_of_runs(runs, ui, result.latency_s)
    if rails:
        figures["supply_droop_mv"] = 1e3 * supply_droop(runs, vdd, ui, result.latency_s)
    if cal_idle_uw is not None:
        figures["cal_idle_uw"] = cal_idle_uw
        figures["energy_pj_per_bit"] = energy_with_idle(figures["energy_slice_pj_per_bit"], cal_idle_uw, ui)
    return result, figures, runs, ui


def main(argv=None):
    parser = _Parser(description="Far-pad eye, errors, swing and energy over one or more lane runs.")
    parser.add_argument("--run", action="append", required=True, metavar="FOLDER",
                        help="run folder with far.txt, sent.txt and timing.txt (and supply.txt with --vdd)")
    parser.add_argument("--vdd", type=float, help="supply voltage (V) for the energy")
    parser.add_argument("--cal-idle-uw", type=float, help="static power of the idle calibration blocks (uW)")
    parser.add_argument("--rails", action="store_true",
                        help="supply droop from rails.txt in every run folder (needs --vdd)")
    parser.add_argument("--plot", help="PNG of the far-pad eye")
    args = parser.parse_args(argv)

    try:
        result, figures, runs, ui = measure_runs(args.run, args.vdd, args.cal_idle_uw, args.rails)
        if args.plot:
            plot_eye(runs, ui, result, args.plot)
    except (ValueError, OSError) as error:
        print(f"lanemeasure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
