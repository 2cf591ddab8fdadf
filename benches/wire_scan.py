#!/usr/bin/env python3
"""Tables and plot of the wire-load study from the lane and serializer runs under one folder."""

import argparse
import pathlib
import re
import sys

EYES = ("lower", "middle", "upper")
STAGES = (["word"] + [f"first{k}" for k in range(4)] + ["held"]
          + [f"main{k}" for k in range(4)] + [f"post{k}" for k in range(4)])
LANE_FIGURES = (["bit_errors", "bits_checked", "eye_width_ui", "outer_swing_vppd",
                 "energy_pj_per_bit", "latency_ps"]
                + [f"eye_{eye}_{kind}" for eye in EYES for kind in ("width_ui", "height_v")])
SERIALIZER_FIGURES = (["main_errors", "post_errors", "setup_margin_min_ps", "hold_margin_min_ps",
                       "decode_skew_ps", "power_mw"]
                      + [f"{stage}_{kind}_ps" for stage in STAGES for kind in ("setup", "hold")])
REQUIRED = {"lane": LANE_FIGURES, "serializer": SERIALIZER_FIGURES}
EYE_LIMIT_UI = 0.40
MARGIN_LIMIT_PS = 15.0

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$")


class RunFailed(Exception):
    """A run that left no figures: the bench failed or was never run."""


# READING

def read_figures(path):
    """Figures a bench printed as `name = value`. A figure line whose value is no number fails."""
    figures = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    return figures


def run_folder(root, bench, corner, wirescale):
    return pathlib.Path(root) / f"{bench}_{corner}_ws{wirescale}"


def read_run(root, bench, corner, wirescale):
    """Figures of one run, or RunFailed with the reason."""
    folder = run_folder(root, bench, corner, wirescale)
    logs = sorted(folder.glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise RunFailed(f"{folder}: {len(logs)} command logs of bench {bench}")
    figures = read_figures(logs[0])
    missing = [name for name in REQUIRED[bench] if name not in figures]
    if missing:
        lines = logs[0].read_text().strip().splitlines()
        last = lines[-1] if lines else "empty log"
        raise RunFailed(f"{logs[0]}: no {', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''} "
                        f"(last line: {last})")
    return figures


def worst_margin(figures):
    """Worst setup or hold margin over every retiming stage, and where it is."""
    worst = None
    for stage in STAGES:
        for kind in ("setup", "hold"):
            value = figures[f"{stage}_{kind}_ps"]
            if worst is None or value < worst[0]:
                worst = (value, f"{stage} {kind}")
    return worst


def lane_passes(figures):
    return figures["bit_errors"] == 0


# TABLE

def table(root, corners, wirescales):
    """Text table of every (corner, wirescale) run, and the (bench, corner, wirescale) of each run
    that left no figures. The reasons follow the table as numbered notes."""
    rows = []
    failed = []
    notes = []

    def failure(bench, corner, wirescale, error):
        failed.append((bench, corner, wirescale))
        notes.append(f"({len(notes) + 1}) {bench} {corner} wirescale {wirescale}: {error}")
        return f"failed ({len(notes)})"

    for corner in corners:
        for wirescale in wirescales:
            row = [corner, wirescale]
            try:
                lane = read_run(root, "lane", corner, wirescale)
                eyes = " ".join(f"{lane[f'eye_{eye}_width_ui']:.3f}/{lane[f'eye_{eye}_height_v'] * 1e3:.0f}"
                                for eye in EYES)
                row += [f"{lane['bit_errors']:.0f}/{lane['bits_checked']:.0f}", f"{lane['eye_width_ui']:.3f}",
                        eyes, f"{lane['outer_swing_vppd']:.3f}", f"{lane['energy_pj_per_bit']:.3f}",
                        f"{lane['latency_ps']:.0f}"]
            except RunFailed as error:
                row += [failure("lane", corner, wirescale, error), "-", "-", "-", "-", "-"]
            try:
                serializer = read_run(root, "serializer", corner, wirescale)
                value, where = worst_margin(serializer)
                row += [f"{serializer['main_errors']:.0f}/{serializer['post_errors']:.0f}",
                        f"{serializer['setup_margin_min_ps']:.1f}/{serializer['hold_margin_min_ps']:.1f}",
                        f"{value:.1f} ({where})", f"{serializer['decode_skew_ps']:.2f}"]
            except RunFailed as error:
                row += [failure("serializer", corner, wirescale, error), "-", "-", "-"]
            rows.append(row)
    header = ["corner", "wirescale", "bit errors", "worst eye (UI)",
              "eyes lower middle upper (UI/mV)", "outer swing (Vppd)", "energy (pJ/bit)", "latency (ps)",
              "ser. errors main/post", "setup/hold min (ps)", "worst stage (ps)", "decode skew (ps)"]
    widths = [max(len(str(line[k])) for line in [header] + rows) for k in range(len(header))]
    text = "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header] + rows)
    return text + "\n" + "".join(f"{note}\n" for note in notes), failed


# PLOT

def scan_points(root, corner, wirescales):
    """(wirescale, worst eye UI or None, worst retiming margin ps or None, serializer symbol errors
    or None) of every scanned wire scale."""
    points = []
    for wirescale in wirescales:
        eye = margin = errors = None
        try:
            eye = read_run(root, "lane", corner, wirescale)["eye_width_ui"]
        except RunFailed:
            pass
        try:
            serializer = read_run(root, "serializer", corner, wirescale)
            margin = worst_margin(serializer)[0]
            errors = serializer["main_errors"] + serializer["post_errors"]
        except RunFailed:
            pass
        points.append((float(wirescale), eye, margin, errors))
    if not any(eye is not None for _, eye, _, _ in points):
        raise RunFailed(f"no lane run under {root} at {corner} gave an eye width")
    if not any(margin is not None for _, _, margin, _ in points):
        raise RunFailed(f"no serializer run under {root} at {corner} gave its margins")
    return points


def plot(points, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.4), dpi=100)
    for axis, index, limit, label in ((top, 1, EYE_LIMIT_UI, "worst eye width (UI)"),
                                      (bottom, 2, MARGIN_LIMIT_PS, "worst retiming margin (ps)")):
        measured = [(point[0], point[index]) for point in points if point[index] is not None]
        axis.plot([x for x, _ in measured], [y for _, y in measured], "o-", color="tab:blue")
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    top.set_ylim(bottom=0.3)
    for wirescale, eye, _, _ in points:
        if eye is None:
            top.plot([wirescale], [0.33], "x", color="tab:red", markersize=9)
            top.annotate("lane failed", (wirescale, 0.33), textcoords="offset points", xytext=(-60, 4))
    for wirescale, _, margin, errors in points:
        if margin is not None and errors:
            bottom.plot([wirescale], [margin], "o", color="tab:red")
            bottom.annotate(f"{errors:.0f} symbol errors", (wirescale, margin), textcoords="offset points",
                            xytext=(-95, 2))
    top.set_title(f"lane and serializer at {corner}, schematic")
    bottom.set_xlabel("wirescale")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    summary = sub.add_parser("table", help="table of the runs, non-zero when one left no figures")
    summary.add_argument("--dir", required=True)
    summary.add_argument("--corner", nargs="+", required=True)
    summary.add_argument("--wirescale", nargs="+", required=True)
    summary.add_argument("--out", required=True)
    scan = sub.add_parser("scan", help="table and plot of a scan at one corner, non-zero when a run "
                          "ahead of the last wire scale left no figures")
    scan.add_argument("--dir", required=True)
    scan.add_argument("--corner", required=True)
    scan.add_argument("--wirescale", nargs="+", required=True)
    scan.add_argument("--table", required=True)
    scan.add_argument("--plot", required=True)
    passes = sub.add_parser("lane-ok", help="zero when the lane run gave figures and no bit error")
    passes.add_argument("--dir", required=True)
    passes.add_argument("--corner", required=True)
    passes.add_argument("--wirescale", required=True)
    graph = sub.add_parser("plot")
    graph.add_argument("--dir", required=True)
    graph.add_argument("--corner", required=True)
    graph.add_argument("--wirescale", nargs="+", required=True)
    graph.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            text, failed = table(args.dir, args.corner, args.wirescale)
            pathlib.Path(args.out).write_text(text)
            print(text, end="")
            if failed:
                print(f"{len(failed)} runs left no figures", file=sys.stderr)
                return 1
            return 0
        if args.command == "scan":
            # The scan stops at the first wire scale where the lane fails, so only a failure
            # ahead of that scale is an error.
            text, failed = table(args.dir, [args.corner], args.wirescale)
            pathlib.Path(args.table).write_text(text)
            print(text, end="")
            plot(scan_points(args.dir, args.corner, args.wirescale), args.corner, args.plot)
            early = [run for run in failed if run[2] != args.wirescale[-1]]
            if early:
                print(f"runs that left no figures: {early}", file=sys.stderr)
                return 1
            return 0
        if args.command == "lane-ok":
            figures = read_run(args.dir, "lane", args.corner, args.wirescale)
            return 0 if lane_passes(figures) else 1
        plot(scan_points(args.dir, args.corner, args.wirescale), args.corner, args.out)
        return 0
    except (RunFailed, ValueError, OSError) as error:
        print(f"wire_scan: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
