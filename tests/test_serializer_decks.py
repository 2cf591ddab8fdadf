import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import serializer_stim as stim  # noqa: E402


def run(tmp_path, dj_only, printed=""):
    """benches/serializer.sh with an ngspice that prints the given text and fails at once."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\necho '{printed}'\nexit 3\n")
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder), SIGNOFF_VDD="0.7",
               SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice", SERIALIZER_DJ_ONLY=str(dj_only))
    done = subprocess.run(["bash", str(ROOT / "benches/serializer.sh")], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    return folder, done.stderr


def deck(tmp_path, dj_only):
    folder, _ = run(tmp_path, dj_only)
    return (folder / "deck.sp").read_text().splitlines()


def test_bench_deck_keeps_its_step_and_operating_point(tmp_path):
    lines = deck(tmp_path, 0)
    assert ".tran 1p 1.95e-9 0 2p" in lines
    assert not any(line.startswith(".save") or "noopiter" in line for line in lines)
    assert sum(line.startswith("xff_") for line in lines) == 16


def test_dj_deck_saves_every_probe(tmp_path):
    lines = deck(tmp_path, 1)
    assert ".tran 1p 1.95e-9 0 2.25p" in lines
    assert ".option noopiter gminsteps=0" in lines
    assert not any(line.startswith("xff_") for line in lines)
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    written = [vector for vector, _ in stim.probes()]
    assert len(saved) == len(written) == len(stim.COLUMNS)
    assert saved == [vector.replace("i(vdda)", "vdda#branch") for vector in written]


def test_dj_deck_falls_back_to_gmin_stepping(tmp_path):
    folder, stderr = run(tmp_path, 1, "Warning: source stepping failed")
    assert "run again with gmin stepping" in stderr
    lines = (folder / "deck_gmin.sp").read_text().splitlines()
    assert ".option noopiter gminsteps=0" not in lines and ".tran 1p 1.95e-9 0 2.25p" in lines
    assert ".option noopiter gminsteps=0" in (folder / "deck.sp").read_text().splitlines()
    assert len((folder / "cpu.txt").read_text().splitlines()) == 2


def test_bench_deck_has_no_gmin_fallback(tmp_path):
    folder, stderr = run(tmp_path, 0, "Warning: source stepping failed")
    assert "gmin" not in stderr and not (folder / "deck_gmin.sp").exists()
