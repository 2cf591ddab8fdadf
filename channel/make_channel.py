#!/usr/bin/env python3
"""Writes channel/channel.sp, the package and board trace model, and computes its analytic S21."""

import argparse
import dataclasses
import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "channel.sp"

# BAND OF THE LOSS NETWORKS
# The ladder builds the skin and dielectric terms from log-spaced first-order poles over
# this band. The analytic dielectric term is bounded by the same band, and the parts of
# the unbounded analytic skin term outside it go into a series R and L of the ladder.
BAND_LOW = 1e6                 # Hz
BAND_HIGH = 1e12               # Hz
POLES_PER_DECADE = 2

END_MARK = "kahlevel-run-complete"
PAD_FARAD = 150e-15            # far pad and ESD, each pin
TERMINATION_OHM = 100.0        # modulator, differential


@dataclasses.dataclass(frozen=True)
class Line:
    length: float = 25e-3          # m, package about 10 mm and board trace about 15 mm
    delay: float = 150e-12         # s, at f_ref
    z_odd: float = 50.0            # ohm, 100 ohm differential
    coupling: float = 0.10         # inductive and capacitive, homogeneous dielectric
    rdc: float = 20.0              # ohm/m, each conductor
    skin: float = 7.60e-3          # ohm/(m sqrt(Hz)), R = rdc + skin sqrt(f)
    tan_delta: float = 0.0452      # at f_ref
    f_ref: float = 8e9             # Hz
    ladder_delay: float = 30e-12   # s, carried by the lossy ladder, the rest by ideal lines
    sections: int = 12

    def check(self):
        problems = []
        for name in ("length", "delay", "z_odd", "f_ref", "ladder_delay"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                problems.append(f"{name} must be positive, not {value}")
        for name in ("rdc", "skin", "tan_delta"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                problems.append(f"{name} must not be negative, not {value}")
        if not 0 <= self.coupling < 0.5:
            problems.append(f"coupling must be 0 to 0.5, not {self.coupling}")
        if not self.tan_delta < 0.2:
            problems.append(f"tan_delta of {self.tan_delta} is not a printed-circuit dielectric")
        if self.skin == 0 and self.tan_delta == 0:
            problems.append("a line with neither skin nor dielectric loss is not this channel")
        if not (isinstance(self.sections, int) and self.sections >= 2):
            problems.append(f"sections must be an integer of at least 2, not {self.sections}")
        if self.delay > 0 and not 0 < self.ladder_delay < self.delay:
            problems.append(f"ladder_delay {self.ladder_delay} must lie inside the delay {self.delay}")
        if problems:
            raise ValueError("; ".join(problems))
        totals = self.ladder_totals()
        if totals["l"] <= 0:
            raise ValueError(f"skin term of {self.skin} leaves no external inductance")
        bare = totals["c_bare"]
        if bare <= 0:
            raise ValueError(f"ladder_delay {self.ladder_delay} is too short for the dielectric "
                             f"dispersion (bare capacitance {bare:.3e} F)")
        return self

    # ODD-MODE TOTALS

    @property
    def inductance(self):
        """External inductance, which with the skin term's internal one gives z_odd * delay at f_ref."""
        internal = self.skin * self.length / (2 * math.pi * math.sqrt(self.f_ref))
        return self.z_odd * self.delay - internal

    @property
    def capacitance(self):
        return self.delay / self.z_odd

    def dielectric(self):
        """Spread D and high-frequency capacitance of a wideband Debye capacitance.

        C(w) = c_inf + D ln((w2 + jw) / (w1 + jw)) has a loss tangent nearly flat
        inside the band and equals capacitance (1 - j tan_delta) at f_ref.
        """
        w1, w2, wr = (2 * math.pi * f for f in (BAND_LOW, BAND_HIGH, self.f_ref))
        log_ratio = np.log((w2 + 1j * wr) / (w1 + 1j * wr))
        spread = self.capacitance * self.tan_delta / -log_ratio.imag
        c_inf = self.capacitance - spread * log_ratio.real
        return spread, c_inf

    def series(self, f):
        """Odd-mode series impedance of the whole line, ohm."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        skin = self.skin * self.length * np.sqrt(1j * w / np.pi)        # skin (1 + j) sqrt(f)
        return self.rdc * self.length + skin + 1j * w * self.inductance

    def shunt(self, f):
        """Odd-mode shunt admittance of the whole line, siemens."""
        w = 2 * np.pi * np.asarray(f, dtype=float)
        spread, c_inf = self.dielectric()
        w1, w2 = 2 * np.pi * BAND_LOW, 2 * np.pi * BAND_HIGH
        return 1j * w * (c_inf + spread * np.log((w2 + 1j * w) / (w1 + 1j * w)))

    # LADDER VALUES

    def poles(self):
        decades = math.log10(BAND_HIGH / BAND_LOW)
        count = int(round(decades * POLES_PER_DECADE))
        step = decades / count
        centres = BAND_LOW * 10 ** ((np.arange(count) + 0.5) * step)
        return 2 * np.pi * centres, step * math.log(10)

    def ladder_totals(self):
        """Odd-mode element totals of the lossy ladder."""
        w, width = self.poles()
        gain = self.skin * self.length / math.sqrt(math.pi)
        w_high = 2 * math.pi * BAND_HIGH
        w_low = 2 * math.pi * BAND_LOW

        # sqrt(s) is the integral of s/(s+x) x^-1/2 dx/pi over all x. Each log bin gives one
        # R parallel L block, and the parts below and above the band become a series R and L.
        skin_r = gain / math.pi * np.sqrt(w) * width
        skin_l = skin_r / w
        r_low = gain * 2 / math.pi * math.sqrt(w_low)
        l_high = gain * 2 / (math.pi * math.sqrt(w_high))

        spread, c_inf = self.dielectric()
        line_delay = self.delay - self.ladder_delay
        return {
            "r": self.rdc * self.length + r_low,
            "l": self.inductance - self.z_odd * line_delay + l_high,
            "skin_r": skin_r,
            "skin_l": skin_l,
            "c_bare": c_inf - line_delay / self.z_odd,
            "debye_c": np.full(w.size, spread * width),
            "debye_r": 1 / (w * spread * width),
            "line_delay": line_delay,
        }


# ANALYTIC S21

def analytic_s21(line, f, reference=50.0):
    """Differential S21 of the continuous line between matched 2 x reference ohm ends."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = line.series(np.maximum(f, 1.0))
    y = line.shunt(np.maximum(f, 1.0))
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    a = np.cosh(gamma)
    b = zc * np.sinh(gamma)
    c = np.sinh(gamma) / zc
    s21 = 2 / (2 * a + b / reference + c * reference)
    dc = 2 / (2 + line.rdc * line.length / reference)
    return np.where(f == 0, dc, s21)


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# NETLIST

def _value(x):
    return f"{x:.6g}"


def netlist(line):
    line.check()
    totals = line.ladder_totals()
    n = line.sections
    k = line.coupling
    self_share = 1 / (1 - k)                   # odd-mode L to self L
    ground_share = (1 - k) / (1 + k)           # odd-mode C to ground C
    mutual_share = k / (1 + k)                 # odd-mode C to mutual C
    z_even = line.z_odd * (1 + k) / (1 - k)
    z_between = 2 * z_even * line.z_odd / (z_even - line.z_odd)

    out = [
        "* kahlevel channel, package and board trace, generated by channel/make_channel.py",
        "* Generated file: do not edit by hand, change channel/make_channel.py and rerun it.",
        f"* length {line.length * 1e3:g} mm, delay {line.delay * 1e12:g} ps, odd mode "
        f"{line.z_odd:g} ohm, coupling {k:g}",
        f"* rdc {line.rdc:g} ohm/m, skin {line.skin:g} ohm/(m sqrt(Hz)), tan_delta "
        f"{line.tan_delta:g} at {line.f_ref / 1e9:g} GHz",
        f"* lossy ladder of {n} sections carries {line.ladder_delay * 1e12:g} ps, ideal lines "
        f"carry {totals['line_delay'] * 1e12:g} ps",
        "",
        ".subckt channel inp inn outp outn",
    ]

    # LADDER
    for side in ("p", "n"):
        for i in range(n):
            start = f"in{side}" if i == 0 else f"{side}{i}"
            node = f"{side}{i}_l"
            out.append(f"l{side}{i} {start} {node} {_value(totals['l'] * self_share / n)}")
            nxt = f"{side}{i}_r"
            out.append(f"r{side}{i} {node} {nxt} {_value(totals['r'] / n)}")
            node = nxt
            for j, (r, l) in enumerate(zip(totals["skin_r"], totals["skin_l"])):
                nxt = f"{side}{i + 1}" if j == len(totals["skin_r"]) - 1 else f"{side}{i}_s{j}"
                out.append(f"rs{side}{i}_{j} {node} {nxt} {_value(r / n)}")
                out.append(f"ls{side}{i}_{j} {node} {nxt} {_value(l / n)}")
                node = nxt
    for i in range(n):
        out.append(f"k{i} lp{i} ln{i} {_value(k)}")

    def shunt(name, a, b, weight):
        c_bare = totals["c_bare"] / n * weight
        out.append(f"c{name} {a} {b} {_value(c_bare)}")
        for j, (r, c) in enumerate(zip(totals["debye_r"], totals["debye_c"])):
            out.append(f"rd{name}_{j} {a} {name}_d{j} {_value(r * n / weight)}")
            out.append(f"cd{name}_{j} {name}_d{j} {b} {_value(c / n * weight)}")

    for i in range(n + 1):
        end = 0.5 if i in (0, n) else 1.0
        p = "inp" if i == 0 else f"p{i}"
        m = "inn" if i == 0 else f"n{i}"
        shunt(f"gp{i}", p, "0", end * ground_share)
        shunt(f"gn{i}", m, "0", end * ground_share)
        shunt(f"m{i}", p, m, end * mutual_share)

    # DELAY
    # Three ideal lines (each conductor to ground and one between them) give both modes
    # the same delay, as in a homogeneous dielectric.
    delay = _value(totals["line_delay"])
    out += [
        "* ideal lines for the bulk delay",
        f"tgp p{n} 0 outp 0 z0={_value(z_even)} td={delay} rel=10",
        f"tgn n{n} 0 outn 0 z0={_value(z_even)} td={delay} rel=10",
        f"tm p{n} n{n} outp outn z0={_value(z_between)} td={delay} rel=10",
        ".ends channel",
        "",
        "* modulator end: pad and ESD of each pin, 100 ohm differential termination",
        ".subckt mzm_load inp inn",
        f"cpadp inp 0 {_value(PAD_FARAD)}",
        f"cpadn inn 0 {_value(PAD_FARAD)}",
        f"rterm inp inn {_value(TERMINATION_OHM)}",
        ".ends mzm_load",
        "",
    ]
    return "\n".join(out)


# SIMULATION

def run_ngspice(deck, folder, name="run"):
    """Runs one batch deck in folder and returns the log, raising when the run did not finish.

    ngspice can stop early and still exit with 0, so the deck must echo END_MARK last.
    """
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or END_MARK not in log:
        raise RuntimeError(f"ngspice did not finish {path} (exit {result.returncode}):\n{log[-2000:]}")
    return log


def matched_ac_deck(channel_path, sweep):
    """Differential source and load of 100 ohm on the bare line, S21 written to s21.txt."""
    return "\n".join([
        "* kahlevel channel, insertion loss between matched ends",
        f'.include "{channel_path}"',
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac 0.5 180",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "xline inp inn outp outn channel",
        "rload outp outn 100",
        ".control",
        "set num_threads=1",
        f"ac {sweep}",
        "let s21 = 2 * (v(outp) - v(outn))",
        "wrdata s21.txt s21",
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ])


def simulate_s21(channel_path, sweep, folder):
    run_ngspice(matched_ac_deck(pathlib.Path(channel_path).resolve(), sweep), folder, "s21")
    data = np.loadtxt(pathlib.Path(folder) / "s21.txt", ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def plot_loss(line, channel_path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        f, model = simulate_s21(channel_path, "lin 200 0.1e9 20e9", folder)
    analytic = analytic_s21(line, f)
    at_ref = float(insertion_loss_db(analytic_s21(line, line.f_ref))[0])

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, insertion_loss_db(analytic), color="0.6", linewidth=3, label="analytic line")
    axes.plot(f / 1e9, insertion_loss_db(model), color="tab:blue", linewidth=1.2, label="model, ngspice AC")
    axes.plot([line.f_ref / 1e9], [at_ref], "o", color="tab:red")
    axes.annotate(f"{at_ref:.2f} dB at {line.f_ref / 1e9:g} GHz", (line.f_ref / 1e9, at_ref),
                  xytext=(12, 4), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_ylim(0, None)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("channel between matched 100 ohm ends, no pads", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=pathlib.Path, default=DECK)
    parser.add_argument("--print-loss", action="store_true",
                        help="print the analytic insertion loss at 1, 4 and 8 GHz")
    parser.add_argument("--plot", type=pathlib.Path,
                        help="also simulate the written deck and plot its loss to this PNG")
    args = parser.parse_args(argv)

    line = Line().check()
    args.output.write_text(netlist(line))
    if args.plot:
        plot_loss(line, args.output, args.plot)
    if args.print_loss:
        for f, loss in zip((1e9, 4e9, 8e9), insertion_loss_db(analytic_s21(line, [1e9, 4e9, 8e9]))):
            print(f"{f / 1e9:g} GHz  {loss:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
