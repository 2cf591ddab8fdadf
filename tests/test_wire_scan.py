import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wire_scan  # noqa: E402

LANE = {
    "bit_errors": 0, "bits_checked": 254, "eye_width_ui": 0.412, "outer_swing_vppd": 0.421,
    "energy_pj_per_bit": 0.205, "latency_ps": 1017.8,
    "eye_lower_width_ui": 0.455, "eye_lower_height_v": 0.071,
    "eye_middle_width_ui": 0.412, "eye_middle_height_v": 0.052,
    "eye_upper_width_ui": 0.430, "eye_upper_height_v": 0.060,
}


def serializer_figures(setup=60.0, hold=50.0):
    figures = {"main_errors": 0, "post_errors": 0, "decode_skew_ps": 0.35, "power_mw": 0.6}
    for stage in wire_scan.STAGES:
        figures[f"{stage}_setup_ps"] = 100.0
        figures[f"{stage}_hold_ps"] = 100.0
    figures["first0_setup_ps"] = setup
    figures["main3_hold_ps"] = hold
    figures["setup_margin_min_ps"] = min(setup, 100.0)
    figures["hold_margin_min_ps"] = min(hold, 100.0)
    return figures


def write_run(root, bench, corner, wirescale, figures, extra=""):
    folder = root / f"{bench}_{corner}_ws{wirescale}" / "spec" / bench / f"{corner}_wirescale_{wirescale}"
    folder.mkdir(parents=True)
    lines = ["WARNING: LANE_CODES is set", "run0: words 0 to 7, checks symbols 8 to 55"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n" + extra)


def test_reads_figures_and_skips_other_lines(tmp_path):
    write_run(tmp_path, "lane", "ss_100c", "2.0", LANE)
    figures = wire_scan.read_run(tmp_path, "lane", "ss_100c", "2.0")
    assert figures["eye_width_ui"] == pytest.approx(0.412)
    assert figures["latency_ps"] == pytest.approx(1017.8)
    assert len(figures) == len(LANE)


@pytest.mark.parametrize("setup, hold, where", [(20.0, 40.0, "first0 setup"), (40.0, 20.0, "main3 hold")])
def test_worst_margin_in_both_orders(setup, hold, where):
    value, stage = wire_scan.worst_margin(serializer_figures(setup, hold))
    assert value == pytest.approx(20.0)
    assert stage == where


def test_table_and_lane_check(tmp_path):
    write_run(tmp_path, "lane", "ss_100c", "2.0", LANE)
    write_run(tmp_path, "serializer", "ss_100c", "2.0", serializer_figures(61.7, 52.4))
    text, failed = wire_scan.table(tmp_path, ["ss_100c"], ["2.0"])
    assert failed == []
    row = text.splitlines()[1]
    assert "0/254" in row and "0.412" in row and "52.4 (main3 hold)" in row
    assert wire_scan.main(["lane-ok", "--dir", str(tmp_path), "--corner", "ss_100c", "--wirescale", "2.0"]) == 0


def test_lane_with_errors_stops_the_scan(tmp_path):
    write_run(tmp_path, "lane", "ss_100c", "3.0", dict(LANE, bit_errors=3))
    assert wire_scan.main(["lane-ok", "--dir", str(tmp_path), "--corner", "ss_100c", "--wirescale", "3.0"]) == 1


def test_missing_run_fails(tmp_path):
    with pytest.raises(wire_scan.RunFailed):
        wire_scan.read_run(tmp_path, "lane", "ss_100c", "2.0")
    write_run(tmp_path, "serializer", "ss_100c", "2.0", serializer_figures())
    text, failed = wire_scan.table(tmp_path, ["ss_100c"], ["2.0"])
    assert failed == [("lane", "ss_100c", "2.0")] and "failed" in text
    assert wire_scan.main(["table", "--dir", str(tmp_path), "--corner", "ss_100c", "--wirescale", "2.0",
                           "--out", str(tmp_path / "table.txt")]) == 1


def test_failed_bench_without_figures_fails(tmp_path):
    partial = {name: value for name, value in LANE.items() if name != "eye_width_ui"}
    write_run(tmp_path, "lane", "ss_100c", "2.0", partial, "the code chain failed\n")
    with pytest.raises(wire_scan.RunFailed, match="eye_width_ui"):
        wire_scan.read_run(tmp_path, "lane", "ss_100c", "2.0")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "lane", "ss_100c", "2.0", dict(LANE, eye_width_ui="0.4x1"))
    with pytest.raises(ValueError, match="eye_width_ui"):
        wire_scan.read_run(tmp_path, "lane", "ss_100c", "2.0")


def test_plot_needs_a_lane_point(tmp_path):
    write_run(tmp_path, "serializer", "ss_100c", "1.0", serializer_figures())
    out = tmp_path / "margin.png"
    assert wire_scan.main(["plot", "--dir", str(tmp_path), "--corner", "ss_100c", "--wirescale", "1.0",
                           "--out", str(out)]) == 1
    write_run(tmp_path, "lane", "ss_100c", "1.0", LANE)
    assert wire_scan.main(["plot", "--dir", str(tmp_path), "--corner", "ss_100c", "--wirescale", "1.0",
                           "--out", str(out)]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_scan_may_end_on_a_failed_lane(tmp_path):
    for scale in ("1.0", "2.0"):
        write_run(tmp_path, "serializer", "ss_100c", scale, serializer_figures())
    write_run(tmp_path, "lane", "ss_100c", "1.0", LANE)
    outputs = ["--table", str(tmp_path / "scan.txt"), "--plot", str(tmp_path / "scan.png")]
    scan = ["scan", "--dir", str(tmp_path), "--corner", "ss_100c", "--wirescale"]
    assert wire_scan.main(scan + ["1.0", "2.0"] + outputs) == 0
    assert "failed" in (tmp_path / "scan.txt").read_text()
    write_run(tmp_path, "lane", "ss_100c", "3.0", LANE)
    write_run(tmp_path, "serializer", "ss_100c", "3.0", serializer_figures())
    assert wire_scan.main(scan + ["1.0", "2.0", "3.0"] + outputs) == 1
