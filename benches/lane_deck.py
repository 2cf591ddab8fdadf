#!/usr/bin/env python3
"""Writes the lane deck: PRBS7 words through kit flip-flops into the slice, pads, channel and modulator load."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lanemeasure import GRAY, prbs7, symbols_from_bits  # noqa: E402

UI = 62.5e-12
WORD = 8 * UI
CLOCK_START = 100e-12          # first rising edge of ck0
CLOCK_EDGE = 20e-12            # 0-100 % of the bench clock edges
DATA_EDGE = 15e-12
CHAIN_DELAY = 140e-12          # ck0 to the flip-flops' clock: about 120 ps at tt, 180 ps at ss
SETTLE_WORDS = 1
PREROLL = 16                   # symbols that only settle the channel and the FFE
CHECKED = 127
MAX_LATENCY = 1.6e-9
MAX_STEP = 2e-12               # against 1 ps: 1.4 mV rms at the far pad, half the CPU time

CODE_PORTS = {
    "zc_o": ("zo", 4), "zc_m": ("zm", 4),
    "bp_o": ("bpo", 6), "bn_o": ("bno", 6), "bp_m": ("bpm", 6), "bn_m": ("bnm", 6),
    "c10": ("c10_", 5), "c01": ("c01_", 5), "ffe": ("f", 3),
}


def read_codes(path):
    codes = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in CODE_PORTS or not value.strip().isdigit():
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


def pwl(times_values):
    points = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in times_values)
    return f"pwl({points})"


def word_pwl(bits, start):
    """A level per word, changing at each word window's start."""
    points = [(0.0, f"{{{bits[0]}*vdd}}")]
    for n, bit in enumerate(bits):
        at = start + n * WORD
        if n and bit != bits[n - 1]:
            points += [(at, f"{{{bits[n - 1]}*vdd}}"), (at + DATA_EDGE, f"{{{bit}*vdd}}")]
    return pwl(points)


def build(args):
    total = PREROLL + args.symbols
    words = -(-total // 8)
    levels = symbols_from_bits(prbs7(2 * 8 * words))
    # Each word changes half a word period before the flip-flops take it. ck2g rises on
    # every other rising edge of ck0, and the dividers' start state says which, as it
    # would for the logic, which runs on ck2g.
    first = CLOCK_START + (args.ck2g_parity + 1) * WORD / 2 + SETTLE_WORDS * WORD + CHAIN_DELAY
    stop = first + (total + 1) * UI + MAX_LATENCY

    lines = [
        "* kahlevel lane, PRBS7 through the slice, pads and channel",
        f'.include "{args.header}"',
        f'.include "{args.netlist}"',
    ]
    lines += [f'.include "{args.root}/lane/{block}.sp"' for block in ("clocking", "serializer", "driver_side", "slice")]
    lines += [f'.include "{args.root}/channel/channel.sp"', ""]

    lines += ["* SUPPLIES", "vslice vdd 0 {vdd}", "vbench vddb 0 {vdd}", ""]

    lines.append("* BENCH CLOCKS")
    # Each phase starts at its steady-state level, so the first cycle is already in
    # quadrature: ck90 starts high and falls first, ck270 starts low and rises first.
    for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = CLOCK_START - (index % 2) * UI
        low, high = ("0", "{vdd}") if index in (0, 3) else ("{vdd}", "0")
        width = 2 * UI - CLOCK_EDGE
        lines.append(f"v{phase} {phase}_src 0 pulse({low} {high} {delay * 1e12:.2f}p {CLOCK_EDGE * 1e12:.1f}p "
                     f"{CLOCK_EDGE * 1e12:.1f}p {width * 1e12:.2f}p {4 * UI * 1e12:.1f}p)")
        lines.append(f"r{phase} {phase}_src {phase} 100")
    lines.append("")

    lines.append("* LOGIC STAND-IN: kit flip-flops on ck2g behind a clock-tree delay")
    lines += ["xtree1 0 vddb ck2g tree1 BUFx2_ASAP7_75t_L",
              "xtree2 0 vddb tree1 tree2 BUFx2_ASAP7_75t_L",
              "xtree3 0 vddb tree2 ckw BUFx4_ASAP7_75t_L",
              "xck1g 0 vddb ck1g ck1g_load BUFx2_ASAP7_75t_L"]
    for stream, position in (("msb", 0), ("lsb", 1)):
        for lane in range(8):
            bits = [1 - GRAY[levels[8 * n + lane]][position] for n in range(words)]
            node = f"d{stream}{lane}"
            lines.append(f"v{node} {node}_src 0 {word_pwl(bits, first)}")
            lines.append(f"r{node} {node}_src {node} 200")
            lines.append(f"xff{stream}{lane} 0 vddb ckw {node} {stream}{lane} DFFHQNx1_ASAP7_75t_L")
    lines.append("")

    lines.append("* STATIC CODES")
    for port, bit in code_bits(args.codes):
        lines.append(f"v{port} {port} 0 {{{bit}*vdd}}")
    lines.append("")

    ports = ["vdd", "0", "ck0", "ck90", "ck180", "ck270", "ck2g", "ck1g"]
    ports += [f"msb{k}" for k in range(8)] + [f"lsb{k}" for k in range(8)]
    ports += [port for port, _ in code_bits(args.codes)] + ["txp", "txn"]
    lines.append("* SLICE, CHANNEL, MODULATOR")
    lines.append("xslice " + " ".join(ports) + " slice")
    lines += ["xline txp txn outp outn channel", "xmzm outp outn mzm_load", ""]

    # Clocked CMOS stages leave nodes that only gates and off devices touch, which
    # float in the operating point; 1 Gohm to ground pins them and is 300 ns on 0.3 fF.
    lines.append(".option rshunt=1e9")
    if args.divider_ic:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in args.divider_ic))
    lines += [
        f".tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p",
        ".control",
        "run",
        "let vfar = v(outp) - v(outn)",
        "let isupply = -i(vslice)",
        "wrdata far.txt vfar",
        "wrdata supply.txt isupply",
        "rusage totiter traniter tranpoints trantime",
        "echo lane_run_complete",
        ".endc",
        ".end",
    ]
    return lines, levels[:total], first


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--codes", type=read_codes, required=True)
    parser.add_argument("--symbols", type=int, default=CHECKED)
    parser.add_argument("--divider-ic", default="", help="node=value,... for the dividers' start state")
    parser.add_argument("--ck2g-parity", type=int, choices=(0, 1), default=0,
                        help="1 when ck2g first rises on the second rising edge of ck0")
    parser.add_argument("--deck", default="lane.sp")
    parser.add_argument("--sent", default="sent.txt")
    parser.add_argument("--timing", default="timing.txt")
    args = parser.parse_args()
    args.divider_ic = [item.split("=") for item in args.divider_ic.split(",") if item]

    lines, levels, first = build(args)
    pathlib.Path(args.deck).write_text("\n".join(lines) + "\n")
    pathlib.Path(args.sent).write_text("\n".join(map(str, levels)) + "\n")
    checked_from = PREROLL
    pathlib.Path(args.timing).write_text(
        f"t_first={first:.6e}\nui={UI:.6e}\nchecked={checked_from}:{checked_from + args.symbols}\n"
        f"window={first + checked_from * UI:.6e}:{first + (checked_from + args.symbols) * UI:.6e}\n"
        f"max_latency={MAX_LATENCY:.6e}\n")


if __name__ == "__main__":
    main()
