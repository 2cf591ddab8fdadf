import gzip
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import liberty_subset  # noqa: E402

HEAD = 'library (lib) {\n  time_unit : "1ps";\n'
CELLS = {
    "INVx1_ASAP7_75t_L": '  cell (INVx1_ASAP7_75t_L) {\n    area : 0.04;\n    pin (A) { direction : input; }\n  }\n',
    "AO221x1_ASAP7_75t_L": '  cell ("AO221x1_ASAP7_75t_L") {\n    pin (Y) { function : "(A1*A2)+(B1*B2)+C"; }\n  }\n',
    "HAxp5_ASAP7_75t_L": '  cell (HAxp5_ASAP7_75t_L) {\n    pin (CON) { direction : output; }\n  }\n',
}


def write_kit(tmp_path, cells=CELLS, gz=False, dont_use="AO221* *xp*_ASAP7*"):
    text = HEAD + "".join(cells.values()) + "}\n"
    libs = []
    for corner in ("slow", "fast"):
        path = tmp_path / f"{corner}.lib" if not gz else tmp_path / f"{corner}.lib.gz"
        if gz:
            with gzip.open(path, "wt") as handle:
                handle.write(text)
        else:
            path.write_text(text)
        libs.append(path)
    adder = tmp_path / "adder.v"
    adder.write_text("module adder(); HAxp5_ASAP7_75t_L half(); endmodule\n")
    kit = tmp_path / "kit.txt"
    kit.write_text(f"WC_NLDM_LIB_FILES: {libs[0]}\nBC_NLDM_LIB_FILES: {libs[1]}\nDONT_USE_CELLS: {dont_use}\n"
                   f"ADDER_MAP_FILE: {adder}\n")
    return kit


def test_drops_listed_cells_and_keeps_mapped_ones(tmp_path, capsys):
    liberty_subset.main(write_kit(tmp_path, gz=True), tmp_path / "out")
    printed = capsys.readouterr().out.split()
    assert printed == [f"WC_NLDM_LIB_FILES={tmp_path / 'out' / 'slow.lib'}", f"BC_NLDM_LIB_FILES={tmp_path / 'out' / 'fast.lib'}"]
    text = (tmp_path / "out" / "slow.lib").read_text()
    assert "INVx1_ASAP7_75t_L" in text and "AO221x1" not in text
    # the half adder matches *xp* but the adder map instantiates it
    assert "HAxp5_ASAP7_75t_L" in text
    assert text.startswith(HEAD) and text.rstrip().endswith("}")
    assert text.count("{") == text.count("}")


def test_unbalanced_cell_fails(tmp_path):
    cells = dict(CELLS, INVx1_ASAP7_75t_L='  cell (INVx1_ASAP7_75t_L) {\n    pin (A) {\n')
    kit = write_kit(tmp_path, cells={"INVx1_ASAP7_75t_L": cells["INVx1_ASAP7_75t_L"]})
    (tmp_path / "slow.lib").write_text(HEAD + cells["INVx1_ASAP7_75t_L"])
    with pytest.raises(SystemExit, match="unbalanced"):
        liberty_subset.main(kit, tmp_path / "out")


def test_library_left_empty_fails(tmp_path):
    cells = {name: text for name, text in CELLS.items() if not name.startswith("HA")}
    with pytest.raises(SystemExit, match="would keep 0 of 2"):
        liberty_subset.main(write_kit(tmp_path, cells=cells, dont_use="*"), tmp_path / "out")


def test_missing_variable_fails(tmp_path):
    kit = write_kit(tmp_path)
    kit.write_text("\n".join(line for line in kit.read_text().splitlines() if not line.startswith("DONT_USE")))
    with pytest.raises(SystemExit, match="DONT_USE_CELLS"):
        liberty_subset.main(kit, tmp_path / "out")
