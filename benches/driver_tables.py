"""Driver tables for the model: levels.tab from DC operating points, step.tab from a short transient."""
import pathlib
import sys

import driver_dc
import lane_deck

UI_PS = 62.5
# With the device loads the pad crosses half swing about 90 ps after its decode line at
# ss and over 110 ps with every wire load doubled, so each level is held 260 ps and the
# run goes on 230 ps after the fall for the model's settled stretch.
STEP_AT_PS = (30.0, 290.0)       # 0 -> 3, then 3 -> 0
STEP_END_PS = 520.0
NOMINAL = 16
TRIM_FFE = 6
# Trim codes simulated: each single-bit change from 16 and both ends. The others follow by
# superposition, because every trim leg only moves between pull-up and pull-down.
TRIM_SIMULATED = [0, 17, 18, 20, 24, 31]
SUPERPOSITION_LIMIT_V = 0.5e-3


def states():
    """(main, post, ffe, c10, c01) of every operating point; post is a don't-care at ffe 0."""
    table = [(main, 0, 0, NOMINAL, NOMINAL) for main in range(4)]
    table += [(main, post, TRIM_FFE, NOMINAL, NOMINAL) for main in range(4) for post in range(4)]
    table += [(2, 2, TRIM_FFE, value, NOMINAL) for value in TRIM_SIMULATED]
    table += [(1, 1, TRIM_FFE, NOMINAL, value) for value in TRIM_SIMULATED]
    return table


def sweep(level_at):
    """Levels at trim codes 0..31 from the nominal code and its single-bit neighbours."""
    nominal = level_at(NOMINAL)
    steps = [level_at(NOMINAL + (1 << i)) - nominal for i in range(4)] + [nominal - level_at(0)]
    return [nominal + sum(((code >> i) & 1) * steps[i] for i in range(5)) - steps[4] for code in range(32)]


def merge(args):
    """The cells with identical parallel legs merged, as in the lane decks, to args[1]."""
    netlist = lane_deck.read_netlist(pathlib.Path(args[0]).read_text())
    merged = lane_deck.merge_parallel(netlist)
    if merged == 0:
        raise SystemExit("%s: no parallel legs to merge" % args[0])
    pathlib.Path(args[1]).write_text(netlist.text())


def symbol_sources(vdd, waves=None):
    out = []
    waves = waves or {}
    for kind in ["d", "p"]:
        for level in driver_dc.LEVEL_INPUTS:
            name = kind + level
            out.append("v%s %s_s 0 %s" % (name, name, waves.get(name, "dc 0")))
            out.append("r%s %s_s %s 100" % (name, name, name))
    return out


def deck_levels(args):
    out, codes, vdd = driver_dc.deck_start("driver level table", args)
    out += driver_dc.dut(codes, vdd)
    out += symbol_sources(vdd)
    out += ["xdrv %s driver_side" % driver_dc.side_ports(), "xpad 0 pad esd_pad",
            "rload pad term %g" % driver_dc.LOAD_OHM, "vterm term 0 dc %g" % (vdd / 2), driver_dc.SOLVER]
    ctl = [".control", "set filetype=ascii", "set num_threads=1"]
    current = {}
    for prefix, value, count in [("vf", codes["ffe"], 3), ("vth", codes["c10"], 5), ("vtl", codes["c01"], 5)]:
        for i, bit in enumerate(driver_dc.bits(value, count)):
            current["%s%d" % (prefix, i)] = bit * vdd
    for number, (main, post, ffe, upper, lower) in enumerate(states()):
        values = {}
        for i, level in enumerate(driver_dc.LEVEL_INPUTS):
            values["vd" + level] = vdd if i == main else 0.0
            values["vp" + level] = vdd if i == post else 0.0
        for prefix, value, count in [("vf", ffe, 3), ("vth", upper, 5), ("vtl", lower, 5)]:
            for i, bit in enumerate(driver_dc.bits(value, count)):
                values["%s%d" % (prefix, i)] = bit * vdd
        for name, value in sorted(values.items()):
            if current.get(name, 0.0) != value:
                ctl.append("alter %s dc = %g" % (name, value))
            current[name] = value
        ctl += ["op", "write level%03d.raw v(pad)" % number]
    ctl += ["echo driver_levels_done", ".endc", ".end"]
    print("\n".join(out + ctl))


def levels(args):
    """levels.tab from the raw files of the level deck, one operating point each."""
    vdd, codes_path = float(args[0]), args[1]
    codes = driver_dc.read_codes(codes_path)
    found = {}
    for number, state in enumerate(states()):
        raw, points = driver_dc.read_raw("level%03d.raw" % number)
        if points != 1:
            raise SystemExit("level%03d.raw has %d points" % (number, points))
        found[state] = driver_dc.node(raw, "pad", 0)
    entries = {}
    for (main, post, ffe, upper, lower), value in found.items():
        for listed in (range(4) if ffe == 0 else [post]):
            entries[(main, listed, ffe, upper, lower)] = value
    residuals = []
    for key in [lambda code: (2, 2, TRIM_FFE, code, NOMINAL), lambda code: (1, 1, TRIM_FFE, NOMINAL, code)]:
        levels_by_code = sweep(lambda code: found[key(code)])
        residuals.append(abs(levels_by_code[31] - found[key(31)]))
        for code, value in enumerate(levels_by_code):
            entries.setdefault(key(code), value)
    if max(residuals) > SUPERPOSITION_LIMIT_V:
        raise SystemExit("trim levels do not superpose: %.3g mV off at code 31" % (1e3 * max(residuals)))
    out = ["vdd %.3f" % vdd,
           "codes " + " ".join("%s=%d" % (name, codes[name]) for name in ["zc_o", "zc_m", "bp_o", "bn_o", "bp_m", "bn_m"]),
           "# ffe 0 selects no leg by post, so each main level was simulated once and is listed for every post",
           "# trim codes other than %s are sums of the simulated bit steps, %.3f mV from the simulated level at 31"
           % (", ".join(str(code) for code in [NOMINAL] + TRIM_SIMULATED), 1e3 * max(residuals))]
    for key in sorted(entries, key=lambda item: (item[2], item[0], item[1], item[3], item[4])):
        out.append("v %d %d %d %d %d %.6f" % (key + (entries[key],)))
    print("\n".join(out))


def deck_step(args):
    out, codes, vdd = driver_dc.deck_start("driver step table", args)
    codes["ffe"] = 0
    out += driver_dc.dut(codes, vdd)

    # 0 -> 3 -> 0 behind 100 ohm with 15 ps edges; the previous symbol follows one UI later
    def pulse(start, high):
        first, second = STEP_AT_PS[0] + start, STEP_AT_PS[1] + start
        if high:
            return "pwl(0 0 %gp 0 %gp %g %gp %g %gp 0)" % (first, first + 15, vdd, second, vdd, second + 15)
        return "pwl(0 %g %gp %g %gp 0 %gp 0 %gp %g)" % (vdd, first, vdd, first + 15, second, second + 15, vdd)

    waves = {"d11": pulse(0, True), "d00": pulse(0, False), "p11": pulse(UI_PS, True), "p00": pulse(UI_PS, False)}
    out += symbol_sources(vdd, waves)
    out += driver_dc.driver_and_load(vdd)
    out.append(driver_dc.SOLVER)
    ctl = [".tran 1p %gp 0 2p" % STEP_END_PS, ".control", "set num_threads=1", "set filetype=ascii", "run",
           "linearize v(pad)", "write step.raw v(pad)", "echo driver_step_done", ".endc", ".end"]
    print("\n".join(out + ctl))


def crossing(times, values, level, start, rising):
    for k in range(1, len(times)):
        if times[k - 1] < start:
            continue
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a)
    raise SystemExit("the step never crosses %g V after %g ps" % (level, start))


def edges(times, values):
    """20-80 % rise and fall times of the 0 -> 3 -> 0 step, in ps."""
    def settled(at):
        k = max(i for i, t in enumerate(times) if t <= at)
        return values[k]
    bottom, top = settled(STEP_AT_PS[0] - 5), settled(STEP_AT_PS[1] - 5)
    end = settled(times[-1])
    swing = top - bottom
    if swing <= 0 or abs(end - bottom) > 0.02 * swing:
        raise SystemExit("the step does not rise and return: %g, %g, %g V" % (bottom, top, end))
    low, high = bottom + 0.2 * swing, bottom + 0.8 * swing
    rise = crossing(times, values, high, STEP_AT_PS[0], True) - crossing(times, values, low, STEP_AT_PS[0], True)
    fall = crossing(times, values, low, STEP_AT_PS[1], False) - crossing(times, values, high, STEP_AT_PS[1], False)
    return rise, fall


def step(args):
    """step.tab from the transient's raw file."""
    raw, points = driver_dc.read_raw(args[0])
    times = [t * 1e12 for t in raw["time"]]
    values = raw["v(pad)"]
    if points < 100 or times[-1] < STEP_END_PS - 1:
        raise SystemExit("the step transient is short: %d points to %g ps" % (points, times[-1]))
    rise, fall = edges(times, values)
    out = ["edge %.2f %.2f" % (rise, fall)]
    out += ["%.1f %.6f" % (t, v) for t, v in zip(times, values)]
    print("\n".join(out))


if __name__ == "__main__":
    {"merge": merge, "deck_levels": deck_levels, "levels": levels, "deck_step": deck_step,
     "step": step}[sys.argv[1]](sys.argv[2:])
