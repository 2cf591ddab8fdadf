#!/usr/bin/env python3
"""Plot of a bathtub table from kahlevel_bathtub: log10 of each eye's symbol error rate against phase."""

import argparse
import math
import pathlib
import sys

EYES = ("lower", "middle", "upper")
FLOOR = -20.0                       # log10 floor of the plot


class TableError(Exception):
    pass


def read_table(path):
    """Figures from the header and the columns phase, lower, middle and upper rate."""
    figures, rows = {}, []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            name, equals, value = line[1:].partition(" = ")
            if equals:
                figures[name.strip()] = value.strip()
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 4 or not all(math.isfinite(value) for value in values) or min(values[1:]) < 0:
            raise TableError(f"{path}:{number}: expected phase and three rates, not {line.strip()!r}")
        rows.append(values)
    for name in ("corner", "symbols", "rj_ps_rms", "noise_mv_rms", "worst_eye_1e-12", "worst_eye_width_1e-12_ui"):
        if name not in figures:
            raise TableError(f"{path}: no {name} in the header")
    if len(rows) < 10:
        raise TableError(f"{path}: fewer than ten phases")
    return figures, rows


def plot(figures, rows, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column, name in enumerate(EYES, 1):
        rates = [max(FLOOR, math.log10(row[column])) if row[column] > 0 else FLOOR for row in rows]
        axes.plot(phases, rates, label=f"{name} eye, {float(figures[f'width_{name}_1e-12_ui']):.3f} UI at 1e-12")
    axes.axhline(-12, color="0.4", linestyle="--", linewidth=0.8, label="1e-12")
    axes.axvline(float(figures["sampling_phase_ui"]), color="0.7", linewidth=0.8)
    axes.set_xlim(-0.25, 1.25)
    axes.set_ylim(FLOOR, 0)
    axes.set_xlabel("sampling phase after the far-pad crossing (UI)")
    axes.set_ylabel("log10 symbol error rate, estimate")
    pattern = "PRBS7" if figures.get("pattern") == "prbs7" else "pattern of"
    axes.set_title(f"{source}, {figures['corner']}, {pattern} {figures['symbols']} symbols\n"
                   f"assumed RJ {float(figures['rj_ps_rms']):g} ps rms on every crossing, "
                   f"noise {float(figures['noise_mv_rms']):g} mV rms at the far pad", fontsize=9)
    axes.legend(loc="lower center", fontsize=8)
    axes.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="table written by kahlevel_bathtub --table")
    parser.add_argument("--source", default="model", help="what made the table, for the title")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        figures, rows = read_table(args.table)
        for name in EYES:
            if f"width_{name}_1e-12_ui" not in figures:
                raise TableError(f"{args.table}: no width of the {name} eye in the header")
        plot(figures, rows, args.out, args.source)
    except (TableError, ValueError) as error:
        print(f"bathtub_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
