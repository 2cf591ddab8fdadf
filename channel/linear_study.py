#!/usr/bin/env python3
"""Eye widths of an ideal PAM4 source through the near pad, the channel and the modulator end."""

import argparse
import pathlib
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import make_channel  # noqa: E402
from lanemeasure import analyse, prbs7, symbols_from_bits  # noqa: E402

UI = 62.5e-12
VDD = 0.70                     # V, the ideal SST swings each side rail to rail
SOURCE_OHM = 50.0              # each side
NEAR_PAD = 150e-15             # F, each pin
STEP = 0.25e-12                # s, waveform grid and time step of the edge run
EDGE_RUN = 3e-9                # s
TAIL_RUN = 40e-9               # s, run with a coarse step for the slow skin and dielectric tail
TAIL_STEP = 2e-12
SPLICE = 2e-9
EDGE_START = 20e-12
IDEAL_EDGE = 1e-12             # s, 0 to 100 %
PERIOD = 127                   # PRBS7 symbols
MAX_LATENCY = 1e-9

CASES = [                      # edge 20-80 % (s), post-cursor tap
    (0.0, 0.00),
    (0.0, 0.15),
    (10e-12, 0.00),
    (10e-12, 0.10),
    (10e-12, 0.15),
]


# STEP RESPONSE

def step_deck(channel_path, ramp, stop, max_step):
    """1 V differential Thevenin step, no common-mode move, linear ramp of the given 0-100 % time."""
    end = EDGE_START + ramp
    return "\n".join([
        "* kahlevel linear channel study, step response",
        f'.include "{channel_path}"',
        f"vp sp 0 pwl(0 0 {EDGE_START:g} 0 {end:g} 0.5)",
        f"vn sn 0 pwl(0 0 {EDGE_START:g} 0 {end:g} -0.5)",
        f"rsp sp txp {SOURCE_OHM:g}",
        f"rsn sn txn {SOURCE_OHM:g}",
        f"cnearp txp 0 {NEAR_PAD:g}",
        f"cnearn txn 0 {NEAR_PAD:g}",
        "xline txp txn outp outn channel",
        "xmzm outp outn mzm_load",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {max_step:g}",
        "let vd = v(outp) - v(outn)",
        "wrdata step.txt vd",
        f"echo {make_channel.END_MARK}",
        ".endc",
        ".end",
        "",
    ])


def step_response(channel_path, edge_2080, folder):
    """Far-end response to a unit step whose 20-80 % time is edge_2080, on the STEP grid from its start."""
    ramp = IDEAL_EDGE if edge_2080 == 0 else edge_2080 / 0.6
    grid = EDGE_START + np.arange(int(round((TAIL_RUN - EDGE_START) / STEP))) * STEP
    parts = []
    for stop, max_step in ((EDGE_RUN, STEP), (TAIL_RUN, TAIL_STEP)):
        make_channel.run_ngspice(step_deck(channel_path, ramp, stop, max_step), folder, "step")
        data = np.loadtxt(pathlib.Path(folder) / "step.txt")
        parts.append(np.interp(grid, data[:, 0], data[:, 1]))
    response = np.where(grid < SPLICE, parts[0], parts[1])

    # Only the folded pulse response is used, so the step must be flat at the end of the run.
    tail = response[-int(1e-9 / STEP):]
    if np.ptp(tail) > 1e-3 * abs(response[-1]):
        raise RuntimeError(f"step response still moves by {np.ptp(tail):.2e} V at {TAIL_RUN:g} s")
    return response


# PAM4 WAVEFORM

def pattern():
    levels = symbols_from_bits(prbs7(2 * PERIOD))
    pairs = set(zip(levels, levels[1:] + levels[:1]))
    if len(pairs) != 16:
        raise RuntimeError(f"one PRBS7 period holds only {len(pairs)} of the 16 transitions")
    return levels


def far_end(levels, tap, response):
    """Periodic steady state of the repeated pattern, y[n] = (1 - a) x[n] - a x[n-1] on the +-1 scale.

    The pulse response is folded onto one pattern period, so symbols from every earlier
    period add their long tail as well.
    """
    x = 2 * np.asarray(levels, dtype=float) / 3 - 1
    y = (1 - tap) * x - tap * np.roll(x, 1)
    per_symbol = int(round(UI / STEP))
    per_period = per_symbol * len(levels)

    pulse = response - np.concatenate((np.zeros(per_symbol), response[:-per_symbol]))
    padded = np.zeros(-(-pulse.size // per_period) * per_period)
    padded[:pulse.size] = pulse
    folded = padded.reshape(-1, per_period).sum(axis=0)

    train = np.zeros(per_period)
    train[::per_symbol] = y * VDD
    wave = np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(folded), per_period)
    return np.arange(per_period) * STEP, wave


def run(channel_path):
    levels = pattern()
    sent = levels * 3
    checked = (PERIOD, 2 * PERIOD)
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        responses = {edge: step_response(channel_path, edge, folder) for edge in {c[0] for c in CASES}}
    for edge, tap in CASES:
        t, v = far_end(levels, tap, responses[edge])
        t = np.concatenate([t + k * t.size * STEP for k in range(3)])
        v = np.tile(v, 3)
        result = analyse(t, v, sent, UI, EDGE_START, checked=checked, max_latency=MAX_LATENCY)
        if result.symbol_errors:
            raise RuntimeError(f"{result.symbol_errors} symbol errors at edge {edge}, tap {tap}")
        rows.append((edge, tap, result))
    return rows


def table(rows):
    head = ("edge 20-80 %", "tap", "lower (UI)", "middle (UI)", "upper (UI)", "worst (UI)",
            "outer swing (Vppd)")
    body = []
    for edge, tap, result in rows:
        body.append((
            "ideal" if edge == 0 else f"{edge * 1e12:g} ps",
            f"{tap * 100:g} %",
            *(f"{width:.3f}" for width in result.eye_widths_ui),
            f"{result.eye_width_ui:.3f}",
            f"{result.outer_swing:.3f}",
        ))
    widths = [max(len(row[i]) for row in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", type=pathlib.Path, default=make_channel.DECK)
    args = parser.parse_args(argv)
    print(table(run(args.channel.resolve())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
