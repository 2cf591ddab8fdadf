"""PRBS7 word stimulus for the serializer bench, its probes, and the checks on its waveforms."""
import argparse
import sys

import numpy as np

UI = 62.5e-12
WORD = 8 * UI
GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
LINES = ["d00", "d01", "d10", "d11"]        # named by level 0, 1, 2, 3
STREAMS = ("msb", "lsb")
PHASES = ("0", "90", "180", "270")


def prbs7_bits(count):
    """x^7 + x^6 + 1, all-ones seed."""
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return bits


def symbols(count, start=0):
    """PAM4 levels of PRBS7 symbols start to start + count - 1."""
    bits = prbs7_bits(2 * (start + count))
    levels = []
    for n in range(start, start + count):
        msb, lsb = bits[2 * n], bits[2 * n + 1]
        levels.append([k for k, code in GRAY.items() if code == (msb, lsb)][0])
    return levels


# STIMULUS

def write_stimulus(path, words, first_change, edge, vdd, start=0):
    """PWL sources for the kit flip-flops' D pins. QN is inverted, so D carries the inverted bit.
    Word 0 holds until first_change, so the flip-flops capture it at most once."""
    levels = symbols(8 * words, start)
    with open(path, "w") as deck:
        for stream, bit in (("msb", 0), ("lsb", 1)):
            for k in range(8):
                points = []
                value = None
                for w in range(words):
                    b = GRAY[levels[8 * w + k]][bit]
                    v = 0.0 if b else vdd
                    t = first_change + (w - 1) * WORD
                    if value is None:
                        points.append((0.0, v))
                    elif v != value:
                        points.append((t, value))
                        points.append((t + edge, v))
                    value = v
                text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
                deck.write(f"vd_{stream}{k} dsrc_{stream}{k} 0 pwl({text})\n")
                deck.write(f"rd_{stream}{k} dsrc_{stream}{k} dn_{stream}{k} {{100*rscale}}\n")


# QUADRATURE CLOCKS

CLOCK_PERIOD = 4 * UI
CLOCK_EDGE = 15e-12
# Half-supply rising crossing of each phase at zero skew, and whether it starts high.
CLOCK_RISE = {"0": (107.5e-12, False), "90": (170e-12, True),
              "180": (232.5e-12, True), "270": (45e-12, False)}


def picoseconds(value):
    return f"{round(value * 1e12, 3):g}p"


def clock_sources(skew=0.0, duty=0.5, edge=CLOCK_EDGE):
    """Pulse sources of the four phases. c90 and c270 come skew late against c0 and c180,
    and every phase is high for duty of the period. Rising edges stay on their quarter-rate
    grid and the falling edges move with the duty cycle."""
    if not 0.2 <= duty <= 0.8:
        raise ValueError(f"duty cycle {duty} is outside 0.2 to 0.8")
    if abs(skew) > UI / 4:
        raise ValueError(f"quadrature skew {skew} s is beyond a quarter UI")
    high = duty * CLOCK_PERIOD
    lines = []
    for phase, (rise, starts_high) in CLOCK_RISE.items():
        rise += skew if phase in ("90", "270") else 0.0
        if starts_high:
            levels = "{vdd} 0"
            delay = rise - (CLOCK_PERIOD - high) - edge / 2
            flat = CLOCK_PERIOD - high - edge
        else:
            levels = "0 {vdd}"
            delay = rise - edge / 2
            flat = high - edge
        if delay < 0:
            raise ValueError(f"ck{phase} would start before time zero")
        timing = " ".join(picoseconds(x) for x in (delay, edge, edge, flat, CLOCK_PERIOD))
        lines.append(f"vck{phase} ck{phase}_src 0 pulse({levels} {timing})")
    return lines


# PROBES AND RETIMING STAGES

def probes():
    """(ngspice vector, column name) in wrdata order."""
    pairs = []
    for path in ("main", "post"):
        pairs += [(f"{path}_{line}", f"{path}_{line}") for line in LINES]
    for path in ("main", "post"):
        pairs += [(f"{path}_{stream}", f"{path}_{stream}") for stream in STREAMS]
    for stream in STREAMS:
        nets = [f"lane{k}" for k in range(4)] + [f"early{k}" for k in range(4)] + ["lane3_held"]
        pairs += [(f"xser_{stream}.{net}", f"{stream}_{net}") for net in nets]
        pairs += [(f"{stream}_w{k}", f"{stream}_w{k}") for k in range(8)]
        for mux in ("main", "post"):
            pairs += [(f"xser_{stream}.x{mux}.rck{phase}", f"{stream}_{mux}_rck{phase}")
                      for phase in PHASES]
    pairs += [(f"c{phase}", f"c{phase}") for phase in PHASES]
    pairs += [("ck2g", "ck2g"), ("i(vdda)", "i_vdda")]
    return pairs


COLUMNS = [column for _, column in probes()]


def stages():
    """Retiming stages as wired in lane/serializer.sp: (stage, data column, clock column, edge).
    The mux4 captures input k when its local copy of port ck(k+2) rises, and its ports are
    wired ck0..ck270 = c90, c180, c270, c0."""
    table = []
    for stream in STREAMS:
        table += [("word", f"{stream}_w{k}", "ck2g", -1) for k in range(8)]
        for lane, clock in enumerate(("c180", "c180", "c270", "c270")):
            table.append((f"first{lane}", f"{stream}_lane{lane}", clock, +1))
        table.append(("held", f"{stream}_early3", "c90", +1))
        main_inputs = [f"early{k}" for k in range(4)]
        post_inputs = ["lane3_held"] + [f"early{k}" for k in range(3)]
        for mux, inputs in (("main", main_inputs), ("post", post_inputs)):
            for k, net in enumerate(inputs):
                clock = f"{stream}_{mux}_rck{PHASES[(k + 2) % 4]}"
                table.append((f"{mux}{k}", f"{stream}_{net}", clock, +1))
    return table


# WAVEFORM HELPERS

def crossings(t, v, level, direction=0):
    """Times where v crosses level (direction +1 rising, -1 falling, 0 both)."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        rising = above[i + 1]
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(out)


def edge_times(t, v, vdd, t_start):
    """20-80% times of every full edge after t_start."""
    low, high = 0.2 * vdd, 0.8 * vdd
    worst = []
    for direction in (1, -1):
        first = crossings(t, v, low if direction > 0 else high, direction)
        second = crossings(t, v, high if direction > 0 else low, direction)
        for t1 in first[first > t_start]:
            later = second[second > t1]
            if len(later) and later[0] - t1 < UI:
                worst.append(later[0] - t1)
    return worst


def margins(transitions, edges):
    """Setup margin: from a transition to the next sampling edge. Hold: from the previous edge."""
    setup, hold = [], []
    for t in transitions:
        after = edges[edges > t]
        before = edges[edges <= t]
        if len(after) and len(before):
            setup.append(after[0] - t)
            hold.append(t - before[-1])
    return setup, hold


def stage_margins(t, wave, table, level, t_start):
    """Worst setup and hold of each stage, over every data transition after t_start."""
    result = {}
    for stage, data, clock, direction in table:
        edges = crossings(t, wave[clock], level, direction)
        if np.sum(edges > t_start) < 2:
            raise ValueError(f"{clock} does not toggle")
        transitions = crossings(t, wave[data], level)
        setup, hold = margins(transitions[transitions > t_start], edges)
        if stage in result:
            setup += result[stage][0]
            hold += result[stage][1]
        result[stage] = (setup, hold)
    for stage, (setup, hold) in result.items():
        if not setup:
            raise ValueError(f"stage {stage}: no data transition between two clock edges")
        result[stage] = (min(setup), min(hold))
    return result


def grid_spread(times, period):
    """Peak-to-peak spread of times about the best-fitting grid of the given period."""
    if len(times) < 2:
        raise ValueError("too few crossings for a jitter figure")
    angle = 2 * np.pi * np.asarray(times) / period
    centre = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    offset = np.asarray(times) - centre
    residual = offset - np.round(offset / period) * period
    return float(np.max(residual) - np.min(residual))


def edge_offset(rises, falls, period):
    """Mean rising minus mean falling crossing, both taken about the grid of the given period
    that best fits all crossings."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) == 0 or len(falls) == 0:
        raise ValueError("an edge offset needs rising and falling crossings")
    times = np.concatenate([rises, falls])
    if not np.all(np.isfinite(times)):
        raise ValueError("crossing times that are not finite")
    angle = 2 * np.pi * times / period
    centre = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    residual = times - centre
    residual -= np.round(residual / period) * period
    # Beyond a quarter period a crossing could belong to either neighbour of its grid point.
    if np.max(np.abs(residual)) > period / 4:
        raise ValueError("crossings too far from one grid for an edge offset")
    return float(np.mean(residual[:len(rises)]) - np.mean(residual[len(rises):]))


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError(f"{path}: no waveform")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time does not increase")
    return data


# CHECKS

def check(args):
    data = load(args.waves)
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{args.waves}: {data.shape[1]} columns for {len(COLUMNS)} vectors")
    t = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    vdd, half = args.vdd, args.vdd / 2
    t_start, t_stop = args.check_from, t[-1] - UI

    # UI centres from the main decode transitions
    trans = np.concatenate([crossings(t, wave["main_" + line], half) for line in LINES])
    trans = trans[trans > t_start]
    if len(trans) < 8:
        raise ValueError("main decode outputs do not toggle")
    angle = 2 * np.pi * (trans % UI) / UI
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * UI / (2 * np.pi)
    first = (np.ceil((t_start - phase) / UI) + 0.5) * UI + phase
    centres = np.arange(first, t_stop, UI)

    def received(prefix):
        levels = []
        for tc in centres:
            high = [k for k, line in enumerate(LINES) if np.interp(tc, t, wave[prefix + line]) > half]
            levels.append(high[0] if len(high) == 1 else -1)
        return levels

    main, post = received("main_"), received("post_")
    sent = symbols(args.sent, args.start)
    index0 = int(round(centres[0] / UI))

    # latency search: main symbol k carries sent symbol index0 + k - latency
    best = None
    for latency in range(0, index0 + len(main)):
        errors = 0
        count = 0
        for k, level in enumerate(main):
            n = index0 + k - latency
            if 1 <= n < len(sent):
                count += 1
                errors += level != sent[n]
        if count >= args.min_symbols and (best is None or errors < best[1]):
            best = (latency, errors, count)
    if best is None:
        raise ValueError("fewer symbols than required in the checked span")
    latency, main_errors, count = best
    post_errors = 0
    for k, level in enumerate(post):
        n = index0 + k - latency
        if 1 <= n < len(sent):
            post_errors += level != sent[n - 1]

    # MSB to LSB skew at the decode inputs, on transitions where both switch
    skew = []
    for path in ("main", "post"):
        tm = crossings(t, wave[path + "_msb"], half)
        tl = crossings(t, wave[path + "_lsb"], half)
        tm = tm[tm > t_start]
        for x in tm:
            near = tl[np.abs(tl - x) < UI / 2]
            if len(near):
                skew.append(abs(near[0] - x))
    if not skew:
        raise ValueError("msb and lsb never switch together")

    # main output crossings about the UI grid
    main_crossings = np.concatenate([crossings(t, wave[f"main_{stream}"], half)
                                     for stream in STREAMS])
    dj = grid_spread(main_crossings[(main_crossings > t_start) & (main_crossings < t_stop)], UI)

    # rise against fall, each mux4 output on its own grid
    offsets = []
    for path in ("main", "post"):
        for stream in STREAMS:
            edges = []
            for direction in (+1, -1):
                times = crossings(t, wave[f"{path}_{stream}"], half, direction)
                edges.append(times[(times > t_start) & (times < t_stop)])
            offsets.append(edge_offset(*edges, UI))
    edge_offset_ps = np.mean(offsets) * 1e12

    # glitches on decode lines that stay low across a boundary
    glitch = 0.0
    for path, shift in (("main", 0), ("post", 1)):
        for k in range(len(centres) - 1):
            n = index0 + k - latency - shift
            if not (1 <= n and n + 1 < len(sent)):
                continue
            for line_index, line in enumerate(LINES):
                if sent[n] != line_index and sent[n + 1] != line_index:
                    span = (t >= centres[k]) & (t <= centres[k + 1])
                    glitch = max(glitch, float(np.max(wave[path + "_" + line][span])))

    # every retiming stage against its own clock
    margins_from = t_start if args.margins_from is None else args.margins_from
    stage_figures = stage_margins(t, wave, stages(), half, margins_from)

    # output edges
    mux_edges = []
    decode_edges = []
    for path in ("main", "post"):
        for stream in STREAMS:
            mux_edges += edge_times(t, wave[f"{path}_{stream}"], vdd, t_start)
        for line in LINES:
            decode_edges += edge_times(t, wave[f"{path}_{line}"], vdd, t_start)

    # quarter-rate phases
    rises = [crossings(t, wave["c" + phase], half, +1) for phase in PHASES]
    ref = rises[0][rises[0] > t_start]
    if len(ref) < 2:
        raise ValueError("c0 does not toggle")
    phase_error = 0.0
    for k in range(1, 4):
        other = rises[k]
        for x in ref[:-1]:
            nxt = other[other > x][0]
            phase_error = max(phase_error, abs(nxt - x - k * UI))
    duty = []
    for phase in PHASES:
        r = crossings(t, wave["c" + phase], half, +1)
        f = crossings(t, wave["c" + phase], half, -1)
        r = r[r > t_start]
        for x in r[:-1]:
            duty.append((f[f > x][0] - x) / (4 * UI))

    # supply power over whole 1 GHz periods
    if args.power_from < t[0] or args.power_from + args.power_span > t[-1]:
        raise ValueError("power window runs past the waves")
    span = (t >= args.power_from) & (t <= args.power_from + args.power_span)
    current = -wave["i_vdda"][span]
    power = vdd * np.trapezoid(current, t[span]) / args.power_span

    if args.dj_table:
        with open(args.dj_table, "w") as table:
            table.write(f"dj_pp_ps {dj * 1e12:.2f}\n")
            table.write(f"level_delay_ps {max(skew) * 1e12:.2f}\n")

    print(f"main_errors = {main_errors}")
    print(f"post_errors = {post_errors}")
    print(f"symbols_checked = {count}")
    print(f"latency_ui = {latency}")
    print(f"decode_skew_ps = {max(skew) * 1e12:.2f}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"mux4_edge_offset_ps = {edge_offset_ps:.2f}")
    print(f"glitch_max_v = {glitch:.3f}")
    for stage, (setup, hold) in stage_figures.items():
        print(f"{stage}_setup_ps = {setup * 1e12:.1f}")
        print(f"{stage}_hold_ps = {hold * 1e12:.1f}")
    print(f"setup_margin_min_ps = {min(s for s, _ in stage_figures.values()) * 1e12:.1f}")
    print(f"hold_margin_min_ps = {min(h for _, h in stage_figures.values()) * 1e12:.1f}")
    print(f"mux4_edge_ps = {max(mux_edges) * 1e12:.1f}")
    print(f"decode_edge_ps = {max(decode_edges) * 1e12:.1f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"duty_min_pct = {min(duty) * 100:.1f}")
    print(f"duty_max_pct = {max(duty) * 100:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0 if main_errors == 0 and post_errors == 0 else 1


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    stim = sub.add_parser("stim")
    stim.add_argument("--out", required=True)
    stim.add_argument("--words", type=int, required=True)
    stim.add_argument("--first-change", type=float, required=True)
    stim.add_argument("--edge", type=float, default=15e-12)
    stim.add_argument("--vdd", type=float, required=True)
    stim.add_argument("--start", type=int, default=0, help="first PRBS7 symbol sent")
    clocks = sub.add_parser("clocks", help="print the quarter-rate clock sources")
    clocks.add_argument("--skew", type=float, default=0.0, help="c90 and c270 late by this, in s")
    clocks.add_argument("--duty", type=float, default=0.5, help="high fraction of every phase")
    sub.add_parser("probes", help="print the vectors for wrdata")
    chk = sub.add_parser("check")
    chk.add_argument("--waves", required=True)
    chk.add_argument("--vdd", type=float, required=True)
    chk.add_argument("--sent", type=int, required=True)
    chk.add_argument("--start", type=int, default=0, help="first PRBS7 symbol sent")
    chk.add_argument("--check-from", type=float, required=True)
    chk.add_argument("--min-symbols", type=int, required=True)
    chk.add_argument("--margins-from", type=float, help="start of the retiming margins, default --check-from")
    chk.add_argument("--power-from", type=float, required=True)
    chk.add_argument("--power-span", type=float, required=True)
    chk.add_argument("--dj-table", help="write dj_pp_ps and level_delay_ps here")
    args = parser.parse_args()
    if args.command == "stim":
        write_stimulus(args.out, args.words, args.first_change, args.edge, args.vdd, args.start)
        return 0
    if args.command == "clocks":
        print("\n".join(clock_sources(args.skew, args.duty)))
        return 0
    if args.command == "probes":
        print(" ".join(vector for vector, _ in probes()))
        return 0
    return check(args)


if __name__ == "__main__":
    sys.exit(main())
