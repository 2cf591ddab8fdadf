import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "signoff_table"
sys.path.insert(0, str(ROOT / "doc"))

import signoff_table  # noqa: E402


def run(capsys, values, limits=CASES / "limits.toml"):
    status = signoff_table.main([str(values), "--limits", str(limits)])
    return status, capsys.readouterr()


def test_every_row_at_its_corners(capsys):
    status, out = run(capsys, CASES / "values.csv")
    assert status == 0
    lines = out.out.splitlines()
    assert lines[0] == "| row | limit | tt_25c | ss_100c |"
    assert "| swing | at least 0.36 Vppd |  | 0.4305 |" in lines
    assert "| impedance | 45 to 55 Ohm | 50.33 | 51.39 |" in lines
    assert "| wide (wirescale 2.0) | at least 0.4 (stretch) |  | 0.5757 |" in lines
    # a row with no value at its corner says so, and never shows a zero
    assert "| slack | at least 0 | not measured |  |" in lines


def test_garbled_value_fails(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("51.3891", "51.3x"))
    status, out = run(capsys, values)
    assert status == 1 and "not a number" in out.err


def test_missing_or_foreign_file_fails(tmp_path, capsys):
    assert run(capsys, tmp_path / "none.csv")[0] == 1
    other = tmp_path / "other.csv"
    other.write_text("name,value\nswing,1\n")
    assert run(capsys, other)[0] == 1
    assert run(capsys, CASES / "values.csv", limits=tmp_path / "none.toml")[0] == 1
