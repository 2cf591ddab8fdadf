"""Driver bench: writes the DC and edge decks, and reduces their results."""
import math
import re
import sys

LEVEL_INPUTS = ["00", "01", "10", "11"]
STEP_V = 0.005
LOAD_OHM = 50.0
CODE_BITS = {"zc_o": 4, "zc_m": 4, "bp_o": 6, "bn_o": 6, "bp_m": 6, "bn_m": 6, "c10": 5, "c01": 5, "ffe": 3}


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


def dut(codes, vdd):
    lines = []

    # STATIC CODES
    def code_bus(prefix, value, count):
        for i, bit in enumerate(bits(value, count)):
            lines.append("v%s%d %s%d_s 0 dc %g" % (prefix, i, prefix, i, bit * vdd))
            lines.append("r%s%d %s%d_s %s%d 1k" % (prefix, i, prefix, i, prefix, i))

    code_bus("zo", codes["zc_o"], 4)
    code_bus("zm", codes["zc_m"], 4)
    code_bus("th", codes["c10"], 5)
    code_bus("tl", codes["c01"], 5)
    code_bus("f", codes["ffe"], 3)
    for name in ["bp_o", "bn_o", "bp_m", "bn_m"]:
        code_bus("c" + name, codes[name], 6)
        ref = "0" if name.startswith("bp") else "VDD"
        lines.append("xdac_%s VDD 0 %s %s %s biasdac" % (
            name, " ".join("c%s%d" % (name, i) for i in range(6)), ref, name))
    return lines


def deck_start(title, args):
    """Title, models, cells, supply and the driver's codes and DACs of a bench deck."""
    header, netlist, root, codes_path, vdd = args[:4] + [float(args[4])]
    codes = read_codes(codes_path)
    out = ["* " + title, '.include "%s"' % header, '.include "%s"' % netlist,
           '.include "%s/lane/driver_side.sp"' % root, "vdd VDD 0 dc %g" % vdd]
    return out + dut(codes, vdd), codes, vdd


def driver_and_load(vdd):
    """The driver side, its near pad and the far end's DC equivalent."""
    return ["xdrv VDD 0 d00 d01 d10 d11 p00 p01 p10 p11 zo0 zo1 zo2 zo3 zm0 zm1 zm2 zm3 "
            "bp_o bn_o bp_m bn_m th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 f0 f1 f2 pad driver_side",
            "xpad 0 pad esd_pad",
            "rload pad term %g" % LOAD_OHM,
            "vterm term 0 dc %g" % (vdd / 2)]


def deck_dc(args):
    out, codes, vdd = deck_start("driver DC bench", args)

    # SYMBOL INPUTS
    for kind in ["d", "p"]:
        for level in LEVEL_INPUTS:
            out.append("v%s%s %s%s_s 0 dc 0" % (kind, level, kind, level))
            out.append("r%s%s %s%s_s %s%s 1k" % (kind, level, kind, level, kind, level))

    # DRIVER, PAD AND FAR END
    out += driver_and_load(vdd)

    # OPERATING POINTS
    # One op a case: a DC sweep that steps the sources from the previous solution
    # aborted on some trim steps, while a fresh op always converged.
    ctl = [".control", "set filetype=ascii", "set num_threads=1"]
    state = {}
    for number, (index, upper, lower, sign) in enumerate(cases(codes)):
        values = {"vterm": vdd / 2 + sign * STEP_V}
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
        ctl += ["op", "write case%03d.raw all" % number]
    ctl += ["echo driver_dc_done", ".endc", ".end"]
    print("\n".join(out + ctl))


def cases(codes):
    """Level, upper trim code, lower trim code and load step of every operating point."""
    table = []
    for index in range(4):
        table += [(index, codes["c10"], codes["c01"], sign) for sign in (-1, 1)]
    for value in range(32):
        table += [(2, value, codes["c01"], sign) for sign in (-1, 1)]
    for value in range(32):
        table += [(1, codes["c10"], value, sign) for sign in (-1, 1)]
    return table


def deck_edge(args):
    out, codes, vdd = deck_start("driver edge bench", args)

    # 11/00 toggle, 15 ps source edges behind 100 ohm; the previous symbol is the other level
    high = "pulse(0 %g 100p 15p 15p 47.5p 125p)" % vdd
    low = "pulse(%g 0 100p 15p 15p 47.5p 125p)" % vdd
    wave = {"d11": high, "d00": low, "p00": high, "p11": low}
    for kind in ["d", "p"]:
        for level in LEVEL_INPUTS:
            name = kind + level
            out.append("v%s %s_s 0 %s" % (name, name, wave.get(name, "dc 0")))
            out.append("r%s %s_s %s 100" % (name, name, name))
    out += driver_and_load(vdd)
    lo, hi = 0.2 * vdd, 0.8 * vdd
    ctl = [".tran 0.5p 450p", ".control", "set num_threads=1", "run"]
    for net in ["pu_b", "pd"]:
        ctl.append("meas tran %s_r trig v(xdrv.%s) val=%g rise=2 targ v(xdrv.%s) val=%g rise=2" % (net, net, lo, net, hi))
        ctl.append("meas tran %s_f trig v(xdrv.%s) val=%g fall=2 targ v(xdrv.%s) val=%g fall=2" % (net, net, hi, net, lo))
        ctl.append('echo "edge %s $&%s_r $&%s_f"' % (net, net, net))
    ctl += ["echo driver_edge_done", ".endc", ".end"]
    print("\n".join(out + ctl))


def read_raw(path):
    """Every vector of an ASCII raw file, one value a sweep point."""
    with open(path) as f:
        text = f.read()
    # A file cut inside its last number can still parse, so the final newline is required.
    if not text.endswith("\n"):
        raise SystemExit("raw file %s is truncated" % path)
    lines = text.splitlines()
    count = int([l for l in lines if l.startswith("No. Variables:")][0].split(":")[1])
    points = int([l for l in lines if l.startswith("No. Points:")][0].split(":")[1])
    i = lines.index("Variables:") + 1
    names = [lines[i + k].split()[1].lower() for k in range(count)]
    data = " ".join(lines[i + count + 1:]).split()
    values = [float(x.split(",")[0]) for x in data]
    if len(values) != points * (count + 1):
        raise SystemExit("raw file %s is short" % path)
    if not all(math.isfinite(value) for value in values):
        raise SystemExit("raw file %s holds a value that is not finite" % path)
    table = {}
    for k, name in enumerate(names):
        table[name] = [values[p * (count + 1) + 1 + k] for p in range(points)]
    return table, points


def node(raw, name, point):
    for key in (name, "v(%s)" % name):
        if key in raw:
            return raw[key][point]
    raise SystemExit("no node %s" % name)


def pair(raw, first):
    v1, v2 = node(raw, "pad", first), node(raw, "pad", first + 1)
    i1 = (v1 - node(raw, "term", first)) / LOAD_OHM
    i2 = (v2 - node(raw, "term", first + 1)) / LOAD_OHM
    return (v1 + v2) / 2, -(v2 - v1) / (i2 - i1)


LEG = re.compile(r"^(?:v\()?(xdrv\..*\.)(pm|pd|nd|nm)((?:h|l)\d)?\)?$")


def fet_drop(raw, vdd, point):
    legs = {}
    for name, values in raw.items():
        m = LEG.match(name)
        if m:
            legs.setdefault((m.group(1), m.group(3) or ""), {})[m.group(2)] = values[point]
    if not legs:
        raise SystemExit("no driver legs in the raw file")
    drv = node(raw, "xdrv.drv", point)
    drops = []
    for leg in legs.values():
        if leg["pd"] - drv > 0.005:
            drops += [vdd - leg["pm"], leg["pm"] - leg["pd"]]
        if drv - leg["nd"] > 0.005:
            drops += [leg["nd"] - leg["nm"], leg["nm"]]
    if not drops:
        raise SystemExit("no driver leg conducts at point %d" % point)
    return max(drops)


def measure(args):
    vdd = float(args[0])
    codes = read_codes(args[1])
    raw = {}
    for number in range(len(cases(codes))):
        table, points = read_raw("case%03d.raw" % number)
        if points != 1:
            raise SystemExit("case%03d.raw has %d points" % (number, points))
        for name, values in table.items():
            raw.setdefault(name, []).extend(values)
    if len(raw["v(pad)" if "v(pad)" in raw else "pad"]) != len(cases(codes)):
        raise SystemExit("an operating point is missing")
    impedances, levels, upper, lower, drops = [], [], [], [], []
    for index in range(4):
        v, z = pair(raw, 2 * index)
        levels.append(v)
        impedances.append(z)
    for value in range(32):
        v, z = pair(raw, 8 + 2 * value)
        upper.append(v)
        impedances.append(z)
        v, z = pair(raw, 72 + 2 * value)
        lower.append(v)
        impedances.append(z)
    for p in list(range(8)) + [8, 9, 70, 71, 72, 73, 134, 135]:
        drops.append(fet_drop(raw, vdd, p))
    eye = upper[16] - lower[16]
    swing = levels[3] - levels[0]
    if swing <= 0 or eye <= 0:
        raise SystemExit("levels out of order: swing %g V, middle eye %g V" % (swing, eye))
    spacings = {(hi, lo): min(lower[lo] - levels[0], upper[hi] - lower[lo], levels[3] - upper[hi])
                for hi in range(32) for lo in range(32)}
    best = max((300.0 * spacing / swing, hi, lo) for (hi, lo), spacing in spacings.items())
    figures = [
        ("impedance_min_ohm", min(impedances)),
        ("impedance_max_ohm", max(impedances)),
        ("fet_drop_max_v", max(drops)),
    ]
    figures += [("level%d_v" % i, v) for i, v in enumerate(levels)]
    figures += [("impedance_level%d_ohm" % i, impedances[i]) for i in range(4)]
    figures += [
        ("middle_eye_v", eye),
        ("trim_up_pct", 100.0 * ((upper[31] - lower[31]) - eye) / eye),
        ("trim_down_pct", 100.0 * (eye - (upper[0] - lower[0])) / eye),
        ("trim_step_pct", 100.0 * ((upper[17] - upper[16]) + (lower[16] - lower[17])) / 2 / eye),
        ("rlm_linear_pct", best[0]),
        ("code_linear_hi", best[1]),
        ("code_linear_lo", best[2]),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise SystemExit("%s is not finite" % name)
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    {"deck_dc": deck_dc, "deck_edge": deck_edge, "measure": measure}[sys.argv[1]](sys.argv[2:])
