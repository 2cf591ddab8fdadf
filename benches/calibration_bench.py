"""Calibration bench: replica and comparator decks, their runs and their reductions."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mismatch  # noqa: E402

ZQ_OHM = 150.0
PACKAGE_OHM = 0.1
SEEDS = range(1, 9)
SEED_SPAN_V = 0.008          # seed offsets about the nominal one, 2.4 times their sigma
SEED_WORKERS = 2             # seed decks run side by side, one ngspice thread each
RESET = {"zc": 16, "fine": 32}
SOLVER = ".options klu noopiter gminsteps=0"   # source stepping, the only fast start on the set copies
FALLBACK_SOLVER = ".options klu"
CMP_SOLVER = ".options method=gear noopiter gminsteps=0"   # trapezoidal aborts on the clock edge

SETS = ("xopu", "xopc", "xopd", "xmpu", "xmpc", "xmpd")
PATH_SETS = {4: ("xopu", "xmpu"), 5: ("xopc", "xopd"), 6: ("xopu", "xmpu"), 7: ("xmpc", "xmpd")}
# With the path node forced, the idle copy on zq carries no current that an element sees.
FORCED_SETS = {4: ("xopu",), 5: ("xopc", "xopd"), 6: ("xmpu",), 7: ("xmpc", "xmpd")}
PATH_NODE = {4: "zq", 5: "xrep.cmo", 6: "zq", 7: "xrep.cmm"}
NODE_FRACTION = {4: 0.75, 5: 0.5, 6: 0.75, 7: 0.5}
PATHS = {2: ("outer_pu:up", "zq:down"), 3: ("outer_pu:up", "zq:down"), 4: ("outer_pu:up", "zq:down"),
         5: ("outer_pu_copy:up", "outer_pd:down"), 6: ("middle_pu:up", "zq:down"),
         7: ("middle_pu_copy:up", "middle_pd:down")}

# Each element as (sel, up or down, set, the set's out node, the node beyond its
# series resistors, that resistance in rscale units, the fine bus it takes).
ELEMENTS = {
    "outer_pu": (4, "up", "o", "xrep.opu", "zq", 5.0, "bp"),
    "outer_pu_copy": (5, "up", "o", "xrep.opc", "xrep.cmo", 55.0, "bp"),
    "outer_pd": (5, "down", "o", "xrep.opd", "xrep.cmo", 55.0, "bn"),
    "middle_pu": (6, "up", "m", "xrep.mpu", "zq", 5.0, "bp"),
    "middle_pu_copy": (7, "up", "m", "xrep.mpc", "xrep.cmm", 5.0, "bp"),
    "middle_pd": (7, "down", "m", "xrep.mpd", "xrep.cmm", 5.0, "bn"),
}
BUSES = [("bp_o", 6), ("bn_o", 6), ("bp_m", 6), ("bn_m", 6), ("zc_o", 5), ("zc_m", 5), ("sel", 3)]


class BenchError(Exception):
    pass


# ENVIRONMENT

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "corner": os.environ["SIGNOFF_CORNER"]}


# NETLIST

def prune_replica(text, keep):
    """The netlist with the replica's set copies other than keep taken out.

    An unselected copy has every switch off, so it carries only leakage. Both copies on
    zq stay in the zq paths, because at ss their leakage moves zq by 0.1 mV. The bench
    compares a pruned and a whole replica at the start codes to show the rest is small."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+replica\s", line, re.I)]
    if len(start) != 1:
        raise BenchError("the netlist holds %d definitions of replica" % len(start))
    out, inside, skipping, found = [], False, False, set()
    for k, line in enumerate(lines):
        if k == start[0]:
            inside = True
        elif inside and re.match(r"\.ends", line, re.I):
            inside = False
        if inside and line.startswith("+"):
            if not skipping:
                out.append(line)
            continue
        skipping = False
        if inside:
            name = line.split()[0].lower() if line.split() else ""
            if name in SETS:
                found.add(name)
                skipping = name not in keep
                if skipping:
                    continue
        out.append(line)
    if found != set(SETS):
        raise BenchError("the replica has set copies %s, expected %s" % (sorted(found), list(SETS)))
    return "\n".join(out) + "\n"


# DECK PIECES

def bits(value, count):
    if not 0 <= value < 1 << count:
        raise BenchError("code %d does not fit %d bits" % (value, count))
    return [(value >> i) & 1 for i in range(count)]


def code_values(codes, vdd):
    """Voltage of every code pin for codes zc_o, zc_m, bp_o, bn_o, bp_m, bn_m, sel."""
    values = {}
    for bus, count in BUSES:
        for i, bit in enumerate(bits(codes[bus], count)):
            values["%s%d" % (bus, i)] = bit * vdd
    return values


def code_sources(codes, vdd):
    lines = []
    for pin, value in code_values(codes, vdd).items():
        lines += ["v%s %s_s 0 dc %g" % (pin, pin, value), "r%s %s_s %s 1k" % (pin, pin, pin)]
    return lines


def replica_line(name="xrep", out="out", ref="ref", zq="zq"):
    pins = ["%s%d" % (bus, i) for bus, count in BUSES for i in range(count)]
    return "%s VDD 0 %s %s %s %s replica" % (name, " ".join(pins), zq, out, ref)


def zq_lines(kind, zq="zq"):
    """Pad, package and the resistor off the die (open, short or forced as asked)."""
    lines = ["xpad 0 %s esd_pad" % zq]
    if kind == "forced":
        return []
    lines += ["rpkg %s zq_l %g" % (zq, PACKAGE_OHM), "lpkg zq_l zq_b 1n", "cpkg zq_b 0 0.5p",
              "cboard zq_b 0 2p"]
    if kind == "resistor":
        lines.append("rzq zq_b 0 %g" % ZQ_OHM)
    elif kind == "short":
        lines.append("rzq zq_b 0 1m")
    elif kind != "open":
        raise BenchError("unknown zq %r" % kind)
    return lines


def codes_with(base, **changes):
    codes = dict(base)
    codes.update(changes)
    return codes


def start_codes(sel=0):
    zc, fine = RESET["zc"], RESET["fine"]
    return {"zc_o": zc, "zc_m": zc, "bp_o": fine, "bn_o": fine, "bp_m": fine, "bn_m": fine, "sel": sel}


# RUNS

def run_deck(folder, name, text, marker):
    """Runs one deck and returns its log, failing on any sign of an unfinished run.

    Source stepping, which the replica decks start with, fails on the odd operating
    point (seen at ss with a mismatch seed). Such a deck runs once more with ngspice's
    default start, gmin stepping, which is slower but converges there."""
    try:
        return run_once(folder, name, text, marker)
    except BenchError as error:
        if SOLVER not in text or "operating point" not in str(error):
            raise
        return run_once(folder, name + "_gmin", text.replace(SOLVER, FALLBACK_SOLVER), marker)


def side_by_side(function, values):
    """function(value) for every value, SEED_WORKERS at a time, in order. The first error is raised
    once every run has ended."""
    with concurrent.futures.ThreadPoolExecutor(SEED_WORKERS) as pool:
        futures = [pool.submit(function, value) for value in values]
    return [future.result() for future in futures]


def run_once(folder, name, text, marker):
    deck = pathlib.Path(folder) / (name + ".sp")
    log = pathlib.Path(folder) / (name + ".log")
    deck.write_text(text)
    # ngspice writes its notes to stderr, which would split printed lines if merged
    with open(log, "w") as handle, open(log.with_suffix(".err"), "w") as notes:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=notes)
    out = log.read_text()
    bad = re.search(r"timestep too small|simulation\(s\) aborted|could not be simulated|no convergence|"
                    r"^error|\berror:|failed!", out + log.with_suffix(".err").read_text(), re.I | re.M)
    if code != 0 or marker not in out or bad:
        reason = bad.group(0) if bad else ("exit code %d" % code if code else "no %s" % marker)
        if re.search(r"could not be simulated|DC solution failed|source stepping failed",
                     out + log.with_suffix(".err").read_text(), re.I):
            reason = "operating point, " + reason
        raise BenchError("%s did not finish (%s), see %s" % (name, reason, log))
    return out


def deck_head(title, env, netlist=None):
    return ["* " + title, '.include "%s"' % env["header"], '.include "%s"' % (netlist or env["netlist"]),
            "vdd VDD 0 dc %g" % env["vdd"]]


def parse_states(log):
    """Values printed after each 'state NAME' marker, as {name: {vector: value}}."""
    states, current = {}, None
    for line in log.splitlines():
        marker = re.match(r"state (\S+)\s*$", line)
        if marker:
            current = states.setdefault(marker.group(1), {})
            continue
        value = re.match(r"(\S+)\s+=\s+(\S+)\s*$", line)
        if current is not None and value:
            try:
                current[value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise BenchError("cannot read %r" % line)
    return states


def vector(state, name, where):
    key = "v(%s)" % name.lower()
    if key not in state:
        raise BenchError("%s: no %s" % (where, key))
    return state[key]


# REPLICA STATES
# A run steps one path through code states with alter and op. The path node is
# forced at its reference, so every element is measured where its comparison is
# made.

def state_deck(env, sel, states, netlist, force):
    vdd = env["vdd"]
    lines = deck_head("replica states, sel %d" % sel, env, netlist)
    first = states[0][1]
    lines += code_sources(first, vdd)
    lines.append(replica_line())
    if force:
        lines.append("vforce %s 0 dc %.9g" % (PATH_NODE[sel], NODE_FRACTION[sel] * vdd))
    if not force or PATH_NODE[sel] != "zq":
        lines += zq_lines("resistor")
    lines += [SOLVER, ".control", "set num_threads=1"]
    probes = {"zq", "out", "ref"}
    for element in ELEMENTS.values():
        if element[0] == sel:
            probes |= {element[3], element[4]}
    if sel == 5:
        probes |= {"xrep.opc_r", "xrep.opd_r"}
    if any(codes["sel"] in (2, 3) for _, codes in states):
        probes |= set(WINDOW_PROBES)
    probes = sorted(probes)
    previous = code_values(first, vdd)
    for label, codes in states:
        values = code_values(codes, vdd)
        for pin, value in values.items():
            if value != previous[pin]:
                lines.append("alter v%s dc = %g" % (pin, value))
        previous = values
        lines += ["op", "echo state %s" % label, "print " + " ".join("v(%s)" % p for p in probes)]
    lines += ["echo replica_states_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def element_conductances(state, sel, vdd, rscale, where="state"):
    """G of each element of the path from the sensed node to its rail, and of its set alone."""
    out = {}
    node = vector(state, PATH_NODE[sel], where)
    for name, (path, side, _, set_out, beyond, series, _) in ELEMENTS.items():
        if path != sel:
            continue
        tap = set_out
        ohms = series * rscale
        if sel == 5:
            tap, ohms = (("xrep.opc_r", 50 * rscale) if side == "up" else ("xrep.opd_r", 50 * rscale))
        current = (vector(state, tap, where) - node) / ohms
        if side == "down":
            current = -current
        if not current > 0:
            raise BenchError("%s: %s carries no current (%g A)" % (where, name, current))
        across = vdd - node if side == "up" else node
        set_across = vdd - vector(state, set_out, where) if side == "up" else vector(state, set_out, where)
        out[name] = {"g": current / across, "g_set": current / set_across, "series": series * rscale}
    return out


CHECKS = {"check_low": (0, 0), "check_high": (31, 63), "check_mid": (9, 45)}   # zc, pull-up fine code
LINEAR_CODES = {"zc": 0, "fine": 63}     # each code moved alone from the start codes


def linear_states(sel, checks=False):
    """Start codes, then zc and each fine code of the path moved alone, then the check codes.

    The legs of a set are in parallel and the path node is forced, so the set's
    conductance is linear in zc and in each fine code. The check codes measure
    how far it strays from that."""
    base = start_codes(sel)
    set_name = "o" if sel in (4, 5) else "m"
    states = [("base", base), ("zc", codes_with(base, **{"zc_" + set_name: LINEAR_CODES["zc"]})),
              ("bp", codes_with(base, **{"bp_" + set_name: LINEAR_CODES["fine"]}))]
    if sel in (5, 7):
        states.append(("bn", codes_with(base, **{"bn_" + set_name: LINEAR_CODES["fine"]})))
    if checks:
        for label, (zc, fine) in CHECKS.items():
            changes = {"zc_" + set_name: zc, "bp_" + set_name: fine, "bn_" + set_name: 63 - fine}
            states.append((label, codes_with(base, **changes)))
    return states


def linear_grid(base_codes, base_value, slopes, zc_count=32, fine_count=64):
    """Grid of a quantity linear in zc and fine, slopes a change a code of each."""
    zc = numpy.arange(zc_count)[:, None]
    fine = numpy.arange(fine_count)[None, :]
    return (base_value + slopes["zc"] * (zc - base_codes["zc"]) + slopes["fine"] * (fine - base_codes["fine"])
            + numpy.zeros((zc_count, fine_count)))


def grids_from_states(states, sel, vdd, rscale):
    """Element grids over every zc and fine code, from the linear states of one path,
    and the worst relative error at the check codes that the states hold.

    Each element is its set in series with its own resistors."""
    g = {label: element_conductances(state, sel, vdd, rscale, label) for label, state in states.items()}
    grids, checks = {}, {}
    for name, element in ELEMENTS.items():
        if element[0] != sel:
            continue
        fine_label = element[6]
        for label in ("base", "zc", fine_label):
            if label not in g:
                raise BenchError("sel %d: no state %s" % (sel, label))
        base = start_codes(sel)
        base_codes = {"zc": base["zc_" + element[2]], "fine": base[fine_label + "_" + element[2]]}
        origin = g["base"][name]["g_set"]
        slopes = {key: (g[label][name]["g_set"] - origin) / (LINEAR_CODES[key] - base_codes[key])
                  for key, label in (("zc", "zc"), ("fine", fine_label))}
        set_grid = linear_grid(base_codes, origin, slopes)
        grids[name] = 1.0 / (1.0 / set_grid + g["base"][name]["series"])
        worst = None
        for label, (zc, fine) in CHECKS.items():
            if label not in g:
                continue
            if element[6] == "bn":
                fine = 63 - fine
            error = abs(grids[name][zc, fine] / g[label][name]["g"] - 1)
            worst = error if worst is None else max(worst, error)
        checks[name] = worst
    return grids, checks


def measure_grids(env, folder, base_netlist, checks=False):
    """Element grids of the four paths, the reference fractions and, with checks, the
    check errors. The sel 4 run also steps to sel 2 and 3 for the window thresholds."""
    grids, errors, refs = {}, {}, {}
    for sel in (4, 5, 6, 7):
        netlist = pathlib.Path(folder) / ("replica_forced_sel%d.spice" % sel)
        netlist.write_text(prune_replica(base_netlist, FORCED_SETS[sel]))
        states = linear_states(sel, checks)
        if sel == 4:
            states += [("window_sel2", start_codes(2)), ("window_sel3", start_codes(3))]
        log = run_deck(folder, "states_sel%d" % sel, state_deck(env, sel, states, netlist.name, True),
                       "replica_states_done")
        found = parse_states(log)
        grid, worst = grids_from_states(found, sel, env["vdd"], env["rscale"])
        grids.update(grid)
        errors.update(worst)
        reference = "ref" if sel in (4, 6) else "out"
        refs[sel] = vector(found["base"], reference, "sel %d" % sel) / env["vdd"]
        if sel == 4:
            window = window_figures({"sel2": found.get("window_sel2", {}), "sel3": found.get("window_sel3", {})},
                                    env["vdd"])
            refs[2] = window["low_v"] / env["vdd"]
            refs[3] = window["high_v"] / env["vdd"]
    return grids, errors, refs


# CROSSINGS
# The node of a path from its element grids, as the model computes it.

def path_node(grids, sel, zc, fine_up, fine_down, vdd, zq_ohm=ZQ_OHM + PACKAGE_OHM):
    up_name, down_name = [item.split(":")[0] for item in PATHS[sel]]
    up = grids[up_name][zc, fine_up]
    down = 1.0 / zq_ohm if down_name == "zq" else grids[down_name][zc, fine_down]
    return vdd * up / (up + down)


def crossing(values, ref):
    """Fractional code where a rising or falling sequence crosses ref, or None."""
    values = numpy.asarray(values, dtype=float)
    side = values > ref
    for k in range(len(values) - 1):
        if side[k] != side[k + 1]:
            return k + (ref - values[k]) / (values[k + 1] - values[k])
    return None


def settled_code(values, star, ref):
    """The code a search ends at: the crossing rounded, or the end nearest the
    reference where the path does not cross, as a clamped search leaves it."""
    if star is not None:
        return int(round(star))
    return int(numpy.argmin(numpy.abs(numpy.asarray(values, dtype=float) - ref)))


def crossing_codes(grids, refs, vdd):
    """Codes that a search would find on the grids: coarse with the fine code at its
    middle, then fine, for the pull-ups, and the pull-down fine codes at those."""
    found = {}
    for set_name, up_sel, down_sel in (("o", 4, 5), ("m", 6, 7)):
        ref_up = refs[up_sel] * vdd
        ref_down = refs[down_sel] * vdd
        nodes = [path_node(grids, up_sel, zc, RESET["fine"], 0, vdd) for zc in range(32)]
        zc_star = crossing(nodes, ref_up)
        zc = settled_code(nodes, zc_star, ref_up)
        nodes = [path_node(grids, up_sel, zc, fine, 0, vdd) for fine in range(64)]
        fine_star = crossing(nodes, ref_up)
        fine = settled_code(nodes, fine_star, ref_up)
        nodes = [path_node(grids, down_sel, zc, fine, bn, vdd) for bn in range(64)]
        down_star = crossing(nodes, ref_down)
        found[set_name] = {"zc": zc_star, "bp": fine_star, "bn": down_star, "zc_code": zc, "bp_code": fine,
                           "bn_code": settled_code(nodes, down_star, ref_down)}
    return found


def crossing_margin(crossings):
    """Distance in codes from the nearest crossing to the end of its range."""
    margin = None
    for found in crossings.values():
        for bus, top in (("zc", 31), ("bp", 63), ("bn", 63)):
            if found[bus] is None:
                raise BenchError("a path does not cross its reference inside the %s range" % bus)
            here = min(found[bus], top - found[bus])
            margin = here if margin is None else min(margin, here)
    return margin


# WINDOW, ZQ OPEN AND SHORTED

WINDOW_PROBES = ("xrep.wt", "xrep.wbt", "xrep.r55", "xrep.r45")


def window_deck(env, netlist, zq_kind):
    vdd = env["vdd"]
    lines = deck_head("replica window, zq %s" % zq_kind, env, netlist)
    lines += code_sources(start_codes(2), vdd) + [replica_line()] + zq_lines(zq_kind) + [SOLVER]
    lines += [".control", "set num_threads=1"]
    probes = " ".join("v(%s)" % node for node in ("zq", "out", "ref") + WINDOW_PROBES)
    for sel in (2, 3):
        if sel == 3:
            lines += ["alter vsel0 dc = %g" % vdd, "alter vsel1 dc = %g" % vdd]
        lines += ["op", "echo state sel%d" % sel, "print " + probes]
    lines += ["echo replica_window_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_figures(states, vdd):
    """Equivalent zq thresholds of the window and the comparator input of each check.

    a = (VDD + zq) / 2 against r55 and b = zq / 2 against r45, both from equal resistors."""
    low, high = states["sel2"], states["sel3"]
    return {
        "node_v": vector(low, "zq", "sel2"),
        "low_v": 2 * vector(low, "xrep.r55", "sel2") - vector(low, "xrep.wt", "sel2"),
        "high_v": 2 * vector(high, "xrep.r45", "sel3") - vector(high, "xrep.wbt", "sel3"),
        "low_input_v": vector(low, "out", "sel2") - vector(low, "ref", "sel2"),
        "high_input_v": vector(high, "out", "sel3") - vector(high, "ref", "sel3"),
        "low_cm_v": (vector(low, "out", "sel2") + vector(low, "ref", "sel2")) / 2,
        "high_cm_v": (vector(high, "out", "sel3") + vector(high, "ref", "sel3")) / 2,
    }


def window_wrong(windows):
    """Window decisions that differ from the expected: with zq in place sel 2 gives 1 and
    sel 3 gives 0, open both give 1, shorted both give 0."""
    expected = {"resistor": (1, -1), "open": (1, 1), "short": (-1, -1)}
    wrong = 0
    for kind, (low_sign, high_sign) in expected.items():
        found = windows[kind]
        wrong += int(found["low_input_v"] * low_sign <= 0) + int(found["high_input_v"] * high_sign <= 0)
    return wrong


# SETTLING
# Each code or cal_sel step is a run at the new codes whose slow nodes start where
# the previous run left them: the ladder and window taps, the mux outputs and the
# comparator's sampling and hold nodes. Everything else starts at its operating
# point, so the set copies and zq's package (a few hundred picoseconds through
# 37.5 ohm) are taken as settled. Neither the digital edges nor the release of the
# set copies are simulated, because ngspice loses its time step on them in this
# deck whatever the solver options.

SETTLE_NS = 12.0
SETTLE_STEPS = {
    "zq": [("sel 0 to 4", {"sel": 4}), ("zc_o 16 to 0, bp_o 32 to 63", {"zc_o": 0, "bp_o": 63}),
           ("sel 4 to 2", {"sel": 2}), ("sel 2 to 3", {"sel": 3})],
    "chain": [("sel 0 to 5", {"sel": 5}), ("bn_o 32 to 63", {"bn_o": 63})],
}
# The steps that have been the slowest at every corner. The tables run these alone,
# each from an operating point at the codes before it, and the bench runs them all.
SETTLE_TABLE_STEPS = ("sel 0 to 4", "sel 4 to 2", "sel 0 to 5")
# The idle middle copy on zq is left out: zq starts each run at its operating point.
SETTLE_SETS = {"zq": ("xopu",), "chain": ("xopc", "xopd")}
SLOW_NODES = ["out", "ref", "xcmp.gp", "xcmp.gn", "xcmp.sp_in", "xcmp.sn_in", "xrep.r75", "xrep.r55",
              "xrep.r50", "xrep.r45", "xrep.rlsw", "xrep.wa", "xrep.wb", "xrep.wt", "xrep.wbt"] + \
             ["xrep.rl%d" % k for k in range(1, 20) if k not in (9, 10, 11, 15)]


def settle_deck(env, netlist, codes, start, name):
    """One settling run at codes; start holds the slow nodes' values from the run before,
    or None for an operating point at codes."""
    vdd = env["vdd"]
    lines = deck_head("replica settling, %s" % name, env, netlist)
    lines += code_sources(codes, vdd)
    lines += [replica_line(), *zq_lines("resistor"), "vck ck_s 0 dc 0", "rck ck_s ck 1k", "cck ck 0 2f",
              "vswap swap 0 dc 0"] + ["vtrim%d trim%d 0 dc %g" % (i, i, vdd * (16 >> i & 1)) for i in range(5)]
    # The shunt gives the floating nodes of idle set legs a path, which stops their
    # drift from ending a run in a time-step failure. It leaks 35 pA from a node at 0.35 V.
    lines += ["xcmp VDD 0 out ref swap trim0 trim1 trim2 trim3 trim4 ck q comparator", "cq q 0 2f",
              SOLVER + " method=gear rshunt=1e10"]
    probes = " ".join("v(%s)" % node for node in SLOW_NODES)
    if start is None:
        lines += [".control", "set num_threads=1", "op", "echo state end", "print " + probes]
    else:
        for k in range(0, len(SLOW_NODES), 6):
            lines.append(".ic " + " ".join("v(%s)=%.9g" % (node, start[node]) for node in SLOW_NODES[k:k + 6]))
        lines += [".control", "set num_threads=1", "tran 20p %gn 0 300p" % SETTLE_NS,
                  "let held = v(xcmp.gp) - v(xcmp.gn)", "wrdata %s.txt held" % name,
                  "echo state end", "print " + " ".join("%s[length(%s)-1]" % (v, v) for v in
                                                        ("v(%s)" % node for node in SLOW_NODES))]
    lines += ["echo replica_settle_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_values(log):
    state = parse_states(log).get("end")
    if not state:
        raise BenchError("a settling run printed no end state")
    values = {}
    for key, value in state.items():
        node = re.match(r"v\((\S+?)\)(\[.*\])?$", key)
        if node:
            values[node.group(1)] = value
    missing = [node for node in SLOW_NODES if node.lower() not in values]
    if missing:
        raise BenchError("a settling run printed no %s" % ", ".join(missing))
    return {node: values[node.lower()] for node in SLOW_NODES}


def settling(t, v, tolerance):
    """Time until v stays within tolerance of its last value, and the time constant of
    a single exponential that takes the same time from the largest error down to the
    tolerance, in the units of t."""
    t, v = numpy.asarray(t, dtype=float), numpy.asarray(v, dtype=float)
    if len(t) < 10 or len(t) != len(v) or numpy.any(numpy.diff(t) <= 0):
        raise BenchError("not a waveform")
    if not tolerance > 0:
        raise BenchError("the tolerance must be positive")
    error = numpy.abs(v - v[-1])
    outside = numpy.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0, 0.0
    settle = float(t[outside[-1] + 1] - t[0])
    if settle >= 0.8 * (t[-1] - t[0]):
        raise BenchError("no settling within %g" % (t[-1] - t[0]))
    return settle, settle / math.log(error.max() / tolerance)


def worst_settling(steps):
    """Longest settling time and largest time constant over (settle, tau, label) steps."""
    if not steps:
        raise BenchError("no settling steps")
    return max(step[0] for step in steps), max(step[1] for step in steps)


def read_wave(path):
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise BenchError("%s holds no waveform" % path)
    return data[:, 0], data[:, 1]


def measure_settling(env, folder, base_netlist, tolerance, only=None):
    """Settling time and tail time constant in ns of every step, with its label. With
    only, the steps not named there are not simulated: the codes move on, and the next
    named step starts from an operating point at the codes reached."""
    results = []
    for kind, keep in SETTLE_SETS.items():
        netlist = pathlib.Path(folder) / ("replica_%s.spice" % kind)
        netlist.write_text(prune_replica(base_netlist, keep))
        codes = start_codes(0)
        values = None
        for k, (label, change) in enumerate(SETTLE_STEPS[kind], 1):
            wanted = only is None or label in only
            if wanted and values is None:
                log = run_deck(folder, "settle_%s_%d_start" % (kind, k),
                               settle_deck(env, netlist.name, codes, None, "start"), "replica_settle_done")
                values = last_values(log)
            codes = codes_with(codes, **change)
            if not wanted:
                values = None
                continue
            name = "settle_%s_%d" % (kind, k)
            log = run_deck(folder, name, settle_deck(env, netlist.name, codes, values, name), "replica_settle_done")
            values = last_values(log)
            t, v = read_wave(pathlib.Path(folder) / (name + ".txt"))
            settle, tau = settling(t * 1e9, v, tolerance)
            results.append((settle, tau, label))
    return results


# COMPARATOR
# The inputs come from sources behind equal resistors. A binary search on the input
# difference runs inside ngspice, one short transient a trial, each deciding on
# the first rising clock edge after its operating point.

CMP_SOURCE_OHM = 10e3        # about the ladder taps' impedance
CMP_EDGE_NS = 0.05
CMP_SPAN_V = 0.032
CMP_STEPS = 8
CMP_NARROW_V = 0.008         # span about an expected offset, same resolution in fewer steps
TRIM_STEP_GUESS_V = 0.0017   # 1.5 to 2.1 mV over the corners, so code 24 falls well inside the narrow span
CMP_TSTEP = "2p"             # ngspice loses the step after the clock edge with a longer one
FAST_CM_V = 0.25             # above it the latch splits to the rails well before q is read
CMP_PAUSES_NS = (0.1, 0.15)  # after the clock edge, where a trial ends if its latch has decided
# The calibration FSM raises cmp_ck on one ck1g edge and samples q into its synchronizer
# on the next, the edge that lowers cmp_ck again, so a decision has one cycle less the
# clock-to-output and setup times of the logic's flops.
STROBE_CYCLES = 1
CK1G_NS = 1.0


def comparator_head(env, title, cm, trim, swap, netlist=None):
    vdd = env["vdd"]
    lines = deck_head(title, env, netlist)
    lines += ["vcm cm 0 dc %g" % cm, "vd d 0 dc 0", "ep ps cm d 0 0.5", "en ns cm d 0 -0.5",
              "rp ps inp %g" % CMP_SOURCE_OHM, "rn ns inn %g" % CMP_SOURCE_OHM,
              "vswap swap 0 dc %g" % (swap * vdd)]
    lines += ["vtrim%d trim%d 0 dc %g" % (i, i, vdd * bit) for i, bit in enumerate(bits(trim, 5))]
    lines += ["xcmp VDD 0 inp inn swap trim0 trim1 trim2 trim3 trim4 ck q comparator", "cq q 0 2f"]
    # the hold latch starts in a set state, not at its metastable point
    lines += [".nodeset v(q)=0 v(xcmp.qb)=%g" % vdd, CMP_SOLVER]
    return lines


def read_ns(cm):
    """Time from the clock edge to reading q: a low common mode decides slowly."""
    return 0.25 if cm >= FAST_CM_V else 1.2


def offset_deck(env, cm, trim, swap=0, netlist=None, centre=0.0, span=CMP_SPAN_V, read=None):
    """With read, every trial reads q that long after the clock edge, as the logic does."""
    vdd = env["vdd"]
    early = read is None and cm >= FAST_CM_V
    read = read_ns(cm) if read is None else read
    lines = comparator_head(env, "comparator offset", cm, trim, swap, netlist)
    start = CMP_EDGE_NS
    lines += ["vck ck_s 0 pwl(0 0 %gn 0 %gn %g)" % (start, start + 0.02, vdd), "rck ck_s ck 1k",
              "cck ck 0 2f"]
    # with swap = 1 a larger inp - inn gives a 0, so the search runs the other way
    rising = "hi" if swap == 0 else "lo"
    falling = "lo" if swap == 0 else "hi"
    stop_ns = start + read + 0.02
    lines += [".control", "set num_threads=1", "let lo = %.9g" % (centre - span), "let hi = %.9g" % (centre + span),
              "let early = 0", "repeat %d" % search_steps(span), "let mid = (lo + hi) / 2", "alter vd dc = mid"]
    if early:
        lines += early_decision(vdd, stop_ns, start + read, [start + pause for pause in CMP_PAUSES_NS])
    else:
        lines += ["tran %s %gn" % (CMP_TSTEP, stop_ns), "meas tran qv find v(q) at=%gn" % (start + read)]
    lines += ["if qv > %g" % (vdd / 2), "let %s = mid" % rising, "else", "let %s = mid" % falling, "end",
              "destroy all", "end", "echo state search", "print lo hi early", "echo comparator_offset_done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def early_decision(vdd, stop_ns, read_ns_at, pauses_ns):
    """Control lines of one trial that leave its decision in qv, for a common mode
    above FAST_CM_V.

    The run pauses at each of pauses_ns. Where q is then within 0.2 VDD of a rail and
    the latch has split by more than 0.8 VDD the same way, the decision is taken there,
    because a regenerated latch holds it until the read time. A trial undecided at the
    last pause resumes and reads q at the read time. A pause puts a time point at its
    own time, so the steps after it differ slightly from those of a whole run."""
    check = ["let last = length(time) - 1", "let qv = v(q)[last]",
             "let split = v(xcmp.op)[last] - v(xcmp.on)[last]",
             "if time[last] < %.6e" % (read_ns_at * 1e-9),
             "if split < %g" % (-0.8 * vdd), "if qv > %g" % (0.8 * vdd), "let decided = 1", "end", "end",
             "if split > %g" % (0.8 * vdd), "if qv < %g" % (0.2 * vdd), "let decided = 1", "end", "end",
             "end"]
    lines = ["let decided = 0", "stop when time > %.6e" % (pauses_ns[0] * 1e-9), "tran %s %gn" % (CMP_TSTEP, stop_ns)]
    lines += check
    for pause in list(pauses_ns[1:]) + [None]:
        lines += ["if decided < 0.5", "if time[last] < %.6e" % ((stop_ns - 0.001) * 1e-9), "delete all"]
        if pause is not None:
            lines += ["stop when time > %.6e" % (pause * 1e-9)]
        lines += ["resume", "end"] + (check if pause is not None else []) + ["end"]
    return lines + ["if decided < 0.5", "meas tran qv find v(q) at=%gn" % read_ns_at, "end",
                    "let early = early + decided", "delete all"]


def on_grid(offset):
    """offset rounded to a bound of the whole search's final intervals. A narrow search
    about it then ends in the interval that the whole search would end in."""
    interval = 2 * CMP_SPAN_V / 2 ** CMP_STEPS
    return round(offset / interval) * interval


def search_steps(span):
    """Steps that bring a span down to the final interval of the whole search."""
    steps = CMP_STEPS - math.log2(CMP_SPAN_V / span)
    if steps != int(steps) or steps < 1:
        raise BenchError("a search span of %g V does not halve down from %g V" % (span, CMP_SPAN_V))
    return int(steps)


def run_offset(env, folder, name, cm, trim, swap=0, seed=None, expect=None, span=CMP_NARROW_V, read=None):
    """Offset in volts referred to inp (cmp_out = 1 when inp + offset > inn), so minus
    the input difference where the decision flips. With expect, the search first spans
    span about that offset, and runs again over the whole span if it ends at a bound."""
    if expect is not None:
        try:
            return search_offset(env, folder, name, cm, trim, swap, seed, -expect, span, read)
        except BenchError as error:
            if "outside the search span" not in str(error):
                raise
        name += "_whole"
    return search_offset(env, folder, name, cm, trim, swap, seed, 0.0, CMP_SPAN_V, read)


def search_offset(env, folder, name, cm, trim, swap, seed, centre, span, read=None):
    text = offset_deck(env, cm, trim, swap, centre=centre, span=span, read=read)
    if seed is not None:
        deck = pathlib.Path(folder) / (name + "_nominal.sp")
        deck.write_text(text)
        try:
            lines, _ = mismatch.flatten(deck, seed)
        except mismatch.NetlistError as error:
            raise BenchError(str(error))
        text = "\n".join(lines) + "\n"
    log = run_deck(folder, name, text, "comparator_offset_done")
    return offset_from_search(parse_states(log).get("search", {}), centre, span)


def offset_from_search(state, centre=0.0, span=CMP_SPAN_V):
    if "lo" not in state or "hi" not in state:
        raise BenchError("the offset search printed no bounds")
    low, high = state["lo"], state["hi"]
    if not high > low:
        raise BenchError("the offset search bounds are reversed")
    if min(abs(low - (centre - span)), abs(high - (centre + span))) < 1e-12:
        raise BenchError("the offset is outside the search span of %g V about %g V" % (span, -centre))
    return -(low + high) / 2


# Each decision deck clocks three pulses from 0.3 ns, as (period, high time) in ns. The
# reference clock is shorter than the logic's strobe. The low common-mode clock is held
# high for three strobes, so that a slow decision is measured instead of missed.
REFERENCE_CLOCK = (2.0, 0.8)
LOW_CM_CLOCK = (4.5, 3.0)
FIRST_EDGE_NS = 0.3
CLOCK_EDGE_NS = 0.02
INPUT_LEAD_NS = 1.0          # the input changes this long before the next rising edge
HOLD_TAIL_NS = 0.58          # q's level after the last decision


def clock_times(clock):
    """Measured rising edges, the end of the last pulse and the end of a run without recovery."""
    period, high = clock
    if not high > 0 or period - high < INPUT_LEAD_NS + 0.2:
        raise BenchError("a decision clock of %g ns period and %g ns high leaves no input step" % clock)
    edges = tuple(FIRST_EDGE_NS + k * period for k in (1, 2))
    release = edges[1] + high + CLOCK_EDGE_NS
    return edges, release, release + HOLD_TAIL_NS


def decision_deck(env, cm, source_ohm, stop_ns, clock=REFERENCE_CLOCK, input_v=1e-3):
    """Three decisions: inn wins, then inp, then inn again, each by input_v. The input
    changes while the clock is low, and the run tracks from the last decision until stop_ns."""
    vdd = env["vdd"]
    edges, _, _ = clock_times(clock)
    high = clock[1]
    steps = [edge - INPUT_LEAD_NS for edge in edges]
    drive = "pwl(0 %s %gn %s %gn %s %gn %s %gn %s)" % (
        -input_v, steps[0], -input_v, steps[0] + 0.05, input_v, steps[1], input_v, steps[1] + 0.05, -input_v)
    lines = comparator_head(env, "comparator decisions", cm, 16, 0)
    lines = [line.replace("vd d 0 dc 0", "vd d 0 " + drive)
             .replace("%g" % CMP_SOURCE_OHM, "%g" % source_ohm) for line in lines]
    # the clock stops after its third pulse
    points = ["0 0"]
    for start in (FIRST_EDGE_NS,) + edges:
        points += ["%gn 0" % start, "%gn %g" % (start + CLOCK_EDGE_NS, vdd), "%gn %g" % (start + high, vdd),
                   "%gn 0" % (start + high + CLOCK_EDGE_NS)]
    lines += ["vck ck_s 0 pwl(%s)" % " ".join(points), "rck ck_s ck 1k", "cck ck 0 2f",
              ".control", "set num_threads=1", "tran %s %gn" % (CMP_TSTEP, stop_ns),
              "let held = v(xcmp.gp) - v(xcmp.gn)", "wrdata decision.txt v(ck) v(q) held",
              "echo comparator_decision_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECISION_STOP_NS = 8.0
DECISION_EDGES_NS, RELEASE_NS, HOLD_STOP_NS = clock_times(REFERENCE_CLOCK)


def decision_figures(t, ck, q, held, vdd, tolerance, recovery=True, clock=REFERENCE_CLOCK):
    """Time from each measured clock edge to q crossing VDD/2 (rising then falling),
    q's extremes while the clock is low, and with recovery the held difference's
    recovery time after the last decision."""
    t, ck, q, held = [numpy.asarray(x, dtype=float) for x in (t, ck, q, held)]
    edges, release, _ = clock_times(clock)
    out = {}
    for edge, direction, key in zip(edges, (1, -1), ("rise_ns", "fall_ns")):
        clock_at = crossing_after(t, ck, vdd / 2, edge - 0.05, 1)
        flip = crossing_after(t, q, vdd / 2, edge - 0.05, direction)
        if clock_at is None or flip is None or flip > edge + clock[1]:
            raise BenchError("no decision after the clock edge at %g ns" % edge)
        out[key] = flip - clock_at
    low = ck < 0.1 * vdd
    holding = low & (t > edges[0] + 1.0)
    out["q_low_v"] = float(q[holding & (t > edges[1] + 1.0)].max())
    out["q_high_v"] = float(q[holding & (t < edges[1])].min())
    if recovery:
        after = t >= release
        out["recover_ns"], out["recover_tau_ns"] = settling(t[after], held[after], tolerance)
    return out


def crossing_after(t, v, level, start, direction):
    """First time after start where v crosses level going up (1) or down (-1)."""
    for k in range(len(t) - 1):
        if t[k] < start:
            continue
        if (v[k] - level) * direction < 0 <= (v[k + 1] - level) * direction:
            return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return None


def run_decision(env, folder, name, cm, tolerance, source_ohm=CMP_SOURCE_OHM, recovery=True,
                 clock=REFERENCE_CLOCK, input_v=1e-3):
    if recovery and clock != REFERENCE_CLOCK:
        raise BenchError("the recovery is measured on the reference clock only")
    stop_ns = DECISION_STOP_NS if recovery else clock_times(clock)[2]
    run_deck(folder, name, decision_deck(env, cm, source_ohm, stop_ns, clock, input_v), "comparator_decision_done")
    wave = pathlib.Path(folder) / (name + ".txt")
    (pathlib.Path(folder) / "decision.txt").rename(wave)
    try:
        data = numpy.loadtxt(wave)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read %s: %s" % (wave, error))
    if data.ndim != 2 or data.shape[1] < 6:
        raise BenchError("%s holds no waveform" % wave)
    return decision_figures(data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5], env["vdd"], tolerance, recovery,
                            clock)


# MISMATCH SEEDS
# Each seed flattens one path's deck at this corner's crossing codes and draws a
# threshold offset for every transistor instance in it. The element's conductance is
# taken against the same deck without draws.

def crossing_state(crossings, sel):
    codes = start_codes(sel)
    for set_name in ("o", "m"):
        found = crossings[set_name]
        for bus in ("zc", "bp", "bn"):
            if found[bus + "_code"] is None:
                raise BenchError("no %s crossing for the %s set" % (bus, "outer" if set_name == "o" else "middle"))
            codes["%s_%s" % (bus, set_name)] = found[bus + "_code"]
    return codes


def read_op(path):
    """Node voltages of an ASCII raw file holding one operating point."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (OSError, ValueError, StopIteration, IndexError) as error:
        raise BenchError("cannot read the operating point in %s (%s)" % (path, error))
    if len(values) != count:
        raise BenchError("%s holds %d of its %d values" % (path, len(values), count))
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def nodeset_lines(voltages, per_line=8):
    items = ["v(%s)=%.10g" % item for item in sorted(voltages.items())]
    return [".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def seed_conductances(env, folder, base_netlist, crossings, seeds):
    """{seed: {element: G}} with seed 0 for the nominal run.

    Every seed deck starts from the nominal operating point as its nodeset, which
    takes a few Newton steps in place of source stepping. A seed that does not
    converge from there runs again with the nominal deck's own start."""
    out = {seed: {} for seed in [0] + list(seeds)}
    for sel in (4, 5, 6, 7):
        netlist = pathlib.Path(folder) / ("replica_forced_sel%d.spice" % sel)
        netlist.write_text(prune_replica(base_netlist, FORCED_SETS[sel]))
        text = state_deck(env, sel, [("seed", crossing_state(crossings, sel))], netlist.name, True)
        nominal = pathlib.Path(folder) / ("seed_sel%d_nominal.sp" % sel)
        nominal.write_text(text)
        raw = "seed0_sel%d.raw" % sel
        start = text.replace("\nop\n", "\nset filetype=ascii\nop\nwrite %s all\n" % raw, 1)
        logs = {0: run_deck(folder, "seed0_sel%d" % sel, start, "replica_states_done")}
        nodesets = "\n".join(nodeset_lines(read_op(pathlib.Path(folder) / raw)))

        def seed_run(seed):
            try:
                lines, _ = mismatch.flatten(nominal, seed)
            except mismatch.NetlistError as error:
                raise BenchError(str(error))
            deck = "\n".join(lines) + "\n"
            name = "seed%d_sel%d" % (seed, sel)
            try:
                return run_once(folder, name, deck.replace(SOLVER, FALLBACK_SOLVER + "\n" + nodesets),
                                "replica_states_done")
            except BenchError as error:
                if "operating point" not in str(error):
                    raise
                return run_deck(folder, name + "_start", deck, "replica_states_done")

        logs.update(zip(seeds, side_by_side(seed_run, seeds)))
        for seed, log in logs.items():
            state = parse_states(log).get("seed")
            if state is None:
                raise BenchError("seed %d, sel %d printed no state" % (seed, sel))
            for name, value in element_conductances(state, sel, env["vdd"], env["rscale"]).items():
                out[seed][name] = value["g"]
    return out


def read_table(path):
    """Lines of a replica.tab without its seeds, and its grids over every code, between
    the table's fine codes as the model interpolates, and its references."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    lines, grids, refs, vdd = [], {}, {}, None
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] == "seed":
            continue
        lines.append(line)
        try:
            if fields[:1] == ["g"] and len(fields) == 5 and fields[1] in ELEMENTS:
                grids.setdefault(fields[1], numpy.full((32, 64), numpy.nan))[int(fields[2]), int(fields[3])] = \
                    float(fields[4])
            elif fields[:1] == ["ref"] and len(fields) == 3:
                refs[int(fields[1])] = float(fields[2])
            elif fields[:1] == ["vdd"] and len(fields) == 2:
                vdd = float(fields[1])
        except (ValueError, IndexError):
            raise BenchError("%s: cannot read %r" % (path, line))
    whole = {}
    for name, grid in grids.items():
        held = [fine for fine in range(64) if not numpy.isnan(grid[:, fine]).all()]
        if not held or held[0] != 0 or held[-1] != 63 or numpy.isnan(grid[:, held]).any():
            break
        whole[name] = numpy.array([numpy.interp(numpy.arange(64), held, row[held]) for row in grid])
    if vdd is None or sorted(whole) != sorted(ELEMENTS) or sorted(refs) != list(range(1, 8)):
        raise BenchError("%s does not hold vdd, every reference and a whole grid of every element" % path)
    return lines, whole, refs, vdd


# TABLE

def fine_step_v(grids, crossings, vdd):
    """Node change for one fine code at each path's crossing codes."""
    steps = {}
    for set_name, up_sel, down_sel in (("o", 4, 5), ("m", 6, 7)):
        found = crossings[set_name]
        zc, bp, bn = found["zc_code"], found["bp_code"], found["bn_code"]
        up = min(bp, 62)
        down = min(bn, 62)
        steps[up_sel] = abs(path_node(grids, up_sel, zc, up + 1, 0, vdd) - path_node(grids, up_sel, zc, up, 0, vdd))
        steps[down_sel] = abs(path_node(grids, down_sel, zc, bp, down + 1, vdd) -
                              path_node(grids, down_sel, zc, bp, down, vdd))
    return steps


# Every zc, and every eighth fine code with the last. A set's conductance is linear in
# the fine code, so the model's interpolation between these strays by under 1e-4 of G,
# a twentieth of a fine code.
TABLE_FINE_CODES = list(range(0, 64, 8)) + [63]


def table_lines(corner, vdd, refs, grids, settle_ns, tau_ns, offset_v, step_v, seeds):
    lines = ["# replica and comparator, %s, transistors (schematic), calibration bench" % corner,
             "# zq in the bench is %g ohm behind %g ohm of package" % (ZQ_OHM, PACKAGE_OHM),
             "vdd %.3f" % vdd, "zq_ohm %g" % ZQ_OHM, "sigma_vth_mv %g" % mismatch.SIGMA_MV]
    lines += ["ref %d %.6f" % (sel, refs[sel]) for sel in range(1, 8)]
    lines += ["path %d %s" % (sel, " ".join(PATHS[sel])) for sel in range(2, 8)]
    lines += ["settle_ns %.3f" % settle_ns, "tau_ns %.3f" % tau_ns,
              "cmp_offset_v %.6f  cmp_trim_step_v %.6f" % (offset_v, step_v)]
    for name in ELEMENTS:
        grid = grids[name]
        lines += ["g %s %d %d %.6e" % (name, zc, fine, grid[zc, fine])
                  for zc in range(grid.shape[0]) for fine in TABLE_FINE_CODES]
    return lines + seed_lines(seeds)


def seed_lines(seeds):
    lines = []
    for seed in sorted(seeds):
        entry = seeds[seed]
        scales = " ".join("g_scale %s %.6f" % (name, entry["g_scale"][name]) for name in ELEMENTS)
        lines.append("seed %d cmp_offset_v %.6f %s" % (seed, entry["cmp_offset_v"], scales))
    return lines


def tables(env, folder, part="all", bench=False):
    """Measures what replica.tab holds, writes it to folder and returns the figures.

    The nominal part writes the table without seeds. The seeds part adds the seed
    lines to the nominal table already in folder. The bench also takes the check
    codes, the three window cases and every settling step."""
    folder = pathlib.Path(folder)
    vdd = env["vdd"]
    try:
        base = pathlib.Path(env["netlist"]).read_text()
    except OSError as error:
        raise BenchError("cannot read the netlist: %s" % error)
    result = {"seeds": {}}
    if part in ("nominal", "all"):
        result.update(nominal_tables(env, folder, base, bench))
    if part in ("seeds", "all"):
        lines, grids, refs, table_vdd = read_table(folder / "replica.tab")
        if abs(table_vdd - vdd) > 1e-6:
            raise BenchError("replica.tab was taken at %g V, not %g V" % (table_vdd, vdd))
        crossings = crossing_codes(grids, refs, vdd)
        cm = refs[5] * vdd
        nominal = [line.split() for line in lines if line.split()[:1] == ["cmp_offset_v"]]
        try:
            offset = float(nominal[0][1])
        except (IndexError, ValueError):
            raise BenchError("replica.tab gives no nominal cmp_offset_v")
        conductance = seed_conductances(env, folder, base, crossings, SEEDS)
        offsets = side_by_side(lambda seed: run_offset(env, folder, "offset_seed%d" % seed, cm, 16, seed=seed,
                                                       expect=offset, span=SEED_SPAN_V), SEEDS)
        entries = {}
        for seed, seed_offset in zip(SEEDS, offsets):
            entries[seed] = {"cmp_offset_v": seed_offset,
                             "g_scale": {name: conductance[seed][name] / conductance[0][name] for name in ELEMENTS}}
        result["seeds"] = entries
        (folder / "replica.tab").write_text("\n".join(lines + seed_lines(entries)) + "\n")
    return result


def nominal_tables(env, folder, base, bench):
    vdd = env["vdd"]
    result = {}

    # GRIDS, CROSSINGS AND REFERENCES
    grids, checks, refs = measure_grids(env, folder, base, checks=bench)
    refs[1] = refs[5]
    crossings = crossing_codes(grids, refs, vdd)
    result.update(grids=grids, checks=checks, crossings=crossings, refs=refs)

    # WINDOW CASES
    if bench:
        netlist = folder / "replica_zq.spice"
        netlist.write_text(prune_replica(base, PATH_SETS[4]))
        windows = {}
        for kind in ("resistor", "open", "short"):
            log = run_deck(folder, "window_" + kind, window_deck(env, netlist.name, kind), "replica_window_done")
            windows[kind] = window_figures(parse_states(log), vdd)
        result["windows"] = windows

    # SETTLING
    tolerance = 0.5 * min(fine_step_v(grids, crossings, vdd).values())
    steps = measure_settling(env, folder, base, tolerance, None if bench else SETTLE_TABLE_STEPS)
    cm = refs[5] * vdd
    recovery = run_decision(env, folder, "decisions_ref", cm, tolerance)
    steps.append((recovery["recover_ns"], recovery["recover_tau_ns"], "comparator recovery after a decision"))
    settle_ns, tau_ns = worst_settling(steps)
    result.update(tolerance_v=tolerance, settle_steps=steps, settle_ns=settle_ns, tau_ns=tau_ns, decisions=recovery)

    # COMPARATOR
    offsets = {16: run_offset(env, folder, "offset_trim16", cm, 16)}
    offsets[24] = run_offset(env, folder, "offset_trim24", cm, 24, expect=on_grid(offsets[16] + 8 * TRIM_STEP_GUESS_V))
    offsets[8] = run_offset(env, folder, "offset_trim8", cm, 8, expect=2 * offsets[16] - offsets[24])
    step = (offsets[24] - offsets[8]) / 16
    if not step > 0:
        raise BenchError("the trim step is not positive (%g V)" % step)
    result.update(cmp_cm_v=cm, cmp_offset_v=offsets[16], cmp_trim_step_v=step)

    lines = table_lines(env["corner"], vdd, refs, grids, settle_ns, tau_ns, offsets[16], step, {})
    (pathlib.Path(folder) / "replica.tab").write_text("\n".join(lines) + "\n")
    return result


# BENCH
# Beyond the table: the node of each path against its codes with zq in place, the
# whole replica against the pruned one, and the comparator over its common mode.

def node_points(env, folder, base, crossings):
    """Node, reference, comparator input and comparator common mode of each path at the
    ends of each code range, zq in place."""
    points = {}
    for sel in (4, 5, 6, 7):
        set_name = "o" if sel in (4, 5) else "m"
        found = crossings[set_name]
        codes = crossing_state(crossings, sel) if found["zc_code"] is not None else start_codes(sel)
        zc, fine_bus = "zc_" + set_name, ("bp_" if sel in (4, 6) else "bn_") + set_name
        if sel in (4, 6):
            states = [("zc0", codes_with(codes, **{zc: 0, fine_bus: RESET["fine"]})),
                      ("zc31", codes_with(codes, **{zc: 31, fine_bus: RESET["fine"]})),
                      ("fine0", codes_with(codes, **{fine_bus: 0})),
                      ("fine63", codes_with(codes, **{fine_bus: 63}))]
        else:
            states = [("fine0", codes_with(codes, **{fine_bus: 0})), ("fine63", codes_with(codes, **{fine_bus: 63}))]
        states += [("found", codes), ("start", start_codes(sel))]
        netlist = pathlib.Path(folder) / ("replica_sel%d.spice" % sel)
        netlist.write_text(prune_replica(base, PATH_SETS[sel]))
        log = run_deck(folder, "nodes_sel%d" % sel, state_deck(env, sel, states, netlist.name, False),
                       "replica_states_done")
        found_states = parse_states(log)
        for label, _ in states:
            state = found_states.get(label)
            if state is None:
                raise BenchError("sel %d: no state %s" % (sel, label))
            node = vector(state, PATH_NODE[sel], label)
            reference = vector(state, "ref" if sel in (4, 6) else "out", label)
            out, ref = vector(state, "out", label), vector(state, "ref", label)
            points[(sel, label)] = (node, reference, out - ref, (out + ref) / 2)
    return points


def sense_errors(points):
    """Paths whose comparator input has the wrong sign at a fine-code end: the input must
    be positive (cmp_out = 1, element stronger than its target) where the element is
    strongest, bp = 63 for a pull-up and bn = 0 for a pull-down."""
    errors = 0
    for sel in (4, 5, 6, 7):
        strong, weak = ("fine63", "fine0") if sel in (4, 6) else ("fine0", "fine63")
        errors += int(points[(sel, strong)][2] <= 0) + int(points[(sel, weak)][2] >= 0)
    return errors


def comparisons(points, windows, trim_v, vdd):
    """(label, zq, common mode, input) of every comparison that calibration makes: the
    offset trim with both inputs on one tap, the window checks with zq in place, open
    and shorted, and each path at its start and found codes and its code range ends."""
    found = [("trim", "resistor", trim_v, 0.0)]
    for kind in ("resistor", "open", "short"):
        window = windows.get(kind)
        if window is None:
            raise BenchError("no window check with zq %s" % kind)
        found += [("sel2", kind, window["low_cm_v"], window["low_input_v"]),
                  ("sel3", kind, window["high_cm_v"], window["high_input_v"])]
    for (sel, label), point in sorted(points.items()):
        found.append(("sel%d %s" % (sel, label), "resistor", point[3], point[2]))
    for label, kind, cm, difference in found:
        if not (math.isfinite(cm) and math.isfinite(difference) and 0 < cm < vdd and abs(difference) < vdd):
            raise BenchError("comparison %s with zq %s has common mode %g V and input %g V" %
                             (label, kind, cm, difference))
    return found


def lowest_comparison(found, kinds):
    """The comparison of lowest common mode among those with zq of the given kinds."""
    chosen = [entry for entry in found if entry[1] in kinds]
    if not chosen:
        raise BenchError("no comparison with zq %s" % " or ".join(kinds))
    return min(chosen, key=lambda entry: entry[2])


def whole_replica(env, folder):
    """Supply current and path node of the whole replica at the start codes, each sel."""
    states = [("sel%d" % sel, start_codes(sel)) for sel in (0, 4, 5, 6, 7)]
    vdd = env["vdd"]
    lines = deck_head("whole replica", env)
    lines += code_sources(states[0][1], vdd) + [replica_line()] + zq_lines("resistor") + [SOLVER]
    lines += [".control", "set num_threads=1"]
    previous = code_values(states[0][1], vdd)
    for label, codes in states:
        values = code_values(codes, vdd)
        lines += ["alter v%s dc = %g" % (pin, value) for pin, value in values.items() if value != previous[pin]]
        previous = values
        lines += ["op", "echo state %s" % label, "print i(vdd) v(zq) v(xrep.cmo) v(xrep.cmm)"]
    lines += ["echo replica_states_done", ".endc", ".end"]
    return parse_states(run_deck(folder, "whole", "\n".join(lines) + "\n", "replica_states_done"))


def bench(env, folder):
    figures = []

    def figure(name, value):
        if value is None or not math.isfinite(value):
            raise BenchError("%s could not be measured" % name)
        figures.append("%s = %.6g" % (name, value + 0.0))
        print(figures[-1], flush=True)

    result = tables(env, folder, "nominal", bench=True)
    vdd = env["vdd"]
    base = pathlib.Path(env["netlist"]).read_text()

    # CROSSINGS
    for set_name, label in (("o", "outer"), ("m", "middle")):
        for bus in ("zc", "bp", "bn"):
            figure("%s_%s_crossing" % (label, bus), result["crossings"][set_name][bus])
    figure("crossing_margin_codes", crossing_margin(result["crossings"]))
    figure("replica_grid_error_pct", 100 * max(result["checks"].values()))
    for sel in range(1, 8):
        figure("ref%d_fraction" % sel, result["refs"][sel])

    # NODE AGAINST CODES
    points = node_points(env, folder, base, result["crossings"])
    outside = 0
    for (sel, label), (node, reference, _, _) in sorted(points.items()):
        figure("sel%d_%s_node_v" % (sel, label), node)
        figure("sel%d_%s_ref_v" % (sel, label), reference)
    for sel, pairs in ((4, ("zc0", "zc31")), (4, ("fine0", "fine63")), (5, ("fine0", "fine63")),
                       (6, ("zc0", "zc31")), (6, ("fine0", "fine63")), (7, ("fine0", "fine63"))):
        low, high = [points[(sel, label)][0] - points[(sel, label)][1] for label in pairs]
        outside += int(low * high > 0)
    figure("paths_not_crossing", outside)
    figure("sense_errors", sense_errors(points))

    # WHOLE REPLICA
    whole = whole_replica(env, folder)
    figure("replica_idle_ua", -1e6 * whole["sel0"]["i(vdd)"])
    for sel in (4, 5, 6, 7):
        figure("replica_sel%d_ma" % sel, -1e3 * whole["sel%d" % sel]["i(vdd)"])
    nodes = {4: "v(zq)", 5: "v(xrep.cmo)", 6: "v(zq)", 7: "v(xrep.cmm)"}
    figure("replica_prune_error_uv", 1e6 * max(abs(whole["sel%d" % sel][nodes[sel]] - points[(sel, "start")][0])
                                                for sel in (4, 5, 6, 7)))

    # ZQ WINDOW
    for kind, name in (("resistor", "zq"), ("open", "zq_open"), ("short", "zq_short")):
        found = result["windows"][kind]
        figure("%s_node_v" % name, found["node_v"])
        figure("%s_sel2_input_mv" % name, 1e3 * found["low_input_v"])
        figure("%s_sel3_input_mv" % name, 1e3 * found["high_input_v"])
    figure("window_low_v", result["windows"]["resistor"]["low_v"])
    figure("window_high_v", result["windows"]["resistor"]["high_v"])
    figure("window_wrong_decisions", window_wrong(result["windows"]))

    # SETTLING
    for settle, tau, label in result["settle_steps"]:
        print("settle %.3f ns, tau %.3f ns: %s" % (settle, tau, label))
    figure("settle_tolerance_uv", 1e6 * result["tolerance_v"])
    figure("settle_ns", result["settle_ns"])
    figure("tau_ns", result["tau_ns"])
    figure("cal_wait_cycles", cal_wait(result["settle_ns"]))

    # COMPARATOR
    cm = result["cmp_cm_v"]
    figure("cmp_offset_mv", 1e3 * result["cmp_offset_v"])
    figure("cmp_trim_step_mv", 1e3 * result["cmp_trim_step_v"])
    offset = result["cmp_offset_v"]
    figure("cmp_offset_swapped_mv", 1e3 * run_offset(env, folder, "offset_swapped", cm, 16, swap=1, expect=-offset))
    high_cm = run_offset(env, folder, "offset_cm060_16", 0.6, 16, expect=offset)
    figure("cmp_offset_cm060_mv", 1e3 * high_cm)
    figure("cmp_trim_step_cm060_mv", 1e3 * (run_offset(env, folder, "offset_cm060_24", 0.6, 24) - high_cm) / 8)
    figure("cmp_decision_ref_rise_ns", result["decisions"]["rise_ns"])
    figure("cmp_decision_ref_fall_ns", result["decisions"]["fall_ns"])

    # LOWEST COMMON MODE
    # With zq in place the decision is taken at 1 mV, the worst input at any common mode.
    # With zq open or shorted the window checks compare nodes far apart, so the lowest of
    # them is decided at its own input.
    compared = comparisons(points, result["windows"], result["refs"][1] * vdd, vdd)
    low = lowest_comparison(compared, ("resistor",))
    fault = lowest_comparison(compared, ("open", "short"))
    low_cm = run_decision(env, folder, "decisions_low_cm", low[2], result["tolerance_v"], recovery=False,
                          clock=LOW_CM_CLOCK)
    fault_cm = run_decision(env, folder, "decisions_zq_fault", fault[2], result["tolerance_v"], recovery=False,
                            clock=LOW_CM_CLOCK, input_v=abs(fault[3]))
    print("lowest common mode: %s with zq in place, %s with zq %s" % (low[0], fault[0], fault[1]))
    # The offset at code 16 moves by under a millivolt with the common mode, and the trim step
    # at r50 puts code 24 inside the narrow span. q is read when the logic samples it.
    strobe_ns = STROBE_CYCLES * CK1G_NS
    low_offset = run_offset(env, folder, "offset_low_cm_16", low[2], 16, expect=offset, read=strobe_ns)
    high_offset = run_offset(env, folder, "offset_low_cm_24", low[2], 24,
                             expect=low_offset + 8 * result["cmp_trim_step_v"], read=strobe_ns)
    decision = max(low_cm["rise_ns"], low_cm["fall_ns"])
    figure("cmp_low_cm_v", low[2])
    figure("cmp_decision_low_cm_rise_ns", low_cm["rise_ns"])
    figure("cmp_decision_low_cm_fall_ns", low_cm["fall_ns"])
    figure("cmp_decision_low_cm_ns", decision)
    figure("cmp_strobe_ns", strobe_ns)
    figure("cmp_low_cm_margin_ns", strobe_ns - decision)
    figure("cmp_offset_low_cm_mv", 1e3 * low_offset)
    figure("cmp_trim_step_low_cm_mv", 1e3 * (high_offset - low_offset) / 8)
    figure("cmp_zq_fault_cm_v", fault[2])
    figure("cmp_zq_fault_input_mv", 1e3 * fault[3])
    figure("cmp_decision_zq_fault_ns", max(fault_cm["rise_ns"], fault_cm["fall_ns"]))
    figure("cmp_q_low_v", max(low_cm["q_low_v"], fault_cm["q_low_v"], result["decisions"]["q_low_v"]))
    figure("cmp_q_high_v", min(low_cm["q_high_v"], fault_cm["q_high_v"], result["decisions"]["q_high_v"]))
    figure("cmp_recover_ns", result["decisions"]["recover_ns"])
    return figures


def cal_wait(settle_ns, margin=2.0):
    """ck1g cycles of 1 ns to wait after a code or cal_sel step: the settling time with a
    margin for the edges that the settling runs leave out."""
    return int(math.ceil(margin * settle_ns))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["bench", "tables"])
    parser.add_argument("folder", nargs="?", default=".")
    parser.add_argument("--part", choices=["nominal", "seeds", "all"], default="all",
                        help="tables: the nominal table, the seeds added to it, or both")
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = pathlib.Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        if args.command == "tables":
            result = tables(env, folder, args.part)
            print("sigma_vth_mv = %g" % mismatch.SIGMA_MV)
            print("mismatch_seeds = %d" % len(result["seeds"]))
            if "settle_ns" in result:
                print("settle_ns = %.3f" % result["settle_ns"])
            print("wrote %s" % (folder / "replica.tab"))
        else:
            bench(env, folder)
    except (BenchError, mismatch.NetlistError) as error:
        print("calibration bench: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
