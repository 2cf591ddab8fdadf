import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_report  # noqa: E402


def case_files(tmp_path, **changes):
    """Copies of the hand-written reports, each with (old, new) text replacements."""
    paths = {}
    for name, file in (("sdc", "applied.sdc"), ("slow", "sta_slow.log"), ("fast", "sta_fast.log"),
                       ("route", "route.log")):
        text = (CASES / file).read_text()
        for old, new in changes.get(name, []):
            assert old in text, f"{old!r} not in {file}"
            text = text.replace(old, new)
        path = tmp_path / file
        path.write_text(text)
        paths[name] = str(path)
    return paths


def run(paths):
    return flow_report.figures(paths["sdc"], paths["slow"], paths["fast"], paths["route"])


# KNOWN ANSWER
def test_known_answer(tmp_path):
    result = run(case_files(tmp_path))
    assert result["serial_clock_ns"] == pytest.approx(0.5)
    assert result["word_clock_ns"] == pytest.approx(1.0)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["setup_slack_slow_ns"] == pytest.approx(0.04125)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.00775)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.233)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.0185)
    assert result["route_violations"] == 0


def test_negative_slack_and_ns_unit(tmp_path):
    paths = case_files(tmp_path, fast=[(" time 1ps", " time 1ns"), ("worst slack min 18.5000", "worst slack min -0.0300")])
    result = run(paths)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.03)
    assert result["setup_slack_fast_ns"] == pytest.approx(233.0)


def test_clocks_by_port_not_by_order(tmp_path):
    sdc = (CASES / "applied.sdc").read_text().splitlines()
    clocks = [line for line in sdc if line.startswith("create_clock")]
    others = [line for line in sdc if not line.startswith("create_clock")]
    path = tmp_path / "swapped.sdc"
    path.write_text("\n".join(others + clocks[::-1]) + "\n")
    paths = case_files(tmp_path)
    paths["sdc"] = str(path)
    result = run(paths)
    assert result["serial_clock_ns"] == pytest.approx(0.5)
    assert result["word_clock_ns"] == pytest.approx(1.0)


def test_main_prints_figures(tmp_path, capsys):
    paths = case_files(tmp_path)
    status = flow_report.main(["--sdc", paths["sdc"], "--slow", paths["slow"], "--fast", paths["fast"],
                               "--route", paths["route"]])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert "hold_slack_fast_ns = 0.0185" in lines
    assert "route_violations = 0" in lines
    assert len(lines) == 8


# WORST OF UNEQUAL VALUES
SPLIT_DERATES = [
    "set_timing_derate -early -cell_delay 0.9500",
    "set_timing_derate -late -cell_delay 1.0800",
    "set_timing_derate -early -net_delay 0.9200",
    "set_timing_derate -late -net_delay 1.0700",
]


@pytest.mark.parametrize("order", [1, -1])
def test_derate_smallest_in_both_orders(tmp_path, order):
    merged = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500"
    paths = case_files(tmp_path, sdc=[(merged, "\n".join(SPLIT_DERATES[::order]))])
    assert run(paths)["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_derate_late_side_smallest_in_both_orders(tmp_path, order):
    lines = ["set_timing_derate -early 0.9000", "set_timing_derate -late 1.0300"]
    merged = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500"
    paths = case_files(tmp_path, sdc=[(merged, "\n".join(lines[::order]))])
    assert run(paths)["derate_pct"] == pytest.approx(3.0)


def test_derate_against_pessimism_is_negative(tmp_path):
    paths = case_files(tmp_path, sdc=[("-early 0.9500", "-early 1.0500")])
    assert run(paths)["derate_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("counts, last", [(("0", "3"), 3), (("3", "0"), 0)])
def test_route_takes_last_iteration_in_both_orders(tmp_path, counts, last):
    paths = case_files(tmp_path, route=[("= 21.", f"= {counts[0]}."), ("violations = 0.", f"violations = {counts[1]}.")])
    assert run(paths)["route_violations"] == last


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("name, change", [
    ("slow", ("worst slack max 41.2500\n", "")),
    ("fast", ("worst slack min 18.5000", "worst slack min INF")),
    ("fast", ("worst slack max 233.0000", "worst slack max 2x3")),
    ("fast", ("worst slack min 18.5000\n", "worst slack min 18.5000\nworst slack min 20.0\n")),
    ("slow", ("timing done\n", "")),
    ("slow", (" time 1ps\n", "")),
    ("slow", (" time 1ps", " time 1 furlong")),
    ("sdc", ("set_timing_derate -late 1.0500\n", "")),
    ("sdc", ("set_timing_derate -early 0.9500", "set_timing_derate -early -cell_delay 0.9500")),
    ("sdc", ("-period 500.0000", "-period fast")),
    ("sdc", ("create_clock -name ck1g -period 1000.0000 [get_ports {ck1g}]\n", "")),
    ("route", ("[INFO DRT-0198] Complete detail routing.\n", "")),
    ("route", ("violations = 0.", "violations = many.")),
])
def test_garbled_input_fails(tmp_path, name, change):
    paths = case_files(tmp_path, **{name: [change]})
    with pytest.raises(flow_report.ReportError):
        run(paths)


def test_route_without_counts_fails(tmp_path):
    paths = case_files(tmp_path)
    pathlib.Path(paths["route"]).write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_report.ReportError):
        run(paths)


@pytest.mark.parametrize("name", ["sdc", "slow", "fast", "route"])
def test_missing_file_fails(tmp_path, name, capsys):
    paths = case_files(tmp_path)
    pathlib.Path(paths[name]).unlink()
    with pytest.raises(flow_report.ReportError):
        run(paths)
    args = ["--sdc", paths["sdc"], "--slow", paths["slow"], "--fast", paths["fast"], "--route", paths["route"]]
    assert flow_report.main(args) == 1
    assert capsys.readouterr().out == ""


# GLOBAL ROUTE
def test_global_overflow_takes_the_last_report(tmp_path):
    assert flow_report.global_overflow(str(CASES / "grt.log")) == 0
    text = (CASES / "grt.log").read_text()
    first, last = text.split("repair_timing")
    path = tmp_path / "grt.log"
    path.write_text(last + "repair_timing" + first)
    assert flow_report.global_overflow(str(path)) == 7


def test_global_route_figures(tmp_path):
    paths = case_files(tmp_path)
    result = flow_report.figures(paths["sdc"], paths["slow"], paths["fast"], str(CASES / "grt.log"), "global")
    assert result["route_violations"] == 0
    assert result["setup_slack_slow_ns"] == pytest.approx(0.04125)


@pytest.mark.parametrize("damage", [
    ("[INFO GRT-0014] Routed nets: 4212\n", ""),
    ("Total           234049         22153            9.47%             0 /  0 /  0", "Total 234049"),
    ("9.47%             0 /  0 /  0", "9.47%             0 /  0 /  x"),
])
def test_global_route_damaged(tmp_path, damage):
    text = (CASES / "grt.log").read_text()
    old, new = damage
    head, tail = text.rsplit("repair_timing", 1)
    assert old in tail
    path = tmp_path / "grt.log"
    path.write_text(head + "repair_timing" + tail.replace(old, new))
    with pytest.raises(flow_report.ReportError):
        flow_report.global_overflow(str(path))


def test_global_route_missing(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.global_overflow(str(tmp_path / "none.log"))
    path = tmp_path / "grt.log"
    path.write_text("[INFO GRT-0014] Routed nets: 12\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.global_overflow(str(path))


def test_command_line_takes_one_router_log(tmp_path, capsys):
    paths = case_files(tmp_path)
    common = ["--sdc", paths["sdc"], "--slow", paths["slow"], "--fast", paths["fast"]]
    assert flow_report.main(common + ["--global-route", str(CASES / "grt.log")]) == 0
    assert "route_violations = 0" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        flow_report.main(common + ["--route", paths["route"], "--global-route", str(CASES / "grt.log")])
    with pytest.raises(SystemExit):
        flow_report.main(common)
