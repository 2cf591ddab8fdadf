import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "build" / "cells").glob("*.spice"))

# fF a fin, from the kit's extracted INVx4, INVx8 and INVx13
PER_FIN = {"Cg": ("g", "b", 0.017), "Cd": ("d", "b", 0.005), "Cm": ("d", "g", 0.012)}


def missing_loads(text):
    """Devices of a netlist whose per-fin loads are absent or wrong, with the reason."""
    devices, loads = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] == "N":
            nfin = re.search(r"nfin=(\d+)", line)
            devices[fields[0]] = (dict(zip("dgsb", fields[1:5])), int(nfin.group(1)) if nfin else None)
        elif fields[0][:2] in PER_FIN and fields[0][2:3] == "N":
            loads[fields[0]] = fields[1:]
    wrong = []
    for name, (pins, nfin) in devices.items():
        for prefix, (first, second, per_fin) in PER_FIN.items():
            load = loads.get(prefix + name)
            expected = [pins[first], pins[second], f"{{{nfin} * {per_fin}f*cscale*wirescale}}"]
            if load is None:
                wrong.append(f"{name}: no {prefix} load")
            elif [load[0], load[1], " ".join(load[2:])] != expected:
                wrong.append(f"{name}: {prefix} load {' '.join(load)}, not {' '.join(expected)}")
    return wrong


def test_cells_are_built():
    assert len(NETLISTS) >= 21


@pytest.mark.parametrize("netlist", NETLISTS, ids=[path.stem for path in NETLISTS])
def test_every_device_carries_its_loads(netlist):
    assert missing_loads(netlist.read_text()) == []


def test_known_pre_driver_stage():
    text = (ROOT / "build" / "cells" / "predrv_pu.spice").read_text()
    assert "CgNyb4p yb3 VDD {1001 * 0.017f*cscale*wirescale}" in text
    assert "CmNyb4p yb yb3 {1001 * 0.012f*cscale*wirescale}" in text


DEVICE = "Nx1 out in VSS VSS nmos_lvt nfin=4 l=20n\n"


def test_a_missing_load_is_found():
    text = DEVICE + "CgNx1 in VSS {4 * 0.017f*cscale*wirescale}\nCdNx1 out VSS {4 * 0.005f*cscale*wirescale}\n"
    assert missing_loads(text) == ["Nx1: no Cm load"]


def test_swapped_nodes_and_wrong_fins_are_found():
    text = (DEVICE + "CgNx1 out VSS {4 * 0.017f*cscale*wirescale}\n"
            "CdNx1 out VSS {2 * 0.005f*cscale*wirescale}\nCmNx1 out in {4 * 0.012f*cscale*wirescale}\n")
    assert len(missing_loads(text)) == 2
