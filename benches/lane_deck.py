#!/usr/bin/env python3
"""Writes the lane decks: the logic's recorded words through kit flip-flops into the slice, pads, channel and modulator load."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lanemeasure import GRAY, check_prbs7, load_wave, load_words, mean_current, symbols_from_words  # noqa: E402

UI = 62.5e-12
WORD = 8 * UI
CLOCK_START = 100e-12          # first rising edge of ck0
CLOCK_EDGE = 20e-12            # 0-100 % of the bench clock edges
DATA_EDGE = 15e-12
# Word changes are placed for a flip-flop clock 140 ps after ck0. Since ck2g is divided from
# ck270 the clock comes about 62 ps earlier, which moves every change that much toward the
# edge after it and leaves about 190 ps of setup.
CHAIN_DELAY = 140e-12
PREAMBLE = (0x0F, 0x47)        # the first word of PRBS7, held through the operating point
PREAMBLE_END = 40e-12
LEAD_WORDS = 1                 # words sent ahead of each run's checked symbols
CHECKED = 127
RUNS = 2
MAX_LATENCY = 1.15e-9          # latency search range; the lane measures 0.93 to 1.03 ns
MAX_STEP = 2.25e-12            # within 1 mV of a 2 ps step on the far-pad samples at every corner
OP_STOP = 1e-12                # end of the shared operating point's run, before any edge
ZQ_OHM = 150.0                 # zq resistor and package, as the calibration bench
PACKAGE_OHM = 0.1
CMP_TRIM = 16                  # no added offset
# Gmin stepping fails on the shared operating point at every corner and start state, and
# the source stepping that ngspice tries last gives the solution, so that deck starts there.
OP_OPTIONS = ".options noopiter gminsteps=0"

# Package and bump model of each supply rail, flip-chip: package planes, vias and ball
# in series with the slice's share of bumps. With the slice's 1.2 nF of decoupling the
# loop (both rails, 0.6 nH) resonates near 190 MHz, and sqrt(L/C) is 0.71 ohm.
RAIL_OHM = 0.05
RAIL_HENRY = 0.3e-9
START_STEP = 25e-12            # points of the start load
START_SMOOTH = 4 * UI          # one clock period, over which the start load is averaged
START_FADE = 4 * UI            # the start load falls to zero over this, ending at the window

# The running mean current comes from a short deck that sends a de Bruijn sequence of the
# four levels (every ordered pair of symbols once in 16), so one cycle of it weighs every
# transition as PRBS7 nearly does. The window is one cycle of the symbols that pass the
# driver MEAN_LATENCY after launch, and the pattern runs 4 symbols ahead of it and 12
# after, which covers the slice's latency at every corner.
MEAN_PATTERN = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3)
MEAN_WINDOW = (4, 20)          # symbols of the mean deck whose current is averaged
MEAN_LATENCY = 0.85e-9         # launch to driver
MEAN_STEP = 2e-12

CODE_PORTS = {
    "zc_o": ("zo", 5), "zc_m": ("zm", 5),
    "bp_o": ("bpo", 6), "bn_o": ("bno", 6), "bp_m": ("bpm", 6), "bn_m": ("bnm", 6),
    "c10": ("c10_", 5), "c01": ("c01_", 5), "ffe": ("f", 3),
}
REPLICA_CODES = ("zc_o", "zc_m", "bp_o", "bn_o", "bp_m", "bn_m")
KIT_CELLS = ("DFFHQNx1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L")


@dataclasses.dataclass
class Part:
    """Words that one run sends, and the stretch of them that it checks."""
    first_word: int            # index into the recorded words
    words: list
    checked: tuple             # symbols START:STOP of this run, STOP excluded


# CODES AND WORDS

def read_codes(path):
    codes = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in CODE_PORTS or name in codes or not value.strip().isdigit():
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        codes[name] = int(value)
    if missing := set(CODE_PORTS) - set(codes):
        raise ValueError(f"{path}: no code for {', '.join(sorted(missing))}")
    for name, (_, width) in CODE_PORTS.items():
        if codes[name] >= 1 << width:
            raise ValueError(f"{path}: {name} = {codes[name]} does not fit {width} bits")
    return codes


def code_bits(codes):
    for name, (port, width) in CODE_PORTS.items():
        for bit in range(width):
            yield f"{port}{bit}", (codes[name] >> bit) & 1


def read_words(path):
    """Recorded words, checked to carry PRBS7 from its first bit."""
    words = load_words(path)
    try:
        check_prbs7(symbols_from_words(words))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return words


# NETLIST

@dataclasses.dataclass
class Subcircuit:
    header: str
    body: list                 # element and comment lines, continuations joined

    @property
    def ports(self):
        return [word for word in self.header.split()[2:] if "=" not in word]


@dataclasses.dataclass
class Netlist:
    cards: list                # top-level lines, and ("subckt", name) in their place
    subcircuits: dict          # by lower-case name

    def ports(self, name):
        part = self.subcircuits.get(name.lower())
        if part is None:
            raise ValueError(f"the netlist has no .subckt {name}")
        return part.ports

    def text(self):
        lines = []
        for card in self.cards:
            if isinstance(card, tuple):
                part = self.subcircuits[card[1]]
                lines += [part.header, *part.body, ".ends", ""]
            else:
                lines.append(card)
        return "\n".join(lines) + "\n"


def _words(line):
    """Fields of an element line without its $ comment."""
    return re.split(r"\s\$", line, maxsplit=1)[0].split()


def read_netlist(text):
    """Subcircuits and other cards. A repeated .subckt keeps its first definition, as ngspice does."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    cards, subcircuits, current = [], {}, None
    for line in joined:
        first = line.split()[0].lower() if line.split() else ""
        if first == ".subckt":
            if current is not None:
                raise ValueError(f"a .subckt inside .subckt {current.header.split()[1]}")
            current = Subcircuit(line, [])
        elif first.startswith(".ends"):
            if current is None:
                raise ValueError("an .ends without its .subckt")
            name = current.header.split()[1].lower()
            if name not in subcircuits:
                subcircuits[name] = current
                cards.append(("subckt", name))
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            cards.append(line)
    if current is not None:
        raise ValueError(f".subckt {current.header.split()[1]} has no .ends")
    return Netlist(cards, subcircuits)


def _multiplied(line, factor):
    """The element line with its multiplier m times factor, or None if it has none that can be scaled."""
    fields = _words(line)
    for index, field in enumerate(fields):
        name, equals, value = field.partition("=")
        if equals and name.lower() == "m":
            try:
                old = float(value)
            except ValueError:
                return None
            fields[index] = f"m={old * factor:g}"
            return " ".join(fields)
    return " ".join(fields + [f"m={factor}"])


def _scaled(netlist, name, factor, made):
    """Name of a copy of subcircuit name with every element factor times in parallel, or None.

    FinFETs, resistors and capacitors take ngspice's instance multiplier, and a
    subcircuit in it takes a scaled copy of its own. A source or any other element
    cannot be scaled this way, so a subcircuit that holds one is left alone.
    """
    key = (name.lower(), factor)
    if key in made:
        return made[key]
    part = netlist.subcircuits.get(name.lower())
    if part is None:
        return None
    body = []
    for line in part.body:
        fields = _words(line)
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            body.append(line)
            continue
        kind = fields[0][0].lower()
        if kind in "nmrc":
            scaled = _multiplied(line, factor)
        elif kind == "x" and not any("=" in field for field in fields):
            child = _scaled(netlist, fields[-1], factor, made)
            scaled = child and " ".join(fields[:-1] + [child])
        else:
            scaled = None
        if scaled is None:
            made[key] = None
            return None
        body.append(scaled)
    copy = f"{name}_par{factor}"
    header = part.header.split()
    netlist.subcircuits[copy.lower()] = Subcircuit(" ".join([header[0], copy, *header[2:]]), body)
    netlist.cards.append(("subckt", copy.lower()))
    made[key] = copy
    return copy


def merge_parallel(netlist):
    """Replaces identical subcircuit instances on the same nodes by one scaled instance.

    Such instances are copies of one circuit in parallel, so without mismatch they
    carry the same state, and one copy with every element multiplied gives the same
    node voltages and supply current for a fraction of the device evaluations.
    Returns the number of instances taken out.
    """
    made, removed = {}, 0
    for name in list(netlist.subcircuits):
        part = netlist.subcircuits[name]
        groups = {}
        for index, line in enumerate(part.body):
            fields = _words(line)
            if fields and fields[0][0].lower() == "x" and not any("=" in field for field in fields):
                groups.setdefault((fields[-1].lower(), tuple(fields[1:-1])), []).append(index)
        dropped = set()
        for (child, _), members in groups.items():
            if len(members) < 2:
                continue
            copy = _scaled(netlist, child, len(members), made)
            if copy is None:
                continue
            fields = _words(part.body[members[0]])
            part.body[members[0]] = " ".join(fields[:-1] + [copy])
            dropped.update(members[1:])
        part.body = [line for index, line in enumerate(part.body) if index not in dropped]
        removed += len(dropped)
    return removed


CAPACITOR = re.compile(r"(\S+)\s+(\S+)\s+(\S+)\s+(\{[^}]*\}|\S+)\s*(.*)")


def merge_capacitors(netlist):
    """Replaces the capacitors of a subcircuit that share both nodes by one of their summed value.

    Linear capacitors in parallel are exactly one capacitor, and ngspice loads each
    element at every iteration. A capacitor with any parameter but m is left alone.
    Returns the number of capacitors taken out.
    """
    removed = 0
    for part in netlist.subcircuits.values():
        merged, body = {}, []
        for line in part.body:
            text = re.split(r"\s\$", line, maxsplit=1)[0].strip()
            match = CAPACITOR.fullmatch(text) if text[:1] in "cC" else None
            fields = match.group(5).split() if match else []
            if not match or any(field.partition("=")[0].lower() != "m" for field in fields):
                body.append(line)
                continue
            name, first, second, value = match.group(1, 2, 3, 4)
            factors = [field.partition("=")[2] for field in fields]
            term = "(" + value.strip("{}") + ")" + "".join("*" + factor for factor in factors if factor != "1")
            pair = tuple(sorted((first.lower(), second.lower())))
            if pair in merged:
                merged[pair][1].append(term)
                removed += 1
            else:
                merged[pair] = (len(body), [term])
                body.append(f"{name} {first} {second}")
        for index, terms in merged.values():
            body[index] += " {" + "+".join(terms) + "}"
        part.body = body
    return removed


def count_devices(subcircuits, top_lines):
    """FinFETs that ngspice evaluates for the given top-level element lines."""
    memo = {}

    def inside(name):
        key = name.lower()
        if key not in memo:
            memo[key] = 0
            part = subcircuits.get(key)
            for line in part.body if part else []:
                memo[key] += _count(_words(line))
        return memo[key]

    def _count(fields):
        if not fields or fields[0][0] in "*.":
            return 0
        kind = fields[0][0].lower()
        if kind == "n":
            return 1
        if kind == "x":
            return inside([field for field in fields if "=" not in field][-1])
        return 0

    return sum(_count(_words(line)) for line in top_lines)


def instance(netlist, name, cell, nodes):
    """An instance line of cell with its ports connected by name, in the order of its definition."""
    ports = netlist.ports(cell)
    wanted = {port.lower(): node for port, node in nodes.items()}
    if sorted(port.lower() for port in ports) != sorted(wanted):
        raise ValueError(f"{cell} has ports {' '.join(ports)}, the lane connects {' '.join(nodes)}")
    return " ".join([name] + [wanted[port.lower()] for port in ports] + [cell])


# SPLIT

def split(words, symbols=CHECKED, runs=RUNS, lead=LEAD_WORDS):
    """Parts of the recorded words for runs that together check symbols 8 * lead on, each once.

    Every run starts on a word boundary with lead words ahead of its checked symbols, and
    sends the word that follows its last checked symbol, whose first symbol closes that
    symbol's eye.
    """
    if not 0 < symbols <= 127:
        raise ValueError(f"checked symbols must be 1 to 127, one PRBS7 period, not {symbols}")
    if runs < 1 or lead < 1:
        raise ValueError(f"runs ({runs}) and lead words ({lead}) must be at least 1")
    words_checked = -(-symbols // 8)
    if words_checked < runs:
        raise ValueError(f"{symbols} symbols do not fill {runs} runs of whole words")
    begin, end = 8 * lead, 8 * lead + symbols
    parts = []
    start = begin
    for run in range(runs):
        share = words_checked // runs + (run < words_checked % runs)
        stop = min(start + 8 * share, end)
        first_word = start // 8 - lead
        last_word = stop // 8
        if last_word >= len(words):
            raise ValueError(f"{len(words)} recorded words, the runs need {last_word + 1}")
        parts.append(Part(first_word, words[first_word:last_word + 1], (start - 8 * first_word, stop - 8 * first_word)))
        start = stop
    return parts


# DECK

def pwl(times_values):
    points = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in times_values)
    return f"pwl({points})"


def source_pwl(preamble, bits, first):
    """The preamble level through the operating point, then a level per word from first on."""
    points = [(0.0, f"{{{preamble}*vdd}}")]
    held = preamble
    changes = [(PREAMBLE_END, bits[0])] + [(first + n * WORD, bit) for n, bit in enumerate(bits) if n]
    for at, bit in changes:
        if bit != held:
            points += [(at, f"{{{held}*vdd}}"), (at + DATA_EDGE, f"{{{bit}*vdd}}")]
            held = bit
    return pwl(points)


def launch_time(parity):
    """Start of word 0's window, which the flip-flops take on the first rising edge of ck2g.

    Each word changes about half a word period before the flip-flops take it. ck2g rises
    on every other rising edge of ck270, and the dividers' start state says which, as it
    would for the logic, which runs on ck2g.
    """
    return CLOCK_START + parity * WORD / 2 + CHAIN_DELAY - WORD / 2


def stop_time(t_first, checked):
    return t_first + (checked[1] + 1) * UI + MAX_LATENCY


def timing_text(t_first, checked):
    return (f"t_first={t_first:.6e}\nui={UI:.6e}\nchecked={checked[0]}:{checked[1]}\n"
            f"max_latency={MAX_LATENCY:.6e}\nstop={stop_time(t_first, checked):.6e}\n")


def clock_timing(duty=0.5, skew=0.0):
    """(starts high, delay, flat top) of the pulses of ck0 to ck270, high for duty of the period,
    with ck90 and ck270 skew late.

    Rising edges stay on the quarter-rate grid and the falling edges move with the duty
    cycle. Each phase starts at its steady-state level, so the first cycle is already in
    quadrature: ck90 and ck180 start high, and in a pulse that starts high pw is the low time.
    """
    if not 0.2 <= duty <= 0.8:
        raise ValueError(f"clock duty cycle {duty} is outside 0.2 to 0.8")
    if not abs(skew) <= UI / 4:
        raise ValueError(f"quadrature skew {skew} s is beyond a quarter UI")
    period = 4 * UI
    timing = []
    for index in range(4):
        rise = CLOCK_START + index * UI - (period if index == 3 else 0.0) + (skew if index % 2 else 0.0)
        if index in (1, 2):
            timing.append((True, rise - (1 - duty) * period, (1 - duty) * period - CLOCK_EDGE))
        else:
            timing.append((False, rise, duty * period - CLOCK_EDGE))
        if timing[-1][1] <= OP_STOP:
            raise ValueError(f"clock phase {90 * index} would move at {timing[-1][1]:.3e} s, within the operating point")
    return timing


def clock_sources(duty=0.5, skew=0.0):
    """Pulse sources of ck0 to ck270 (clock_timing)."""
    sources = []
    for starts_high, delay, flat in clock_timing(duty, skew):
        levels = "{vdd} 0" if starts_high else "0 {vdd}"
        timing = " ".join(f"{round(value * 1e12, 3):g}p" for value in (delay, CLOCK_EDGE, CLOCK_EDGE, flat, 4 * UI))
        sources.append(f"pulse({levels} {timing})")
    return sources


def supply_lines(ideal=False):
    """Bench supply, and the package and bump model of both rails between it and the slice."""
    if ideal:
        return ["* SUPPLIES", "vslice vdd 0 {vdd}"]
    return ["* SUPPLIES AND PACKAGE",
            "vslice vdd_bench 0 {vdd}",
            f"rpkg_vdd vdd_bench vdd_pkg {RAIL_OHM:g}",
            f"lpkg_vdd vdd_pkg vdd {RAIL_HENRY:g}",
            f"lpkg_vss vss vss_pkg {RAIL_HENRY:g}",
            f"rpkg_vss vss_pkg 0 {RAIL_OHM:g}"]


def mean_words():
    """(msb, lsb) words of the mean deck: two cycles of MEAN_PATTERN, then its second word held."""
    levels = list(MEAN_PATTERN) * 2
    words = []
    for word in range(len(levels) // 8):
        symbols = levels[8 * word:8 * word + 8]
        words.append(tuple(sum(GRAY[level][bit] << k for k, level in enumerate(symbols)) for bit in (0, 1)))
    return words


def mean_window(t_first):
    """Start and end of the mean deck's averaging window, in seconds."""
    return tuple(t_first + symbol * UI + MEAN_LATENCY for symbol in MEAN_WINDOW)


def start_load(op_current, running, times, currents, end):
    """(time, A) points of the load that tops the slice's warm-up current up to the running mean.

    Until the pipeline is full the slice draws less than it does running, and that
    deficit would ring the package through the first checked symbols. The mean deck
    starts from the same operating point and clocks as every run, so its current,
    averaged over a clock period, gives the deficit. The load starts at exactly the
    running mean less the operating point's current and falls to zero by end.
    """
    for name, value in (("operating-point", op_current), ("running mean", running)):
        if not (math.isfinite(value) and 0 < value < 1):
            raise ValueError(f"{name} supply current {value} A is not a slice's")
    if not end > START_FADE:
        raise ValueError(f"the warm-up ends at {end:.3e} s, before its load could fade")
    points = [(0.0, running - op_current)]
    for time in np.arange(START_STEP, end - START_STEP / 2, START_STEP):
        begin, stop = max(0.0, time - START_SMOOTH / 2), time + START_SMOOTH / 2
        fade = min(1.0, (end - time) / START_FADE)
        points.append((float(time), fade * (running - mean_current(times, currents, begin, stop))))
    points.append((end, 0.0))
    return points


def start_text(points):
    """The runs' start file: the start load between the slice's rails.

    A B source sets no breakpoint at its points, and its pwl holds the last value,
    which is zero, because the table ends flat.
    """
    points = list(points) + [(points[-1][0] + 1e-9, points[-1][1])]
    values = ", ".join(f"{time:.6e}, {current:.6e}" for time, current in points)
    return f"bstart vdd vss i=pwl(time, {values})\n"


def circuit(args, part, ideal=False):
    """Element lines of the lane, the same for the operating point and every run up to the words.

    With ideal the slice hangs on the bench supply directly, without the package.
    """
    first = launch_time(args.ck2g_parity)
    lines = [
        f'.include "{args.header}"',
        f'.include "{args.netlist_path}"',
    ]
    lines += [f'.include "{args.root}/lane/{block}.sp"' for block in ("clocking", "serializer", "driver_side", "slice")]
    lines += [f'.include "{args.root}/channel/channel.sp"', ""]

    lines += supply_lines(ideal) + ["vbench vddb 0 {vdd}", ""]

    lines.append("* BENCH CLOCKS")
    for phase, source in zip(("ck0", "ck90", "ck180", "ck270"), clock_sources(args.duty, args.qskew)):
        lines.append(f"v{phase} {phase}_src 0 {source}")
        lines.append(f"r{phase} {phase}_src {phase} 100")
    lines.append("")

    netlist = args.netlist
    lines.append("* LOGIC STAND-IN: kit flip-flops on ck2g behind a clock-tree delay")
    for name, cell, source, sink in (("xtree1", "BUFx2_ASAP7_75t_L", "ck2g", "tree1"),
                                     ("xtree2", "BUFx2_ASAP7_75t_L", "tree1", "tree2"),
                                     ("xtree3", "BUFx4_ASAP7_75t_L", "tree2", "ckw"),
                                     ("xck1g", "BUFx2_ASAP7_75t_L", "ck1g", "ck1g_load")):
        lines.append(instance(netlist, name, cell, {"VSS": "0", "VDD": "vddb", "A": source, "Y": sink}))
    # Every run holds the same word through the operating point, so all runs start from
    # one state. The channel's slow tail then carries the same history into each run,
    # and no run's levels are offset against another's. With this word the operating
    # point needs a third of the iterations that it needs with every input at one level.
    for stream, position in (("msb", 0), ("lsb", 1)):
        for lane in range(8):
            bits = [1 - ((word[position] >> lane) & 1) for word in part.words]
            preamble = 1 - ((PREAMBLE[position] >> lane) & 1)
            node = f"d{stream}{lane}"
            lines.append(f"v{node} {node}_src 0 {source_pwl(preamble, bits, first)}")
            lines.append(f"r{node} {node}_src {node} 200")
            lines.append(instance(netlist, f"xff{stream}{lane}", "DFFHQNx1_ASAP7_75t_L",
                                  {"VSS": "0", "VDD": "vddb", "CLK": "ckw", "D": node, "QN": f"{stream}{lane}"}))
    lines.append("")

    lines.append("* STATIC CODES")
    for port, bit in code_bits(args.codes):
        lines.append(f"v{port} {port} 0 {{{bit}*vdd}}")
    lines.append("")

    ports = ["vdd", "0" if ideal else "vss", "ck0", "ck90", "ck180", "ck270", "ck2g", "ck1g"]
    ports += [f"msb{k}" for k in range(8)] + [f"lsb{k}" for k in range(8)]
    ports += [port for port, _ in code_bits(args.codes)] + ["txp", "txn"]
    lines.append("* SLICE, CHANNEL, MODULATOR")
    lines.append("xslice " + " ".join(ports) + " slice")
    lines += ["xline txp txn outp outn channel", "xmzm outp outn mzm_load", ""]

    # Clocked CMOS stages leave nodes that only gates and off devices touch, which
    # float in the operating point; 100 Mohm to ground pins them and is 30 ns on 0.3 fF.
    # With 1 Gohm the operating point at ss_100c ended in NaN under KLU.
    lines.append(".option rshunt=1e8")
    lines.append(".options klu")
    # The trapezoidal rule stopped ff_0c runs with "timestep too small" at the lane's step.
    # Gear's rule runs through, and its crossings lag by about 1.6 ps, all alike.
    lines.append(".option method=gear")
    if args.divider_ic:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in args.divider_ic))
    return lines, first


def build(args, part):
    """A run's deck, which starts from the shared operating point when nodeset names its file,
    with the start load of the start file, so that the package starts at the running mean."""
    lines, first = circuit(args, part)
    stop = stop_time(first, part.checked)
    lines = ["* kahlevel lane, recorded words through the slice, pads and channel"] + lines
    if args.nodeset:
        lines.append(f'.include "{args.nodeset}"')
    lines.append(f'.include "{args.start}"')
    lines += [
        # Only what the measurement reads is kept, which spares ngspice storing every
        # node at every time point (about 190 MB a run).
        ".save v(outp) v(outn) i(vslice) v(vdd) v(vss)",
        f".tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p",
        ".control",
        "set num_threads=1",
        "run",
        "let vfar = v(outp) - v(outn)",
        "let isupply = -i(vslice)",
        "let vrail = v(vdd) - v(vss)",
        "wrdata far.txt vfar",
        "wrdata supply.txt isupply",
        "wrdata rails.txt vrail",
        "rusage totiter traniter tranpoints",
        "echo lane_run_complete",
        ".endc",
        ".end",
    ]
    return lines, first


def operating_point(args, part):
    """The deck that solves the operating point once and writes every node of it.

    Every run holds the same preamble through its operating point, so this one
    solution serves all of them. It is taken from a transient start, where the
    dividers' .ic holds, and written at OP_STOP, before any source moves. Its supply
    current is the slice's with the clocks stopped, since the start load is not here.
    """
    lines, _ = circuit(args, part)
    lines = ["* kahlevel lane, shared operating point"] + lines
    lines += [
        OP_OPTIONS,
        f".tran 0.5p {OP_STOP * 1e12:.1f}p",
        ".control",
        "set num_threads=1",
        "run",
        "wrnodev nodes.txt",
        "let isupply = -i(vslice)",
        "wrdata supply.txt isupply",
        "rusage totiter traniter tranpoints",
        "echo lane_run_complete",
        ".endc",
        ".end",
    ]
    return lines


def mean_deck(args):
    """The deck whose supply current gives the running mean: the slice on the bench supply
    alone, from the shared operating point, sending MEAN_PATTERN."""
    part = Part(0, mean_words(), MEAN_WINDOW)
    lines, first = circuit(args, part, ideal=True)
    window = mean_window(first)
    lines = ["* kahlevel lane, running mean supply current"] + lines
    if args.nodeset:
        lines.append(f'.include "{args.nodeset}"')
    lines += [
        ".save i(vslice)",
        # At 4 ps the tt_25c deck, and at 2.25 ps the ff_0c deck, stopped with "timestep too small".
        f".tran 0.5p {window[1] * 1e12:.1f}p 0 {MEAN_STEP * 1e12:g}p",
        ".control",
        "set num_threads=1",
        "run",
        "let isupply = -i(vslice)",
        "wrdata supply.txt isupply",
        "rusage totiter traniter tranpoints",
        "echo lane_run_complete",
        ".endc",
        ".end",
    ]
    return lines, window


def read_start(op_supply, mean_supply, window):
    """Slice current in the operating point, the running mean, and the start load, from the
    op and mean folders' files."""
    t, i = load_wave(op_supply)
    if t[-1] < OP_STOP * (1 - 1e-6):
        raise ValueError(f"{op_supply}: ends at {t[-1]:.3e} s, before the operating point's {OP_STOP:.1e} s")
    text = pathlib.Path(window).read_text()
    match = re.fullmatch(r"start=(\S+)\nstop=(\S+)\n", text)
    if not match:
        raise ValueError(f"{window}: not a start= and stop= line")
    try:
        begin, end = float(match[1]), float(match[2])
    except ValueError:
        raise ValueError(f"{window}: not a time in {text.strip()!r}") from None
    times, currents = load_wave(mean_supply)
    running = mean_current(times, currents, begin, end)
    return float(i[-1]), running, start_load(float(i[-1]), running, times, currents, begin)


def nodeset_text(text):
    """.nodeset lines from the .ic lines that wrnodev writes."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"line {number}: not a node voltage: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"line {number}: not a number: {match[2]!r}") from None
        if not abs(value) < 10:
            raise ValueError(f"line {number}: {match[1]} at {value} V")
        lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise ValueError("no node voltages")
    return "\n".join(lines) + "\n"


def calibration_idle(args):
    """One operating point of a replica and a comparator as they sit in mission mode.

    cal_sel is 0, so no replica path is biased, and cmp_ck is low. The replica takes
    the lane's codes and sees zq through its pad, the package and the resistor of the
    calibration bench. Both cells draw from their own supply, whose power is printed.
    """
    netlist = args.netlist
    if missing := [cell for cell in ("replica", "comparator") if cell.lower() not in netlist.subcircuits]:
        raise ValueError(f"the lane's netlist has no {' or '.join(missing)}, whose idle power the energy needs; "
                         "the lane bench must list the calibration cells")
    nodes = {"VDD": "vcal", "VSS": "0", "zq": "zq", "out": "rep_out", "ref": "rep_ref"}
    for name in REPLICA_CODES:
        for bit in range(CODE_PORTS[name][1]):
            nodes[f"{name}{bit}"] = f"{name}{bit}"
    nodes.update({f"sel{bit}": "0" for bit in range(3)})
    compare = {"VDD": "vcal", "VSS": "0", "inp": "rep_out", "inn": "rep_ref", "swap": "0", "ck": "0", "q": "cmp_q"}
    compare.update({f"trim{bit}": f"trim{bit}" for bit in range(5)})

    lines = ["* kahlevel calibration blocks idle in mission mode",
             f'.include "{args.header}"', f'.include "{args.netlist_path}"', "",
             "* SUPPLIES", "vcal vcal 0 {vdd}", "", "* CODES"]
    for name in REPLICA_CODES:
        for bit in range(CODE_PORTS[name][1]):
            lines.append(f"v{name}{bit} {name}{bit} 0 {{{(args.codes[name] >> bit) & 1}*vdd}}")
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 {{{(CMP_TRIM >> bit) & 1}*vdd}}")
    lines += ["", "* REPLICA, COMPARATOR, ZQ",
              instance(netlist, "xrep", "replica", nodes),
              instance(netlist, "xcmp", "comparator", compare),
              "cq cmp_q 0 2f",
              instance(netlist, "xpad", "esd_pad", {"VSS": "0", "pad": "zq"}),
              f"rpkg zq zq_l {PACKAGE_OHM:g}", "lpkg zq_l zq_b 1n", "cpkg zq_b 0 0.5p", "cboard zq_b 0 2p",
              f"rzq zq_b 0 {ZQ_OHM:g}", "",
              # Source stepping, as in the calibration bench, is the quick start on the replica's set copies.
              ".options klu noopiter gminsteps=0 rshunt=1e10",
              ".control",
              "set num_threads=1",
              "op",
              "let cal_idle_uw = 1e6 * v(vcal) * (-i(vcal))",
              "print cal_idle_uw",
              "echo lane_run_complete",
              ".endc",
              ".end"]
    return lines


def write(args, folder):
    """Run folders run0, run1 ..., the operating point and calibration folders, the netlist
    they share, and the model's symbols and timing."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parts = split(args.words, args.symbols, args.runs, args.lead)

    args.netlist = read_netlist(pathlib.Path(args.netlist_file).read_text())
    for cell in KIT_CELLS + ("decap",):
        args.netlist.ports(cell)
    args.merged = merge_parallel(args.netlist) if args.merge else 0
    args.capacitors = merge_capacitors(args.netlist)
    args.netlist_path = folder / "cells_lane.spice"
    args.netlist_path.write_text(args.netlist.text())

    (folder / "op").mkdir(parents=True, exist_ok=True)
    (folder / "op" / "lane.sp").write_text("\n".join(operating_point(args, parts[0])) + "\n")
    args.nodeset = folder / "op" / "nodeset.sp"
    args.start = folder / "start.sp"
    (folder / "mean").mkdir(parents=True, exist_ok=True)
    lines, window = mean_deck(args)
    (folder / "mean" / "lane.sp").write_text("\n".join(lines) + "\n")
    (folder / "mean" / "window.txt").write_text(f"start={window[0]:.6e}\nstop={window[1]:.6e}\n")
    if args.calibration:
        lines = calibration_idle(args)
        (folder / "cal").mkdir(parents=True, exist_ok=True)
        (folder / "cal" / "lane.sp").write_text("\n".join(lines) + "\n")

    upper = {}
    for block in ("clocking", "serializer", "driver_side", "slice"):
        upper |= read_netlist((pathlib.Path(args.root) / "lane" / f"{block}.sp").read_text()).subcircuits
    for index, part in enumerate(parts):
        run = folder / f"run{index}"
        run.mkdir(parents=True, exist_ok=True)
        lines, first = build(args, part)
        (run / "lane.sp").write_text("\n".join(lines) + "\n")
        (run / "sent.txt").write_text("\n".join(map(str, symbols_from_words(part.words))) + "\n")
        (run / "timing.txt").write_text(timing_text(first, part.checked))
        args.devices = count_devices(upper | args.netlist.subcircuits, lines)

    # The model sends the same symbols in one stretch, symbol 0 at t = 0.
    model = folder / "model"
    model.mkdir(parents=True, exist_ok=True)
    begin = 8 * parts[0].first_word
    end = 8 * (parts[-1].first_word + len(parts[-1].words))
    levels = symbols_from_words(args.words)[begin:end]
    checked = (parts[0].checked[0], 8 * parts[-1].first_word - begin + parts[-1].checked[1])
    (model / "sent.txt").write_text("\n".join(map(str, levels)) + "\n")
    (model / "timing.txt").write_text(timing_text(0.0, checked))
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    decks = commands.add_parser("decks", help="write the decks (the default)")
    decks.add_argument("--root", required=True)
    decks.add_argument("--header", required=True)
    decks.add_argument("--netlist", required=True, dest="netlist_file")
    decks.add_argument("--codes", required=True)
    decks.add_argument("--words", required=True, help="words recorded from the logic, MSB LSB in hex a line")
    decks.add_argument("--symbols", type=int, default=CHECKED)
    decks.add_argument("--runs", type=int, default=RUNS)
    decks.add_argument("--lead-words", type=int, default=LEAD_WORDS, dest="lead",
                       help="words sent ahead of each run's checked symbols")
    decks.add_argument("--divider-ic", default="", help="node=value,... for the dividers' start state")
    decks.add_argument("--ck2g-parity", type=int, choices=(0, 1), default=0,
                       help="1 when ck2g first rises on the second rising edge of ck0")
    decks.add_argument("--no-merge", dest="merge", action="store_false",
                       help="keep parallel instances apart, to check the merged netlist against")
    decks.add_argument("--no-calibration", dest="calibration", action="store_false",
                       help="write no deck for the calibration blocks' idle power")
    decks.add_argument("--duty", type=float, default=0.5, help="high fraction of every clock phase")
    decks.add_argument("--qskew", type=float, default=0.0, help="ck90 and ck270 late by this many seconds")
    decks.add_argument("--out", default=".", help="folder for the run folders")
    nodeset = commands.add_parser("nodeset", help="turn the operating point's node voltages into .nodeset lines")
    nodeset.add_argument("nodes")
    nodeset.add_argument("out")
    start = commands.add_parser("start", help="the runs' start file from the operating point's and the mean deck's currents")
    start.add_argument("--op", required=True, help="supply current of the operating-point deck")
    start.add_argument("--mean", required=True, help="supply current of the mean deck")
    start.add_argument("--window", required=True, help="the mean deck's window.txt")
    start.add_argument("out")
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in ("decks", "nodeset", "start", "-h", "--help"):
        argv = ["decks"] + argv
    args = parser.parse_args(argv)

    if args.command == "nodeset":
        try:
            text = nodeset_text(pathlib.Path(args.nodes).read_text())
        except (ValueError, OSError) as error:
            print(f"lane_deck: {args.nodes}: {error}", file=sys.stderr)
            return 1
        pathlib.Path(args.out).write_text(text)
        return 0

    if args.command == "start":
        try:
            op_current, running, points = read_start(args.op, args.mean, args.window)
            text = start_text(points)
        except (ValueError, OSError) as error:
            print(f"lane_deck: {error}", file=sys.stderr)
            return 1
        pathlib.Path(args.out).write_text(text)
        print(f"supply_op_ma = {op_current * 1e3:.4f}")
        print(f"supply_mean_ma = {running * 1e3:.4f}")
        return 0

    args.divider_ic = [item.split("=") for item in args.divider_ic.split(",") if item]
    try:
        args.codes = read_codes(args.codes)
        args.words = read_words(args.words)
        parts = write(args, args.out)
    except (ValueError, OSError) as error:
        print(f"lane_deck: {error}", file=sys.stderr)
        return 1
    print(f"netlist: {args.merged} parallel instances merged into scaled ones, {args.capacitors} parallel capacitors "
          f"into others, {args.devices} FinFETs a run")
    for index, part in enumerate(parts):
        print(f"run{index}: words {part.first_word} to {part.first_word + len(part.words) - 1}, "
              f"checks symbols {8 * part.first_word + part.checked[0]} to {8 * part.first_word + part.checked[1] - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
