"""Driver bench: writes the DC and edge decks, and reduces their results."""
import math
import pathlib
import re
import sys

import numpy

LEVEL_INPUTS = ["00", "01", "10", "11"]
STEP_V = 0.005
LOAD_OHM = 50.0
TARGET_OHM = 50.0
CODE_BITS = {"zc_o": 5, "zc_m": 5, "bp_o": 6, "bn_o": 6, "bp_m": 6, "bn_m": 6, "c10": 5, "c01": 5, "ffe": 3}
BUSES = [("zo", "zc_o"), ("zm", "zc_m"), ("bpo", "bp_o"), ("bno", "bn_o"), ("bpm", "bp_m"), ("bnm", "bn_m"),
         ("th", "c10"), ("tl", "c01"), ("f", "ffe")]

# Direct Newton from the zero start does not converge on the kit's CMOS gates, and the
# dynamic gmin stepping that follows cost about 4 s a point. Source stepping with KLU takes
# about 70 iterations a state. A tighter reltol than the default never converges, because
# the nodes behind disabled legs sit on leakage alone.
SOLVER = ".option noopiter gminsteps=0 klu"

# SET DECK
SETS = ["outer", "middle"]
POLARITIES = ["up", "down"]
SET_STATES = ["mid", "weak", "strong", "zc0", "zc31"]


def read_codes(path):
    codes = {}
    for line in open(path):
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, _, value = [part.strip() for part in line.partition("=")]
        if name not in CODE_BITS or name in codes or not value.isdigit():
            raise SystemExit("codes file: cannot read %r" % line)
        codes[name] = int(value)
    for name, width in CODE_BITS.items():
        if name not in codes:
            raise SystemExit("codes file has no %s" % name)
        if codes[name] >= 1 << width:
            raise SystemExit("codes file: %s = %d does not fit %d bits" % (name, codes[name], width))
    return codes


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def bus(prefix, count):
    return " ".join("%s%d" % (prefix, i) for i in range(count))


def code_sources(prefix, value, count, vdd):
    lines = []
    for i, bit in enumerate(bits(value, count)):
        lines.append("v%s%d %s%d_s 0 dc %g" % (prefix, i, prefix, i, bit * vdd))
        lines.append("r%s%d %s%d_s %s%d 1k" % (prefix, i, prefix, i, prefix, i))
    return lines


def dut(codes, vdd):
    lines = []
    for prefix, name in BUSES:
        lines += code_sources(prefix, codes[name], CODE_BITS[name], vdd)
    return lines


def deck_start(title, args):
    """Title, models, cells, supply and the driver's static codes of a bench deck."""
    header, netlist, root, codes_path, vdd = args[:4] + [float(args[4])]
    codes = read_codes(codes_path)
    out = ["* " + title, '.include "%s"' % header, '.include "%s"' % netlist,
           '.include "%s/lane/driver_side.sp"' % root, "vdd VDD 0 dc %g" % vdd]
    return out, codes, vdd


def side_ports():
    return " ".join(["VDD 0 d00 d01 d10 d11 p00 p01 p10 p11"] + [bus(prefix, CODE_BITS[name]) for prefix, name in BUSES[:6]]
                    + [bus("th", 5), bus("tl", 5), bus("f", 3), "pad"])


def driver_and_load(vdd):
    """The driver side, its near pad and the far end's DC equivalent."""
    return ["xdrv %s driver_side" % side_ports(),
            "xpad 0 pad esd_pad",
            "rload pad term %g" % LOAD_OHM,
            "vterm term 0 dc %g" % (vdd / 2)]


def load_sweep(vdd):
    return "dc vterm %g %g %g" % (vdd / 2 - STEP_V, vdd / 2 + STEP_V, 2 * STEP_V)


def deck_dc(args):
    print(dc_text(args))


def dc_text(args):
    """The DC states of one part: all, levels (the first four), ends (the levels and the four
    end trim states), trim (every trim state), or trim_upper and trim_lower (the trim states
    of c10, then of c01, without the end states)."""
    part = args[5] if len(args) > 5 else "all"
    if part not in PARTS:
        raise SystemExit("no DC part %r" % part)
    out, codes, vdd = deck_start("driver DC bench", args)
    out += dut(codes, vdd)

    # SYMBOL INPUTS
    for kind in ["d", "p"]:
        for level in LEVEL_INPUTS:
            out.append("v%s%s %s%s_s 0 dc 0" % (kind, level, kind, level))
            out.append("r%s%s %s%s_s %s%s 1k" % (kind, level, kind, level, kind, level))

    # DRIVER, PAD AND FAR END
    out += driver_and_load(vdd)
    out.append(SOLVER)

    # STATES
    # Each state is a two-point sweep of the far end, so the second point starts from the first.
    ctl = [".control", "set filetype=ascii", "set num_threads=1"]
    state = {}
    sources = state_sources(codes)
    for number, (index, upper, lower) in enumerate(states(codes)):
        if not PARTS[part](number) or sources[number] != number:
            continue
        values = {}
        for kind in ["d", "p"]:
            for i, name in enumerate(LEVEL_INPUTS):
                values["v%s%s" % (kind, name)] = vdd if i == index else 0.0
        for i in range(5):
            values["vth%d" % i] = ((upper >> i) & 1) * vdd
            values["vtl%d" % i] = ((lower >> i) & 1) * vdd
        for name, value in sorted(values.items()):
            if state.get(name) != value:
                ctl.append("alter %s dc = %g" % (name, value))
                state[name] = value
        ctl += [load_sweep(vdd), "write case%03d.raw all" % number]
    ctl += ["echo driver_dc_done", ".endc", ".end"]
    return "\n".join(out + ctl)


def states(codes):
    """Level, upper trim code and lower trim code of every DC state."""
    table = [(index, codes["c10"], codes["c01"]) for index in range(4)]
    table += [(2, value, codes["c01"]) for value in range(32)]
    table += [(1, codes["c10"], value) for value in range(32)]
    return table


def state_sources(codes):
    """The state whose raw file serves each state. A trim state at the codes of a level
    state is that level state, so it runs once."""
    table = states(codes)
    return [table.index(state) for state in table]


# c10 at 0 and 31, then c01 at 0 and 31, each with the other code at its nominal value
END_STATES = (4, 35, 36, 67)
PARTS = {"all": lambda number: True, "levels": lambda number: number < 4,
         "ends": lambda number: number < 4 or number in END_STATES, "trim": lambda number: number >= 4,
         "trim_upper": lambda number: 4 <= number < 36 and number not in END_STATES,
         "trim_lower": lambda number: number >= 36 and number not in END_STATES}
SEED_PART = "ends"                          # every seed and the nominal case
TRIM_PARTS = ("trim_upper", "trim_lower")   # the nominal case and the worst seed, two decks side by side


def cases(codes):
    """Level, trim codes and far-end step of every operating point, two a state."""
    return [state + (sign,) for state in states(codes) for sign in (-1, 1)]


def set_codes(codes, name, polarity, state):
    """zc, bp and bn of one set copy in one state of the set deck; the codes file gives only zc."""
    suffix = "_o" if name == "outer" else "_m"
    zc, bp, bn = codes["zc" + suffix], 32, 32
    if state == "weak":
        bp, bn = 0, 63
    elif state == "strong":
        bp, bn = 63, 0
    elif state == "zc0":
        zc, bp, bn = 0, 0, 63
    elif state == "zc31":
        zc, bp, bn = 31, 63, 0
    return zc, bp, bn


def deck_sets(args):
    """Each set alone behind Rs, once with every unit pulling up and once pulling down."""
    header, netlist, root, codes_path, vdd = args[:4] + [float(args[4])]
    codes = read_codes(codes_path)
    out = ["* driver set bench", '.include "%s"' % header, '.include "%s"' % netlist, "vdd VDD 0 dc %g" % vdd]
    out += code_sources("f", codes["ffe"], 3, vdd)
    out += code_sources("th", 16, 5, vdd) + code_sources("tl", 16, 5, vdd)
    for name in SETS:
        for polarity in POLARITIES:
            copy = "%s_%s" % (name, polarity)
            zc, bp, bn = set_codes(codes, name, polarity, SET_STATES[0])
            out += code_sources("zc_" + copy + "_", zc, 5, vdd)
            out += code_sources("bp_" + copy + "_", bp, 6, vdd)
            out += code_sources("bn_" + copy + "_", bn, 6, vdd)
            # gate inputs: switch low for up, high for down, on main and post alike
            gate = 0 if polarity == "up" else "VDD"
            codes_bus = " ".join([bus("zc_%s_" % copy, 5), bus("bp_%s_" % copy, 6), bus("bn_%s_" % copy, 6)])
            if name == "outer":
                gates = " ".join([str(gate)] * 4)
                out.append("x%s VDD 0 %s %s %s drv_%s sst_outer" % (copy, gates, bus("f", 3), codes_bus, copy))
            else:
                gates = " ".join([str(gate)] * 8)
                out.append("x%s VDD 0 %s %s %s %s %s drv_%s sst_middle" % (
                    copy, gates, bus("f", 3), bus("th", 5), bus("tl", 5), codes_bus, copy))
            out += ["rs_%s drv_%s pad_%s {5*rscale}" % (copy, copy, copy),
                    "xpad_%s 0 pad_%s esd_pad" % (copy, copy),
                    "rload_%s pad_%s term %g" % (copy, copy, LOAD_OHM)]
    out += ["vterm term 0 dc %g" % (vdd / 2), SOLVER]

    ctl = [".control", "set filetype=ascii", "set num_threads=1"]
    current = {}
    for number, state in enumerate(SET_STATES):
        for name in SETS:
            for polarity in POLARITIES:
                copy = "%s_%s" % (name, polarity)
                for label, value, count in zip(["zc", "bp", "bn"], set_codes(codes, name, polarity, state), [5, 6, 6]):
                    for i, bit in enumerate(bits(value, count)):
                        source = "v%s_%s_%d" % (label, copy, i)
                        if current.get(source, None) != bit:
                            if source in current:
                                ctl.append("alter %s dc = %g" % (source, bit * vdd))
                            current[source] = bit
        ctl += [load_sweep(vdd), "write set%03d.raw all" % number]
    ctl += ["echo driver_sets_done", ".endc", ".end"]
    print("\n".join(out + ctl))


# EDGE DECK
# The current symbol passes every ordered pair of levels once, and the previous symbol
# follows one UI late.
EDGE_SEQUENCE = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0, 0]
EDGE_UI = 62.5e-12
EDGE_LEAD = 100e-12
EDGE_SOURCE_EDGE = 15e-12
OUTER_LEVELS = (0, 3)

# gate net: (kind, level input that drives it, inverted)
GATE_NETS = {"pu_b": ("d", "11", True), "pd": ("d", "00", False),
             "hi": ("d", "10", False), "hi_b": ("d", "10", True),
             "lo": ("d", "01", False), "lo_b": ("d", "01", True),
             "ppu_b": ("p", "00", True), "ppd": ("p", "11", False),
             "phi": ("p", "01", False), "phi_b": ("p", "01", True),
             "plo": ("p", "10", False), "plo_b": ("p", "10", True)}
OUTER_NETS = ("pu_b", "pd")
MIDDLE_NETS = ("hi", "hi_b", "lo", "lo_b")
# a unit's pull-up gate net and the pull-down net that switches with it
SKEW_PAIRS = [("pu_b", "pd"), ("hi_b", "hi"), ("lo_b", "lo"),
              ("ppu_b", "ppd"), ("phi_b", "phi"), ("plo_b", "plo")]


def edge_symbols(kind):
    """The level index of each UI on the current (d) or previous (p) symbol inputs."""
    if kind == "d":
        return list(EDGE_SEQUENCE)
    return EDGE_SEQUENCE[:1] + EDGE_SEQUENCE[:-1]


def edge_source(kind, level, vdd):
    """A PWL source of one level input: high in the UIs of its level, edges at the UI boundaries."""
    symbols = edge_symbols(kind)
    index = LEVEL_INPUTS.index(level)
    value = vdd if symbols[0] == index else 0.0
    points = ["0 %g" % value]
    for k in range(1, len(symbols)):
        new = vdd if symbols[k] == index else 0.0
        if new != value:
            start = EDGE_LEAD + k * EDGE_UI
            points += ["%.2fp %g" % (start * 1e12, value), "%.2fp %g" % ((start + EDGE_SOURCE_EDGE) * 1e12, new)]
            value = new
    return "pwl(%s)" % " ".join(points)


def edge_stop():
    """One UI past the last input edge's own UI."""
    return EDGE_LEAD + (len(EDGE_SEQUENCE) + 1) * EDGE_UI


def edge_events():
    """(UI number, kind, level input, rising) of every input edge."""
    events = []
    for kind in ["d", "p"]:
        symbols = edge_symbols(kind)
        for k in range(1, len(symbols)):
            if symbols[k] != symbols[k - 1]:
                events.append((k, kind, LEVEL_INPUTS[symbols[k - 1]], False))
                events.append((k, kind, LEVEL_INPUTS[symbols[k]], True))
    return events


def deck_edge(args):
    out, codes, vdd = deck_start("driver edge bench", args)
    out += dut(codes, vdd)

    # SYMBOL INPUTS
    # 15 ps source edges behind 100 ohm at every UI boundary
    for kind in ["d", "p"]:
        for level in LEVEL_INPUTS:
            name = kind + level
            out.append("v%s %s_s 0 %s" % (name, name, edge_source(kind, level, vdd)))
            out.append("r%s %s_s %s 100" % (name, name, name))
    out += driver_and_load(vdd)
    out.append(SOLVER)

    vectors = ["v(%s%s)" % (kind, level) for kind in ["d", "p"] for level in LEVEL_INPUTS]
    vectors += ["v(xdrv.%s)" % net for net in GATE_NETS]
    ctl = [".tran 1p %.2fp" % (edge_stop() * 1e12), ".control", "set filetype=ascii", "set num_threads=1", "run",
           "write edge.raw %s" % " ".join(vectors), "echo driver_edge_done", ".endc", ".end"]
    print("\n".join(out + ctl))


def crossings(time, wave, level, rising, start, stop):
    """Every time in [start, stop) at which wave crosses level in the given sense."""
    first = max(int(numpy.searchsorted(time, start)) - 1, 0)
    last = int(numpy.searchsorted(time, stop)) + 1
    t, v = time[first:last], wave[first:last] - level
    before, after = v[:-1], v[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = numpy.nonzero(found)[0]
    at = t[index] + (t[index + 1] - t[index]) * before[index] / (before[index] - after[index])
    return at[(at >= start) & (at < stop)]


def crossing(time, wave, level, rising, start, stop):
    """The first crossing of level in the given sense within [start, stop), or None."""
    found = crossings(time, wave, level, rising, start, stop)
    return float(found[0]) if len(found) else None


def last_crossing(time, wave, level, rising, start, stop):
    """The last crossing of level in the given sense within [start, stop), or None."""
    found = crossings(time, wave, level, rising, start, stop)
    return float(found[-1]) if len(found) else None


def gate_timing(raw, vdd):
    """Delay, 50 % time and 20-80 % edge of every gate net at every edge of its input:
    {(net, UI number): (rising, delay, time, edge)}."""
    if "time" not in raw:
        raise SystemExit("edge raw file has no time vector")
    time = numpy.array(raw["time"])
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise SystemExit("edge raw file: time does not increase")
    if time[-1] < edge_stop() - 1e-12:
        raise SystemExit("edge run ends at %g s, before %g s" % (time[-1], edge_stop()))
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    timing = {}
    for k, kind, level, rising in edge_events():
        start = EDGE_LEAD + k * EDGE_UI
        stop = start + EDGE_UI
        line = kind + level
        t_line = crossing(time, trace(raw, line), middle, rising, start, stop)
        if t_line is None:
            raise SystemExit("input %s does not cross %g V in UI %d" % (line, middle, k))
        # The pre-driver's delay passes a UI at ss, so a gate net is followed for 1.5 UI after
        # its input. Its next edge in the same sense comes two UI later at the earliest.
        window = t_line + 1.5 * EDGE_UI
        for net, (net_kind, net_level, inverted) in GATE_NETS.items():
            if (net_kind, net_level) != (kind, level):
                continue
            wave = trace(raw, "xdrv." + net)
            sense = rising != inverted
            t_net = crossing(time, wave, middle, sense, t_line, window)
            if t_net is None:
                raise SystemExit("%s does not follow %s in UI %d" % (net, line, k))
            first, last = (low, high) if sense else (high, low)
            t_first = last_crossing(time, wave, first, sense, t_line, t_net)
            t_last = crossing(time, wave, last, sense, t_net, window)
            if t_first is None or t_last is None:
                raise SystemExit("%s does not swing from %g to %g V in UI %d" % (net, first, last, k))
            timing[(net, k)] = (sense, t_net - t_line, t_net, t_last - t_first)
    return timing


def edge_results(raw, vdd):
    timing = gate_timing(raw, vdd)
    figures = []
    for net in GATE_NETS:
        for sense, tag in [(True, "r"), (False, "f")]:
            found = [value for (name, _), value in timing.items() if name == net and value[0] == sense]
            if not found:
                raise SystemExit("%s has no %s edge" % (net, "rising" if sense else "falling"))
            figures += [("gate_delay_ps_%s_%s" % (net, tag), max(value[1] for value in found) * 1e12),
                        ("gate_edge_ps_%s_%s" % (net, tag), max(value[3] for value in found) * 1e12)]

    # LEVEL-DEPENDENT DELAY
    symbols = edge_symbols("d")
    level_delay = None
    for k in range(1, len(symbols)):
        if (symbols[k - 1] in OUTER_LEVELS) == (symbols[k] in OUTER_LEVELS):
            continue
        outer = [timing[(net, k)][1] for net in OUTER_NETS if (net, k) in timing]
        middle = [timing[(net, k)][1] for net in MIDDLE_NETS if (net, k) in timing]
        if not outer or not middle:
            raise SystemExit("UI %d moves between an outer and a middle level without both sets" % k)
        worst = max(abs(a - b) for a in outer for b in middle)
        level_delay = worst if level_delay is None else max(level_delay, worst)
    if level_delay is None:
        raise SystemExit("no transition between an outer and a middle level")

    # P/N SKEW
    skew = None
    for up, down in SKEW_PAIRS:
        together = [k for (net, k) in timing if net == up and (down, k) in timing]
        if not together:
            raise SystemExit("%s and %s never switch together" % (up, down))
        worst = max(abs(timing[(up, k)][2] - timing[(down, k)][2]) for k in together)
        skew = worst if skew is None else max(skew, worst)

    edge = max(value[3] for value in timing.values())
    figures += [("level_delay_ps", level_delay * 1e12), ("gate_skew_ps", skew * 1e12), ("predrv_edge_ps", edge * 1e12)]
    return figures


def trace(raw, name):
    for key in (name, "v(%s)" % name):
        if key in raw:
            return numpy.array(raw[key])
    raise SystemExit("edge raw file has no vector %s" % name)


def measure_edge(args):
    vdd, path = float(args[0]), args[1]
    raw, _ = read_raw(path)
    report(edge_results(raw, vdd))


def read_raw(path):
    """Every vector of an ASCII raw file, one value a sweep point."""
    with open(path) as f:
        text = f.read()
    # A file cut inside its last number can still parse, so the final newline is required.
    if not text.endswith("\n"):
        raise SystemExit("raw file %s is truncated" % path)
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise SystemExit("raw file %s holds no values" % path)
    lines = head.splitlines()
    i = lines.index("Variables:") + 1
    count = int([l for l in lines[:i] if l.startswith("No. Variables:")][0].split(":")[1])
    points = int([l for l in lines[:i] if l.startswith("No. Points:")][0].split(":")[1])
    names = [lines[i + k].split()[1].lower() for k in range(count)]
    words = body.split()
    try:
        values = numpy.array(words, dtype=float)
    except ValueError:
        values = numpy.array([float(x.split(",")[0]) for x in words])
    if len(values) != points * (count + 1):
        raise SystemExit("raw file %s is short" % path)
    if not numpy.isfinite(values).all():
        raise SystemExit("raw file %s holds a value that is not finite" % path)
    rows = values.reshape(points, count + 1)
    return {name: rows[:, k + 1].tolist() for k, name in enumerate(names)}, points


def read_states(pattern, count, sources=None):
    """The raw files pattern % 0 .. count - 1, two points each, as one table; sources
    names the file of each state where one state serves another."""
    return read_files(pattern, [number if sources is None else sources[number] for number in range(count)])


def read_files(pattern, numbers):
    """The raw files pattern % number for each number given, two points each, as one table."""
    raw = {}
    count = len(numbers)
    for number in numbers:
        path = pattern % number
        table, points = read_raw(path)
        if points != 2:
            raise SystemExit("%s has %d points" % (path, points))
        for name, values in table.items():
            raw.setdefault(name, []).extend(values)
    lengths = {len(values) for values in raw.values()}
    if lengths != {2 * count}:
        raise SystemExit("a vector is missing from some of the %s files" % pattern)
    return raw


def node(raw, name, point):
    for key in (name, "v(%s)" % name):
        if key in raw:
            return raw[key][point]
    raise SystemExit("no node %s" % name)


def pair(raw, first, pad="pad", term="term"):
    v1, v2 = node(raw, pad, first), node(raw, pad, first + 1)
    i1 = (v1 - node(raw, term, first)) / LOAD_OHM
    i2 = (v2 - node(raw, term, first + 1)) / LOAD_OHM
    return (v1 + v2) / 2, -(v2 - v1) / (i2 - i1)


LEG = re.compile(r"^(?:v\()?(xdrv\..*\.)(pm|pd|nd|nm)(_\w+)?\)?$")


def fet_drop(raw, vdd, point):
    return fet_drops(raw, vdd, [point])[0]


def fet_drops(raw, vdd, points):
    """The largest FET drop of a conducting driver leg at each point."""
    legs = {}
    for name, values in raw.items():
        m = LEG.match(name)
        if m:
            legs.setdefault((m.group(1), m.group(3) or ""), {})[m.group(2)] = values
    if not legs:
        raise SystemExit("no driver legs in the raw file")
    worst = []
    for point in points:
        drv = node(raw, "xdrv.drv", point)
        drops = []
        for leg in legs.values():
            if "pd" in leg and leg["pd"][point] - drv > 0.005:
                drops += [vdd - leg["pm"][point], leg["pm"][point] - leg["pd"][point]]
            if "nd" in leg and drv - leg["nd"][point] > 0.005:
                drops += [leg["nd"][point] - leg["nm"][point], leg["nm"][point]]
        if not drops:
            raise SystemExit("no driver leg conducts at point %d" % point)
        worst.append(max(drops))
    return worst


def level_results(raw, vdd):
    """Levels, impedances and FET drops of the four level states."""
    levels, impedances = [], []
    for index in range(4):
        v, z = pair(raw, 2 * index)
        levels.append(v)
        impedances.append(z)
    if not levels[0] < levels[1] < levels[2] < levels[3]:
        raise SystemExit("levels out of order: %s" % ", ".join("%.4f V" % v for v in levels))
    return levels, impedances, fet_drops(raw, vdd, range(8))


def trim_results(raw, vdd, levels):
    """Impedances, FET drops at the end codes, and the trim figures of the 64 trim states."""
    impedances, upper, lower = [], [], []
    for value in range(32):
        v, z = pair(raw, 8 + 2 * value)
        upper.append(v)
        impedances.append(z)
        v, z = pair(raw, 72 + 2 * value)
        lower.append(v)
        impedances.append(z)
    drops = fet_drops(raw, vdd, [8, 9, 70, 71, 72, 73, 134, 135])
    eye = upper[16] - lower[16]
    swing = levels[3] - levels[0]
    if swing <= 0 or eye <= 0:
        raise SystemExit("levels out of order: swing %g V, middle eye %g V" % (swing, eye))
    spacings = {(hi, lo): min(lower[lo] - levels[0], upper[hi] - lower[lo], levels[3] - upper[hi])
                for hi in range(32) for lo in range(32)}
    best = max((300.0 * spacing / swing, hi, lo) for (hi, lo), spacing in spacings.items())
    figures = [
        ("trim_up_pct", 100.0 * ((upper[31] - lower[31]) - eye) / eye),
        ("trim_down_pct", 100.0 * (eye - (upper[0] - lower[0])) / eye),
        # one middle level alone, the other at its nominal code
        ("trim_level_up_pct", one_level(upper, lower, eye)[0]),
        ("trim_level_down_pct", one_level(upper, lower, eye)[1]),
        ("trim_step_pct", 100.0 * ((upper[17] - upper[16]) + (lower[16] - lower[17])) / 2 / eye),
        ("rlm_linear_pct", best[0]),
        ("code_linear_hi", best[1]),
        ("code_linear_lo", best[2]),
    ]
    return impedances, drops, eye, figures


def one_level(upper, lower, eye):
    """Middle-eye gain at code 31 and loss at code 0 of one middle level alone, the other at
    16, in % of the eye at 16/16; the smaller of c10 and c01 each."""
    return (100.0 * min(upper[31] - upper[16], lower[16] - lower[31]) / eye,
            100.0 * min(upper[16] - upper[0], lower[0] - lower[16]) / eye)


def end_results(raw, vdd, levels):
    """Impedances, FET drops and one-level trim figures of the four end trim states, read
    in the order of END_STATES, with the levels of the same case at 16/16."""
    upper, lower, impedances = {16: levels[2]}, {16: levels[1]}, []
    for k, (side, code) in enumerate([(upper, 0), (upper, 31), (lower, 0), (lower, 31)]):
        side[code], z = pair(raw, 2 * k)
        impedances.append(z)
    eye = levels[2] - levels[1]
    if eye <= 0:
        raise SystemExit("middle eye %g V is not positive" % eye)
    return impedances, fet_drops(raw, vdd, range(8)), one_level(upper, lower, eye)


def summary(impedances, drops, levels, level_impedances, middle_eye):
    """The worst impedances and FET drop over every state run, and the nominal levels."""
    figures = [("impedance_min_ohm", min(impedances)), ("impedance_max_ohm", max(impedances)),
               ("fet_drop_max_v", max(drops))]
    figures += [("level%d_v" % i, v) for i, v in enumerate(levels)]
    figures += [("impedance_level%d_ohm" % i, z) for i, z in enumerate(level_impedances)]
    return figures + [("middle_eye_v", middle_eye)]


def measure(args):
    vdd = float(args[0])
    codes = read_codes(args[1])
    raw = read_states("case%03d.raw", len(states(codes)), state_sources(codes))
    levels, level_impedances, drops = level_results(raw, vdd)
    trim_impedances, trim_drops, eye, trim = trim_results(raw, vdd, levels)
    figures = summary(level_impedances + trim_impedances, drops + trim_drops, levels, level_impedances, eye)
    report(figures + trim)


# MISMATCH SEEDS
# The nominal case and every seed run the four levels and the four end trim states, each
# seed at its own codes and with its own draws in seedN/. The nominal case and the seed
# furthest from 50 ohm run every other trim state too.

def deck_seeds(args):
    """seedN/dc_PART.sp for each seed given: the DC deck at the seed's codes, flattened
    with the driver's own draws of the seed."""
    import mismatch
    header, netlist, root, vdd, part = args[:5]
    for seed in [int(value) for value in args[5:]]:
        folder = pathlib.Path("seed%d" % seed)
        nominal = folder / ("dc_%s_nominal.sp" % part)
        nominal.write_text(dc_text([header, netlist, root, str(folder / "codes.txt"), vdd, part]) + "\n")
        try:
            lines, draws = mismatch.flatten(nominal, seed, stream=mismatch.STREAMS["driver"])
        except mismatch.NetlistError as error:
            raise SystemExit("mismatch: %s" % error)
        if not draws:
            raise SystemExit("%s has no transistor" % nominal)
        (folder / ("dc_%s.sp" % part)).write_text("\n".join(lines) + "\n")


MISMATCH_NOTE = re.compile(r"^\* mismatch: seed (\d+), sigma (\S+) mV, (\d+) transistor instances, stream (\d+)$")


def seed_sigma(seed, part="levels"):
    """The sigma that a seed's deck was flattened with, after checking its seed and stream."""
    path = "seed%d/dc_%s.sp" % (seed, part)
    try:
        with open(path) as f:
            lines = [f.readline().rstrip("\n") for _ in range(2)]
    except OSError as error:
        raise SystemExit("cannot read %s: %s" % (path, error))
    m = MISMATCH_NOTE.match(lines[1])
    if not m:
        raise SystemExit("%s is not a deck flattened with mismatch draws" % path)
    import mismatch
    if int(m.group(1)) != seed or int(m.group(4)) != mismatch.STREAMS["driver"] or int(m.group(3)) == 0:
        raise SystemExit("%s holds the draws of seed %s, stream %s" % (path, m.group(1), m.group(4)))
    return float(m.group(2))


def circuit(path):
    """The lines of a deck ahead of its control block."""
    with open(path) as f:
        text = f.read()
    if "\n.control\n" not in text:
        raise SystemExit("%s has no control block" % path)
    return text.split("\n.control\n")[0]


def deviation(impedances):
    return max(abs(z - TARGET_OHM) for z in impedances)


def seed_levels(seed, vdd):
    read_codes("seed%d/codes.txt" % seed)
    return level_results(read_states("seed%d/case%%03d.raw" % seed, 4), vdd)


def nominal_trim_codes(path):
    """The codes of a case whose trim figures are read against code 16."""
    codes = read_codes(path)
    if codes["c10"] != 16 or codes["c01"] != 16:
        raise SystemExit("%s: the trim states need c10 = c01 = 16" % path)
    return codes


def worst_seed(seeds, results):
    """The seed whose level impedances lie furthest from 50 ohm, the lowest on a tie."""
    return max(range(1, seeds + 1), key=lambda seed: deviation(results[seed][1]))


def find_worst(args):
    vdd, seeds = float(args[0]), int(args[1])
    results = {seed: seed_levels(seed, vdd) for seed in range(1, seeds + 1)}
    print(worst_seed(seeds, results))


def measure_seeds(args):
    vdd, seeds, worst = float(args[0]), int(args[1]), int(args[2])
    if seeds < 1:
        raise SystemExit("no mismatch seeds")
    codes = nominal_trim_codes("codes.txt")
    raw = read_states("case%03d.raw", len(states(codes)), state_sources(codes))
    levels, nominal_impedances, drops = level_results(raw, vdd)
    impedances, nominal_drops, _, nominal_trim = trim_results(raw, vdd, levels)
    impedances += nominal_impedances
    drops += nominal_drops
    moves = {"nominal": [value for name, value in nominal_trim if name.startswith("trim_level_")]}

    results = {seed: seed_levels(seed, vdd) for seed in range(1, seeds + 1)}
    if worst_seed(seeds, results) != worst:
        raise SystemExit("seed %d ran the trim states, but seed %d is the worst" % (worst, worst_seed(seeds, results)))
    sigmas = {seed_sigma(seed, SEED_PART) for seed in range(1, seeds + 1)}
    sigmas |= {seed_sigma(worst, part) for part in TRIM_PARTS}
    if len(sigmas) != 1:
        raise SystemExit("the seeds were drawn with different sigmas: %s" % sorted(sigmas))
    for seed in range(1, seeds + 1):
        nominal_trim_codes("seed%d/codes.txt" % seed)
        end_raw = read_files("seed%d/case%%03d.raw" % seed, END_STATES)
        end_impedances, end_drops, moves["seed%d" % seed] = end_results(end_raw, vdd, results[seed][0])
        impedances += results[seed][1] + end_impedances
        drops += results[seed][2] + end_drops

    # the trim states must see the same draws and codes as the seed's level states
    for part in TRIM_PARTS:
        if circuit("seed%d/dc_%s.sp" % (worst, part)) != circuit("seed%d/dc_%s.sp" % (worst, SEED_PART)):
            raise SystemExit("seed %d: the %s deck is not the circuit of its level deck" % (worst, part))
    raw = read_states("seed%d/case%%03d.raw" % worst, len(states(codes)), state_sources(codes))
    trim_impedances, trim_drops, eye, trim = trim_results(raw, vdd, results[worst][0])
    impedances += trim_impedances
    drops += trim_drops

    figures = summary(impedances, drops, levels, nominal_impedances, levels[2] - levels[1])
    figures += [("mismatch_seeds", seeds), ("sigma_vth_mv", sigmas.pop()), ("trim_seed", worst),
                ("trim_seed_middle_eye_v", eye), ("trim_seed_impedance_min_ohm", min(trim_impedances)),
                ("trim_seed_impedance_max_ohm", max(trim_impedances))]
    figures += [(name, value) for name, value in trim if not name.startswith("trim_level_")]
    figures += [("trim_level_up_pct", min(up for up, _ in moves.values())),
                ("trim_level_down_pct", min(down for _, down in moves.values()))]
    for case, (up, down) in moves.items():
        figures += [("%s_trim_level_up_pct" % case, up), ("%s_trim_level_down_pct" % case, down)]
    for seed, (seed_level_values, seed_impedances, _) in results.items():
        figures += [("seed%d_impedance_level%d_ohm" % (seed, i), z) for i, z in enumerate(seed_impedances)]
        figures += [("seed%d_middle_eye_v" % seed, seed_level_values[2] - seed_level_values[1])]
    print("trim figures from seed %d, whose level impedances lie furthest from %g ohm; one-level trim"
          " figures from every case" % (worst, TARGET_OHM))
    report(figures)


def measure_sets(args):
    """Each set's fine range about the middle fine code, and its reach at the coarse end codes."""
    raw = read_states("set%03d.raw", len(SET_STATES))
    figures = []
    for name in SETS:
        for polarity in POLARITIES:
            copy = "%s_%s" % (name, polarity)
            z = {}
            for number, state in enumerate(SET_STATES):
                v, z[state] = pair(raw, 2 * number, "pad_" + copy)
                pulls_up = v > node(raw, "term", 2 * number)
                if pulls_up != (polarity == "up"):
                    raise SystemExit("%s pulls the wrong way in state %s" % (copy, state))
            # a calibrated coarse code may sit at an end code, where the fine end state and the
            # coarse end state are one state; they may then differ by the solver's tolerance
            tie = 1e-4 * z["mid"]
            if not (z["zc31"] <= z["strong"] + tie and z["strong"] < z["mid"] < z["weak"]
                    and z["weak"] <= z["zc0"] + tie):
                raise SystemExit("%s impedances out of order: %s" % (copy, z))
            figures += [("fine_%s_ohm" % copy, z["weak"] - z["strong"]),
                        ("fine_%s_below_ohm" % copy, z["mid"] - z["strong"]),
                        ("fine_%s_above_ohm" % copy, z["weak"] - z["mid"]),
                        ("zc0_%s_ohm" % copy, z["zc0"]),
                        ("zc31_%s_ohm" % copy, z["zc31"])]
    report(figures)


def report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise SystemExit("%s is not finite" % name)
    for name, value in figures:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    {"deck_dc": deck_dc, "deck_sets": deck_sets, "deck_edge": deck_edge, "measure_edge": measure_edge, "measure": measure,
     "deck_seeds": deck_seeds, "worst_seed": find_worst, "measure_seeds": measure_seeds,
     "measure_sets": measure_sets}[sys.argv[1]](sys.argv[2:])
