import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def dry_run(patch, folder):
    return subprocess.run(["patch", "-p1", "--dry-run", "--force", "--quiet", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_sources(patch):
    # A fault whose patch no longer applies is no catch at all, so a source change that
    # moves its lines must come with the patch made again.
    result = dry_run(patch, ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("label, applies", [("trim_hi0_b", True), ("trim_hi1_b", False)])
def test_dry_run_tells_a_stale_patch(tmp_path, label, applies):
    source = tmp_path / "cells" / "leg.sch"
    source.parent.mkdir()
    source.write_text(f"C {{nfet.sym}} 0 0 0 0 {{name=N1 nfin=12}}\nC {{lab_pin.sym}} 0 0 0 0 {{lab={label}}}\n")
    patch = tmp_path / "fault.patch"
    patch.write_text("Deliberate test bug\n--- a/cells/leg.sch\n+++ b/cells/leg.sch\n@@ -1,2 +1,2 @@\n"
                     " C {nfet.sym} 0 0 0 0 {name=N1 nfin=12}\n-C {lab_pin.sym} 0 0 0 0 {lab=trim_hi0_b}\n"
                     "+C {lab_pin.sym} 0 0 0 0 {lab=trim_hi4_b}\n")
    assert (dry_run(patch, tmp_path).returncode == 0) == applies
    assert "trim_hi4_b" not in source.read_text()
