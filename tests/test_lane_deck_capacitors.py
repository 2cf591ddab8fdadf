import sys, pathlib
sys.path.insert(0, "/work/wE/benches")
import lane_deck

CAPACITORS = """\
.subckt cell VDD VSS a y
Np y a VDD VDD pmos_lvt nfin=3 l=20n
Cg1 a VDD {3 * 0.017f*cscale*wirescale}
Cw a VSS {0.15f*cscale*wirescale}   $ wire
Cm1 y a {3 * 0.012f*cscale*wirescale}
Cm2 a y 2f m=3
Cg2 a VSS {2 * 0.017f*cscale*wirescale} m=1
Cic y VSS 1f ic=0.7
Cy y VSS 1f
.ends cell
"""


def test_parallel_capacitors_sum_into_one():
    netlist = lane_deck.read_netlist(CAPACITORS)
    assert lane_deck.merge_capacitors(netlist) == 2
    body = netlist.subcircuits["cell"].body
    assert body == [
        "Np y a VDD VDD pmos_lvt nfin=3 l=20n",
        "Cg1 a VDD {(3 * 0.017f*cscale*wirescale)}",
        "Cw a VSS {(0.15f*cscale*wirescale)+(2 * 0.017f*cscale*wirescale)}",
        "Cm1 y a {(3 * 0.012f*cscale*wirescale)+(2f)*3}",
        # a capacitor with another parameter stays as it is
        "Cic y VSS 1f ic=0.7",
        "Cy y VSS {(1f)}",
    ]


def test_capacitor_merge_keeps_the_total():
    netlist = lane_deck.read_netlist(CAPACITORS)
    lane_deck.merge_capacitors(netlist)
    total = 0.0
    for line in netlist.subcircuits["cell"].body:
        if line.startswith("C") and "ic=" not in line:
            value = line.split(None, 3)[3].strip("{}").replace("f", "e-15")
            total += eval(value, {"cscale": 1.0, "wirescale": 1.0})
    expected = (3 * 0.017 + 0.15 + 3 * 0.012 + 3 * 2 + 2 * 0.017 + 1) * 1e-15
    assert abs(total - expected) < 1e-24
