"""Clock floor bench: the serializer path at a list of slower quarter-rate clocks."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from serializer_stim import GRAY, LINES, STREAMS, crossings, symbols  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Quarter-rate clock frequencies, from the mission rate down, run in this order until the
# first that fails.
FREQUENCIES_MHZ = (4000, 2000, 1000, 500, 250, 100, 50, 20, 10, 5, 2, 1)
WORDS = 4
FIRST_SYMBOL = 40            # with four words every bit of both streams takes both values
EDGE_PS = 15.0               # bench clock and word edges at every frequency
FIRST_RISE_PS = 45.0         # first c270 rise; c0, c90 and c180 follow a quarter period apart
LAUNCH_PS = 180.0            # word change after the c270 edge on which ck2g rises
TAIL_UI = 20                 # run length beyond the last word, for the serializer's latency
STEP_PS = 2.0                # maximum step at 4 GHz, scaled with the period below it
STEP_CAP_PS = 8.0            # largest step that an edge of the path takes
SLOW_STEP_PS = 80.0          # between edges, on a clock slow enough for edge windows
WINDOW_PS = 300.0            # activity after each bench clock edge, word changes included
STEP_RETRIES = 2             # halvings of the maximum step after "timestep too small"
SAMPLE_FRACTIONS = (0.3, 0.5, 0.7)
END_GUARD_PS = 50.0          # one more sample this long before a symbol's end, on a long UI
RAIL_FRACTION = 0.2          # a storage node within this of a rail holds a level
PERIOD_TOLERANCE = 0.05
# The C2MOS nodes float in the operating point, so each storage node starts at half the
# supply, and every node takes a shunt of 100 Gohm (3.5 pA at half the supply). The
# serializer bench's 1 Gohm would draw about as much as the leakage that this bench
# measures, and 1 Tohm does not converge at ss_100c.
RSHUNT_OHM = 1e11


class BenchError(Exception):
    pass


# STORAGE NODES

def storage_nodes():
    """Dynamic nodes of the serializer path as lane/serializer.sp and lane/clocking.sp wire
    them. The dummy flops hold VSS for their clock load only and are left out."""
    nodes = []
    for stream in STREAMS:
        prefix = "xser_%s." % stream
        for mux in range(4):
            nodes += [prefix + "xmux%d.%s" % (mux, net) for net in ("l0_x", "la_x", "lb_x")]
        for flop in ["xfirst%d" % lane for lane in range(4)] + ["xhold"]:
            nodes += [prefix + flop + "." + net for net in ("r_m", "r_s")]
        for mux in ("xmain", "xpost"):
            nodes += [prefix + "%s.r%d_%s" % (mux, k, side) for k in range(4) for side in ("m", "s")]
    for divider in ("xdiv1", "xdiv2"):
        nodes += ["xclk.%s.%s" % (divider, net) for net in ("mst", "state")]
    return nodes


def check_cells(netlist_text):
    """Every storage node's cell must still have that node."""
    wanted = {"mux2": ("l0_x", "la_x", "lb_x"), "dff": ("r_m", "r_s"), "div2": ("mst", "state"),
              "mux4": tuple("r%d_%s" % (k, side) for k in range(4) for side in ("m", "s"))}
    for cell, nets in wanted.items():
        body = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % cell, netlist_text, re.I | re.M | re.S)
        if not body:
            raise BenchError("the netlist holds no %s" % cell)
        words = set(body.group(0).lower().split())
        missing = [net for net in nets if net not in words]
        if missing:
            raise BenchError("%s has no node %s" % (cell, ", ".join(missing)))


# TIMING

def period_ps(frequency_mhz):
    if not frequency_mhz > 0:
        raise BenchError("a clock frequency must be positive")
    return 1e6 / frequency_mhz


def c270_rise_ps(period, k):
    return FIRST_RISE_PS + k * period


def clock_lines(period, vdd):
    """Pulse sources of the four phases, each at its steady-state level at time zero, so
    c90 and c180 start high."""
    lines = []
    for order, phase in enumerate(("270", "0", "90", "180")):
        rise = FIRST_RISE_PS + order * period / 4
        high = period / 2
        if rise < high:
            levels, delay, flat = (0, vdd), rise - EDGE_PS / 2, high - EDGE_PS
        else:
            levels, delay, flat = (vdd, 0), rise - high - EDGE_PS / 2, high - EDGE_PS
        lines.append("vck%s ck%s_src 0 pulse(%g %g %.3fp %gp %gp %.3fp %.3fp)" %
                     (phase, phase, levels[0], levels[1], delay, EDGE_PS, EDGE_PS, flat, period))
        lines.append("rck%s ck%s_src ck%s {100*rscale}" % (phase, phase, phase))
    return lines


def word_levels(words, start):
    """Bit of each stream and word position: {stream: [[bit of position k] per word]}."""
    levels = symbols(8 * words, start)
    return {stream: [[GRAY[levels[8 * w + k]][index] for k in range(8)] for w in range(words)]
            for index, stream in enumerate(STREAMS)}


def word_lines(period, vdd, words, start):
    """Word sources behind 100 ohm. Word w goes out LAUNCH_PS after the c270 edge on which
    ck2g rises for the w-th time, as the logic launches on ck2g, and the 2:1 muxes take it
    on the falling edge of ck2g a quarter-rate period later."""
    bits = word_levels(words, start)
    lines = []
    for stream in STREAMS:
        for k in range(8):
            value = bits[stream][0][k] * vdd
            points = [(0.0, value)]
            for w in range(1, words):
                new = bits[stream][w][k] * vdd
                if new != value:
                    change = c270_rise_ps(period, 2 * w) + LAUNCH_PS
                    points += [(change, value), (change + EDGE_PS, new)]
                value = new
            text = " ".join("%.3fp %g" % point for point in points)
            lines.append("vw_%s%d wsrc_%s%d 0 pwl(%s)" % (stream, k, stream, k, text))
            lines.append("rw_%s%d wsrc_%s%d %s_w%d {100*rscale}" % (stream, k, stream, k, stream, k))
    return lines


def stop_ps(period, words):
    return c270_rise_ps(period, 2 * words) + TAIL_UI * period / 4


def max_step_ps(period):
    """Steps of 20 ps and more that fall on the path's switching end in "timestep too small",
    even just after an edge. A clock slower than four windows a period takes long steps
    between its edges and a breakpoint every STEP_CAP_PS inside each window."""
    if edge_windows(period):
        return SLOW_STEP_PS
    return min(STEP_PS * period / period_ps(4000), STEP_CAP_PS)


def edge_windows(period):
    return period / 4 > 2 * WINDOW_PS


def breakpoint_lines(period, stop):
    """A source that carries no signal, only a breakpoint every STEP_CAP_PS for WINDOW_PS
    from the start of every bench clock edge."""
    if not edge_windows(period):
        return []
    times, k = [], 0
    while FIRST_RISE_PS + k * period / 4 - EDGE_PS / 2 < stop:
        start = FIRST_RISE_PS + k * period / 4 - EDGE_PS / 2
        times += [start + step for step in np.arange(0.0, WINDOW_PS, STEP_CAP_PS) if start + step < stop]
        k += 1
    points = ["0 0"] + ["%.3fp 0" % at for at in times]
    lines = ["vbreak break 0 pwl(" + " ".join(points[:8])]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(8, len(points), 8)]
    lines[-1] += ")"
    return lines + ["rbreak break 0 1k"]


# DECK

def probes():
    outputs = ["%s_%s" % (path, line) for path in ("main", "post") for line in LINES]
    return outputs + ["c270", "ck2g", "ck1g"] + storage_nodes()


def deck(env, frequency_mhz, step_ps, words=WORDS, start=FIRST_SYMBOL):
    period = period_ps(frequency_mhz)
    vdd = env["vdd"]
    lines = ["* clock floor, %g MHz" % frequency_mhz, '.include "%s"' % env["header"],
             '.include "%s"' % env["netlist"], '.include "%s"' % (ROOT / "lane" / "clocking.sp"),
             '.include "%s"' % (ROOT / "lane" / "serializer.sp"), "", "* SUPPLIES",
             "vdda vdda 0 {vdd}", "vlogic vlogic 0 {vdd}", "vload vload 0 {vdd}", "", "* QUADRATURE CLOCKS"]
    lines += clock_lines(period, vdd)
    lines += ["", "* CLOCKING, SERIALIZERS, DECODES",
              "xclk vdda 0 ck0 ck90 ck180 ck270 c0 c90 c180 c270 ck2g ck2gb ck1g clocking"]
    for stream in STREAMS:
        words_in = " ".join("%s_w%d" % (stream, k) for k in range(8))
        lines.append("xser_%s vdda 0 %s ck2g ck2gb c0 c90 c180 c270 main_%s post_%s serializer" %
                     (stream, words_in, stream, stream))
    for path in ("main", "post"):
        lines.append("xdec_%s vdda 0 %s_msb %s_lsb %s decode" %
                     (path, path, path, " ".join("%s_%s" % (path, line) for line in LINES)))
    lines += ["", "* SLICE CLOCK ROUTING"]
    lines += ["cw_%s %s 0 {8f*cscale*wirescale}" % (net, net)
              for net in ("c0", "c90", "c180", "c270", "ck2g", "ck2gb")]
    lines += ["", "* LOGIC CLOCK LOADS", "xtree1 ck2g vlogic 0 tree1 BUFx2_ASAP7_75t_L", "ctree1 tree1 0 {1f*cscale}",
              "x1g ck1g vlogic 0 ck1g_logic BUFx2_ASAP7_75t_L", "c1g ck1g_logic 0 {1f*cscale}", "", "* WORDS"]
    lines += word_lines(period, vdd, words, start)
    lines += ["", "* DRIVER-SIDE LOADS"]
    for path in ("main", "post"):
        for line in LINES:
            net = "%s_%s" % (path, line)
            for side in ("p", "n"):
                lines += ["Nl%s%sp %s_%s %s vload vload pmos_lvt nfin=3 l=20n" % (net, side, net, side, net),
                          "Nl%s%sn %s_%s %s 0 0 nmos_lvt nfin=2 l=20n" % (net, side, net, side, net),
                          "cl%s%s %s 0 {1f*cscale}" % (net, side, net),
                          "co%s%s %s_%s 0 {0.15f*cscale*wirescale}" % (net, side, net, side)]
    lines += ["", ".ic v(xclk.xdiv1.state)=0 v(xclk.xdiv2.state)=0"]
    floating = [node for node in storage_nodes() if not node.endswith(".state")]
    lines += [".ic " + " ".join("v(%s)=%g" % (node, vdd / 2) for node in floating[k:k + 8])
              for k in range(0, len(floating), 8)]
    lines += breakpoint_lines(period, stop_ps(period, words))
    lines += [".option rshunt=%g" % RSHUNT_OHM,
              ".options klu", ".tran 1p %.3fp 0 %.4gp" % (stop_ps(period, words), step_ps), "", ".control",
              "set num_threads=1", "run"]
    names = probes()
    for k in range(0, len(names), 8):
        vectors = " ".join("v(%s)" % name for name in names[k:k + 8])
        lines.append(("wrdata waves.txt " if k == 0 else "+ ") + vectors)
    lines += ["echo clock_floor_run_complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Runs one deck and returns its waves file, failing on an unfinished run."""
    folder = pathlib.Path(folder)
    path = folder / (name + ".sp")
    path.write_text(text.replace("wrdata waves.txt", "wrdata %s.txt" % name))
    waves = folder / (name + ".txt")
    if waves.exists():
        waves.unlink()
    with open(folder / (name + ".log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    out = (folder / (name + ".log")).read_text()
    bad = re.search(r"timestep too small|simulation\(s\) aborted|could not be simulated|no convergence|"
                    r"^error|\berror:|failed -", out, re.I | re.M)
    if code != 0 or "clock_floor_run_complete" not in out or bad or not waves.exists():
        reason = bad.group(0) if bad else ("exit code %d" % code if code else "no waves")
        raise BenchError("%s did not finish (%s), see %s.log" % (name, reason, name))
    return waves


# CHECKS

def load_waves(path, names):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != 2 * len(names):
        raise BenchError("%s holds no waves of %d vectors" % (path, len(names)))
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise BenchError("%s: values that are not finite or time that does not increase" % path)
    return data[:, 0] * 1e12, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def sample_points(period):
    """Fractions of a UI at which a symbol is read, the last near the end of a long UI."""
    ui = period / 4
    points = list(SAMPLE_FRACTIONS)
    if ui >= 4 * END_GUARD_PS:
        points.append(1 - END_GUARD_PS / ui)
    return points


def symbol_grid(t, wave, vdd, ui, t_start):
    """Start of every whole symbol after t_start, on the grid of the main decode transitions."""
    trans = np.concatenate([crossings(t, wave["main_" + line], vdd / 2) for line in LINES])
    trans = trans[trans > t_start]
    if len(trans) < 8:
        raise BenchError("the main decode outputs do not toggle")
    angle = 2 * np.pi * (trans % ui) / ui
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * ui / (2 * np.pi)
    return np.arange(math.ceil((t_start - phase) / ui), math.floor((t[-1] - phase) / ui)) * ui + phase


def read_symbols(t, wave, prefix, vdd, ui, starts, points):
    """Level of every symbol: its one-hot line where all sample points agree, else -1."""
    levels = []
    for begin in starts:
        seen = set()
        for fraction in points:
            at = begin + fraction * ui
            high = [k for k, line in enumerate(LINES) if np.interp(at, t, wave[prefix + line]) > vdd / 2]
            seen.add(high[0] if len(high) == 1 else -1)
        levels.append(seen.pop() if len(seen) == 1 else -1)
    return levels


def symbol_errors(indices, main, post, sent, min_symbols):
    """Best latency in UI and the main and post errors there. Main symbol at index i
    carries sent symbol i - latency, the post symbol the one before it."""
    best = None
    for latency in range(indices[0] - len(sent), indices[-1] + 1):
        count = errors = 0
        for index, level in zip(indices, main):
            n = index - latency
            if 1 <= n < len(sent):
                count += 1
                errors += level != sent[n]
        if count >= min_symbols and (best is None or errors < best[1]):
            best = (latency, errors, count)
    if best is None:
        raise BenchError("fewer than %d symbols in the checked span" % min_symbols)
    latency, main_errors, count = best
    post_errors = sum(level != sent[index - latency - 1] for index, level in zip(indices, post)
                      if 1 <= index - latency < len(sent))
    return latency, main_errors, post_errors, count


def clock_errors(t, wave, vdd, period, t_start):
    """Periods of ck2g and ck1g that are off their nominal two and four quarter-rate periods."""
    errors = 0
    for name, multiple in (("ck2g", 2), ("ck1g", 4)):
        rises = crossings(t, wave[name], vdd / 2, +1)
        rises = rises[rises > t_start]
        expected = int((t[-1] - t_start) // (multiple * period))
        if len(rises) < 2:
            return max(expected, 1)
        errors += int(np.sum(np.abs(np.diff(rises) / (multiple * period) - 1) > PERIOD_TOLERANCE))
        errors += abs(len(rises) - expected) > 1
    return errors


def storage_levels(t, wave, vdd, period, t_start, nodes):
    """For each node, its largest distance from a rail and whether it was seen at both
    rails, sampled 5 ps before every bench clock edge after t_start."""
    edges = np.arange(math.ceil((t_start - FIRST_RISE_PS) / (period / 4)), math.floor((t[-1] - FIRST_RISE_PS) / (period / 4)))
    times = FIRST_RISE_PS + edges * period / 4 - EDGE_PS / 2 - 5.0
    found = {}
    for node in nodes:
        values = np.interp(times, t, wave[node])
        gap = np.minimum(values, vdd - values)
        low, high = np.any(values < RAIL_FRACTION * vdd), np.any(values > (1 - RAIL_FRACTION) * vdd)
        found[node] = (float(gap.max()), bool(low and high))
    return found


def judge(t, wave, vdd, frequency_mhz, words=WORDS, start=FIRST_SYMBOL):
    period = period_ps(frequency_mhz)
    t_start = c270_rise_ps(period, 1)
    points = sample_points(period)
    sent = symbols(8 * words, start)
    ui = period / 4
    starts = symbol_grid(t, wave, vdd, ui, t_start)
    indices = [int(round(begin / ui)) for begin in starts]
    main = read_symbols(t, wave, "main_", vdd, ui, starts, points)
    post = read_symbols(t, wave, "post_", vdd, ui, starts, points)
    latency, main_errors, post_errors, count = symbol_errors(indices, main, post, sent, len(sent) - 1)
    levels = storage_levels(t, wave, vdd, period, t_start, storage_nodes())
    worst = max(levels, key=lambda node: levels[node][0])
    return {"latency_ui": latency, "main_errors": main_errors, "post_errors": post_errors, "symbols": count,
            "clock_errors": clock_errors(t, wave, vdd, period, t_start), "worst_node": worst,
            "worst_gap_v": levels[worst][0], "one_level": sorted(node for node, (_, both) in levels.items() if not both)}


def floor(results):
    """Lowest frequency above which every run passed, and the highest that failed."""
    passed, failed = None, None
    for frequency, ok in sorted(results, reverse=True):
        if ok and failed is None:
            passed = frequency
        elif not ok and failed is None:
            failed = frequency
    if passed is None:
        raise BenchError("the slice fails at its highest clock frequency")
    return passed, failed


# BENCH

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"]}


def bench(env, folder, frequencies):
    try:
        check_cells(pathlib.Path(env["netlist"]).read_text())
    except OSError as error:
        raise BenchError("cannot read the netlist: %s" % error)
    results, total_cpu = [], 0.0
    for number, frequency in enumerate(frequencies):
        step = max_step_ps(period_ps(frequency))
        name = "floor_%gmhz" % frequency
        before = os.times()
        for attempt in range(STEP_RETRIES + 1):
            try:
                waves = run(folder, name, deck(env, frequency, step))
                break
            except BenchError as error:
                if "timestep too small" not in str(error).lower() or attempt == STEP_RETRIES:
                    raise
                print("%s: timestep too small at a %.4g ps maximum step, run again at half" % (name, step), flush=True)
                step /= 2
        after = os.times()
        cpu = after.children_user - before.children_user + after.children_system - before.children_system
        total_cpu += cpu
        t, wave = load_waves(waves, probes())
        found = judge(t, wave, env["vdd"], frequency)
        if number == 0 and found["one_level"]:
            raise BenchError("the pattern leaves %s at one level" % ", ".join(found["one_level"]))
        ok = found["main_errors"] == 0 and found["post_errors"] == 0 and found["clock_errors"] == 0
        results.append((frequency, ok))
        print("%g MHz: %d main and %d post errors in %d symbols, %d clock errors, latency %d UI, "
              "worst storage node %s %.0f mV from a rail, %.1f CPU s" %
              (frequency, found["main_errors"], found["post_errors"], found["symbols"], found["clock_errors"],
               found["latency_ui"], found["worst_node"], 1e3 * found["worst_gap_v"], cpu), flush=True)
        tag = ("%g" % frequency).replace(".", "p")
        print("errors_%smhz = %d" % (tag, found["main_errors"] + found["post_errors"] + found["clock_errors"]))
        print("storage_gap_%smhz_mv = %.1f" % (tag, 1e3 * found["worst_gap_v"]))
        if not ok:
            if number < len(frequencies) - 1:
                print("the frequencies below %g MHz are not run" % frequency)
            break
    passed, failed = floor(results)
    print("clock_floor_mhz = %g" % passed)
    if failed is not None:
        print("clock_fail_mhz = %g" % failed)
    else:
        print("no frequency of the list fails")
    print("frequencies_failing = %d" % sum(not ok for _, ok in results))
    print("cpu_s = %.1f" % total_cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=".")
    parser.add_argument("--mhz", type=float, nargs="+", default=list(FREQUENCIES_MHZ),
                        help="quarter-rate clock frequencies, highest first")
    args = parser.parse_args(argv)
    try:
        if list(args.mhz) != sorted(args.mhz, reverse=True):
            raise BenchError("list the frequencies from the highest down")
        folder = pathlib.Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        bench(environment(), folder, args.mhz)
    except BenchError as error:
        print("clock floor bench: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
