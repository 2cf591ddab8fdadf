#!/usr/bin/env python3
"""Figures of the logic's routed flow, from the SDC as applied, the timing logs and the router's log."""
import argparse
import re
import sys

PREFIX_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3}
SERIAL_CLOCK_PORT = "ck2g"
WORD_CLOCK_PORT = "ck1g"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


# TIMING LOGS
def time_unit_ns(text, path):
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if len(units) != 1:
        raise ReportError(f"{path}: expected one time unit line, found {len(units)}")
    match = re.fullmatch(r"([0-9.]+)([fpnu])s", units[0])
    if not match:
        raise ReportError(f"{path}: time unit '{units[0]}' not understood")
    return number(match.group(1), f"{path} time unit") * PREFIX_NS[match.group(2)]


def worst_slacks(path):
    """Worst setup (max) and hold (min) slack of one corner's timing log, in ns."""
    text = read(path)
    if not re.search(r"^timing done$", text, re.M):
        raise ReportError(f"{path}: the timing run did not finish")
    scale = time_unit_ns(text, path)
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"{path}: expected one 'worst slack {kind}' line, found {len(lines)}")
        slacks[kind] = number(lines[0], f"{path} worst slack {kind}") * scale
    return slacks["max"], slacks["min"]


# SDC AS APPLIED
def clock_periods(sdc_text, path):
    """Period of each clock, by the port that it is created on."""
    periods = {}
    for line in sdc_text.splitlines():
        if not line.startswith("create_clock"):
            continue
        period = re.search(r"-period\s+(\S+)", line)
        port = re.search(r"\[get_ports\s+\{?([^\]\}\s]+)\}?\]", line)
        if not period or not port:
            raise ReportError(f"{path}: clock line not understood: {line}")
        periods[port.group(1)] = number(period.group(1), f"{path} period")
    return periods


def derate_pct(sdc_text, path):
    """Smallest of the early and late derates on cells and nets, in percent."""
    found = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        if any(word.startswith("[") for word in words):
            continue  # instance derates add to the global ones
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            raise ReportError(f"{path}: derate line not understood: {line}")
        factor = number(values[0], f"{path} derate")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if "-cell_check" in words and not kinds:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        for kind in kinds or ["cell_delay", "net_delay"]:
            for side in sides or ["early", "late"]:
                margin = (1 - factor if side == "early" else factor - 1) * 100
                key = (kind, side)
                found[key] = min(found.get(key, margin), margin)
    missing = [f"{side} {kind}" for kind in ("cell_delay", "net_delay") for side in ("early", "late")
               if (kind, side) not in found]
    if missing:
        raise ReportError(f"{path}: no derate for {', '.join(missing)}")
    return min(found.values())


# DETAILED ROUTER
def route_violations(path):
    """Violations left after the detailed router's last iteration."""
    text = read(path)
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not counts:
        raise ReportError(f"{path}: the detailed router reported no violation count")
    if not re.search(r"Complete detail routing", text):
        raise ReportError(f"{path}: detailed routing did not complete")
    count = number(counts[-1], f"{path} violations")
    if count != int(count) or count < 0:
        raise ReportError(f"{path}: violation count {counts[-1]} is not a count")
    return int(count)


# GLOBAL ROUTER
def global_overflow(path):
    """Total overflow of the global router's final congestion report."""
    reports = read(path).split("Final congestion report:")
    if len(reports) < 2:
        raise ReportError(f"{path}: the global router printed no final congestion report")
    if not re.search(r"Routed nets: \d+", reports[-1]):
        raise ReportError(f"{path}: the last global routing did not complete")
    totals = re.findall(r"^Total\s+\d+\s+\d+\s+[0-9.]+%\s+(\S+)\s*/\s*(\S+)\s*/\s*(\S+)\s*$",
                        reports[-1], re.M)
    if len(totals) != 1:
        raise ReportError(f"{path}: the final congestion report has no total line")
    count = number(totals[0][2], f"{path} total overflow")
    if count != int(count) or count < 0:
        raise ReportError(f"{path}: total overflow {totals[0][2]} is not a count")
    return int(count)


def figures(sdc, slow, fast, route, route_kind="detailed"):
    sdc_text = read(sdc)
    scale = time_unit_ns(read(slow), slow)
    periods = clock_periods(sdc_text, sdc)
    for port in (SERIAL_CLOCK_PORT, WORD_CLOCK_PORT):
        if port not in periods:
            raise ReportError(f"{sdc}: no clock on port {port}")
    setup_slow, hold_slow = worst_slacks(slow)
    setup_fast, hold_fast = worst_slacks(fast)
    return {
        "serial_clock_ns": periods[SERIAL_CLOCK_PORT] * scale,
        "word_clock_ns": periods[WORD_CLOCK_PORT] * scale,
        "derate_pct": derate_pct(sdc_text, sdc),
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "route_violations": route_violations(route) if route_kind == "detailed" else global_overflow(route),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sdc", required=True, help="SDC that the flow wrote after routing")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    routes = parser.add_mutually_exclusive_group(required=True)
    routes.add_argument("--route", help="log of the detailed router")
    routes.add_argument("--global-route", help="log of the global router, for a flow that stops there")
    args = parser.parse_args(argv)
    try:
        if args.route:
            result = figures(args.sdc, args.slow, args.fast, args.route)
        else:
            result = figures(args.sdc, args.slow, args.fast, args.global_route, "global")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
