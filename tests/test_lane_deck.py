import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane_deck  # noqa: E402
from lanemeasure import GRAY, LEVEL_OF, load_levels, load_timing, prbs7, symbols_from_bits  # noqa: E402

CODES = "zc_o = 8\nzc_m = 9\nbp_o = 20\nbn_o = 41\nbp_m = 3\nbn_m = 60\nc10 = 16\nc01 = 17\nffe = 6\n"
LEVELS = symbols_from_bits(prbs7(2 * 8 * 64))


def word_lines(levels):
    lines = []
    for word in range(len(levels) // 8):
        msb = sum(GRAY[levels[8 * word + k]][0] << k for k in range(8))
        lsb = sum(GRAY[levels[8 * word + k]][1] << k for k in range(8))
        lines.append(f"{msb:02X} {lsb:02X}")
    return "\n".join(lines) + "\n"


WORDS = word_lines(LEVELS)


REPLICA_PORTS = " ".join([f"{bus}{bit}" for bus in ("bp_o", "bn_o", "bp_m", "bn_m") for bit in range(6)]
                         + [f"{bus}{bit}" for bus in ("zc_o", "zc_m") for bit in range(5)]
                         + ["sel0", "sel1", "sel2", "zq", "out", "ref"])
KIT_SP = """* kit cells in the order of the kit's SPICE
.subckt DFFHQNx1_ASAP7_75t_L VSS VDD CLK D QN
M0 QN D VSS VSS nmos_lvt nfin=2
.ends DFFHQNx1_ASAP7_75t_L
.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
M0 Y A VSS VSS nmos_lvt nfin=2
.ends
.subckt BUFx4_ASAP7_75t_L VSS VDD A Y
M0 Y A VSS VSS nmos_lvt nfin=4
.ends
.subckt decap VDD VSS
Nbank VSS VDD VSS VSS nmos_lvt nfin=1000 l=20n
.ends
"""
CALIBRATION_CELLS = f"""* calibration cells
.subckt replica VDD VSS {REPLICA_PORTS}
Nsw out sel0 VSS VSS nmos_lvt nfin=2 l=20n
.ends
.subckt comparator VDD VSS inp inn swap trim0 trim1 trim2 trim3 trim4 ck q
Nck q ck VSS VSS nmos_lvt nfin=2 l=20n
.ends
.subckt esd_pad VSS pad
Nesd pad VSS VSS VSS nmos_lvt nfin=40 l=20n
.ends
"""


class Arguments:
    root = str(ROOT)
    header = "header.spice"
    symbols = 127
    runs = 4
    lead = 1
    divider_ic = [("xslice.xclock.xdiv1.state", "0")]
    ck2g_parity = 0
    merge = True
    calibration = True
    netlist_path = "cells_lane.spice"
    nodeset = "op/nodeset.sp"
    start = "start.sp"
    duty = 0.5
    qskew = 0.0


@pytest.fixture
def arguments(tmp_path):
    (tmp_path / "codes.txt").write_text(CODES)
    (tmp_path / "words.txt").write_text(WORDS)
    (tmp_path / "cells.spice").write_text(KIT_SP + CALIBRATION_CELLS)
    arguments = Arguments()
    arguments.codes = lane_deck.read_codes(tmp_path / "codes.txt")
    arguments.words = lane_deck.read_words(tmp_path / "words.txt")
    arguments.netlist_file = tmp_path / "cells.spice"
    arguments.netlist = lane_deck.read_netlist(KIT_SP + CALIBRATION_CELLS)
    return arguments


def source_points(lines, node):
    """(time, level) pairs of a word source's PWL, levels as 0 or 1."""
    line = next(line for line in lines if line.startswith(f"v{node} "))
    pairs = re.findall(r"([\d.]+)p \{(\d)\*vdd\}", line)
    return [(float(time) * 1e-12, int(level)) for time, level in pairs]


def level_at(points, time):
    level = points[0][1]
    for at, value in points:
        if at <= time:
            level = value
    return level


# CODES

def test_codes_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# typical\n" + CODES)
    codes = lane_deck.read_codes(path)
    assert codes["bn_m"] == 60 and codes["c01"] == 17 and codes["ffe"] == 6


@pytest.mark.parametrize("text", [
    CODES.replace("zc_m = 9\n", ""),
    CODES.replace("ffe = 6", "ffe = 8"),
    CODES.replace("bp_o = 20", "bp_o = 64"),
    CODES.replace("c10 = 16", "c10 = sixteen"),
    CODES + "gain = 3\n",
    CODES + "ffe = 5\n",
    "",
])
def test_codes_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lane_deck.read_codes(path)


def test_code_bits_lsb_first(arguments):
    bits = dict(lane_deck.code_bits(arguments.codes))
    assert [bits[f"zm{k}"] for k in range(4)] == [1, 0, 0, 1]
    assert [bits[f"bno{k}"] for k in range(6)] == [1, 0, 0, 1, 0, 1]
    assert [bits[f"c01_{k}"] for k in range(5)] == [1, 0, 0, 0, 1]


# WORDS

def test_words_decode_to_prbs7(arguments):
    assert len(arguments.words) == 64
    assert arguments.words[0] == (0x0F, 0x47)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("0F 47", "0F 46", 1),                      # one LSB bit wrong
    lambda text: text.replace("0F 47", "47 0F", 1),                      # streams swapped
    lambda text: "".join(text.splitlines(keepends=True)[1:]),             # starts a word late
    lambda text: text.replace("0F 47", "0F47", 1),
    lambda text: text.replace("0F 47", "0F 47 00", 1),
    lambda text: text.replace("0F 47", "0F 4G", 1),
    lambda text: text.replace("0F 47\n", "0F 47\n\n", 1),
    lambda text: "",
])
def test_words_not_prbs7_fail(tmp_path, change):
    path = tmp_path / "words.txt"
    path.write_text(change(WORDS))
    with pytest.raises(ValueError):
        lane_deck.read_words(path)


def test_missing_words_fail(tmp_path):
    with pytest.raises(ValueError):
        lane_deck.read_words(tmp_path / "words.txt")


# SPLIT

@pytest.mark.parametrize("runs, counts", [(4, [32, 32, 32, 31]), (3, [48, 40, 39]), (2, [64, 63]), (1, [127])])
def test_split_checks_every_prbs7_symbol_once(arguments, runs, counts):
    parts = lane_deck.split(arguments.words, 127, runs)
    checked = []
    for part in parts:
        begin = 8 * part.first_word
        checked += range(begin + part.checked[0], begin + part.checked[1])
    assert len(checked) == 127
    assert sorted(index % 127 for index in checked) == list(range(127))
    assert [part.checked[1] - part.checked[0] for part in parts] == counts


def test_split_starts_on_words_with_lead_and_trail(arguments):
    for part in lane_deck.split(arguments.words, 127, 4):
        assert part.checked[0] == 8 * lane_deck.LEAD_WORDS
        assert len(part.words) * 8 > part.checked[1]
        assert part.words == arguments.words[part.first_word:part.first_word + len(part.words)]
    assert [part.first_word for part in lane_deck.split(arguments.words, 127, 4)] == [0, 4, 8, 12]


def test_bench_splits_into_two_runs(arguments):
    parts = lane_deck.split(arguments.words)
    assert [(part.first_word, part.checked) for part in parts] == [(0, (8, 72)), (8, (8, 71))]


def test_split_with_two_lead_words(arguments):
    parts = lane_deck.split(arguments.words, 127, 2, lead=2)
    assert [part.first_word for part in parts] == [0, 8]
    assert [part.checked for part in parts] == [(16, 80), (16, 79)]
    checked = [8 * part.first_word + index for part in parts for index in range(*part.checked)]
    assert checked == list(range(16, 143))


@pytest.mark.parametrize("symbols, runs, counts", [(32, 4, [8, 8, 8, 8]), (127, 1, [127]), (40, 2, [24, 16])])
def test_split_other_counts(arguments, symbols, runs, counts):
    parts = lane_deck.split(arguments.words, symbols, runs)
    assert [part.checked[1] - part.checked[0] for part in parts] == counts


@pytest.mark.parametrize("symbols, runs, words", [(128, 4, 64), (0, 4, 64), (8, 4, 64), (127, 4, 16), (127, 0, 64)])
def test_split_impossible_fails(arguments, symbols, runs, words):
    with pytest.raises(ValueError):
        lane_deck.split(arguments.words[:words], symbols, runs)


# DECKS

def test_run_folders(arguments, tmp_path):
    lane_deck.write(arguments, tmp_path)
    checked = []
    for index, part in enumerate(lane_deck.split(arguments.words, 127, arguments.runs)):
        folder = tmp_path / f"run{index}"
        sent = load_levels(folder / "sent.txt")
        timing = load_timing(folder / "timing.txt")
        assert sent == LEVELS[8 * part.first_word:8 * (part.first_word + len(part.words))]
        start, stop = timing["checked"]
        checked += sent[start:stop]
        assert timing["stop"] == pytest.approx(timing["t_first"] + (stop + 1) * lane_deck.UI + lane_deck.MAX_LATENCY)
        deck = (folder / "lane.sp").read_text()
        assert f".tran 0.5p {timing['stop'] * 1e12:.1f}p" in deck
        assert ".options klu" in deck and "set num_threads=1" in deck
        assert ".option method=gear" in deck
    assert checked == LEVELS[8:135]

    model_sent = load_levels(tmp_path / "model" / "sent.txt")
    model_timing = load_timing(tmp_path / "model" / "timing.txt")
    start, stop = model_timing["checked"]
    assert model_timing["t_first"] == 0.0
    assert model_sent[start:stop] == checked


def test_word_bits_in_send_order(arguments):
    """Bit k of word n holds symbol 8n + k, inverted for the flip-flop's QN output."""
    part = lane_deck.split(arguments.words)[1]
    lines, first = lane_deck.build(arguments, part)
    levels = LEVELS[8 * part.first_word:]
    for stream, position in (("msb", 0), ("lsb", 1)):
        for lane in range(8):
            points = source_points(lines, f"d{stream}{lane}")
            for word in range(len(part.words)):
                middle = first + (word + 0.5) * lane_deck.WORD
                expected = 1 - GRAY[levels[8 * word + lane]][position]
                assert level_at(points, max(middle, lane_deck.PREAMBLE_END + lane_deck.DATA_EDGE)) == expected


def test_preamble_is_the_same_in_every_run(arguments):
    """Through the operating point every run holds the first word of PRBS7."""
    sources = set()
    for part in lane_deck.split(arguments.words):
        lines, _ = lane_deck.build(arguments, part)
        held = {}
        for stream in ("msb", "lsb"):
            for lane in range(8):
                held[(stream, lane)] = 1 - source_points(lines, f"d{stream}{lane}")[0][1]
        sources.add(tuple(sorted(held.items())))
        levels = [LEVEL_OF[(held[("msb", lane)], held[("lsb", lane)])] for lane in range(8)]
        assert levels == LEVELS[:8]
    assert len(sources) == 1


@pytest.mark.parametrize("parity", [0, 1])
def test_word_changes_half_a_word_from_capture(arguments, parity):
    """Word 0 is taken on the first rising edge of ck2g, and every change sits half a word from a capture."""
    arguments.ck2g_parity = parity
    lines, first = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    capture = lane_deck.CLOCK_START + parity * lane_deck.WORD / 2 + lane_deck.CHAIN_DELAY
    assert first + lane_deck.WORD / 2 == pytest.approx(capture)
    changes = [float(time) * 1e-12 for line in lines if line.startswith("vd")
               for time in re.findall(r"([\d.]+)p \{", line)[1::2]]
    later = [time for time in changes if time > lane_deck.PREAMBLE_END]
    assert later
    for time in later:
        offset = (time - capture) % lane_deck.WORD
        assert abs(offset - lane_deck.WORD / 2) < 1e-13
    assert lane_deck.PREAMBLE_END + lane_deck.DATA_EDGE < lane_deck.CLOCK_START


def test_states_differ_by_half_a_word(arguments):
    part = lane_deck.split(arguments.words)[0]
    firsts = []
    for parity in (0, 1):
        arguments.ck2g_parity = parity
        firsts.append(lane_deck.build(arguments, part)[1])
    assert firsts[1] - firsts[0] == pytest.approx(lane_deck.WORD / 2)


def test_clock_phases_in_quadrature(arguments):
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    delays = {}
    for line in lines:
        if match := re.match(r"v(ck\d+) \S+ 0 pulse\((\S+) (\S+) ([\d.]+)p", line):
            rising = match[3] == "{vdd}"
            delays[match[1]] = float(match[4]) + (0 if rising else 2 * lane_deck.UI * 1e12)
    period = 4 * lane_deck.UI * 1e12
    assert (delays["ck90"] - delays["ck0"]) % period == pytest.approx(62.5)
    assert (delays["ck180"] - delays["ck0"]) % period == pytest.approx(125)
    assert (delays["ck270"] - delays["ck0"]) % period == pytest.approx(187.5)


def test_clock_phases_start_in_steady_state(arguments):
    """At t = 0, before ck0's first rise, ck90 and ck180 are high, ck0 and ck270 low."""
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    start = {}
    for line in lines:
        if match := re.match(r"v(ck\d+) \S+ 0 pulse\((\S+) ", line):
            start[match[1]] = match[2] == "{vdd}"
    assert start == {"ck0": False, "ck90": True, "ck180": True, "ck270": False}


def test_divider_start_state_set(arguments):
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    assert ".ic v(xslice.xclock.xdiv1.state)=0" in lines


# NETLIST

UNITS = """* units in parallel
.subckt leg VDD VSS g out
Nsw mid g VSS VSS nmos_lvt nfin=4 l=20n
Rb mid out {100*rscale} m=1
C1 mid VSS {0.15f*cscale*wirescale}
xb VDD VSS g bias
.ends leg
.subckt bias VDD VSS g
Nb g g VDD VDD pmos_lvt nfin=2 l=20n m=2
.ends
.subckt sourced VDD VSS g out
vtie g out 0
.ends
.subckt set VDD VSS g h out
x0 VDD VSS g out leg
x1 VDD VSS g out leg
x2 VDD VSS g out leg
x3 VDD VSS h out leg
x4 VDD VSS g out leg par=2
x5 VDD VSS g out sourced
x6 VDD VSS g out sourced
.ends set
.subckt leg VDD VSS g out
Nother out g VSS VSS nmos_lvt nfin=99 l=20n
.ends
"""


def test_netlist_keeps_the_first_definition():
    netlist = lane_deck.read_netlist(UNITS)
    assert "nfin=99" not in netlist.text()
    assert netlist.ports("LEG") == ["VDD", "VSS", "g", "out"]
    with pytest.raises(ValueError):
        netlist.ports("nothing")


def test_parallel_instances_merge_into_one_scaled_copy():
    netlist = lane_deck.read_netlist(UNITS)
    assert lane_deck.merge_parallel(netlist) == 2
    body = netlist.subcircuits["set"].body
    assert body[0] == "x0 VDD VSS g out leg_par3"
    assert "x3 VDD VSS h out leg" in body and "x4 VDD VSS g out leg par=2" in body
    # a source cannot take a multiplier, so its copies stay apart
    assert "x5 VDD VSS g out sourced" in body and "x6 VDD VSS g out sourced" in body

    scaled = netlist.subcircuits["leg_par3"].body
    assert "Nsw mid g VSS VSS nmos_lvt nfin=4 l=20n m=3" in scaled
    assert "Rb mid out {100*rscale} m=3" in scaled
    assert "C1 mid VSS {0.15f*cscale*wirescale} m=3" in scaled
    assert "xb VDD VSS g bias_par3" in scaled
    assert netlist.subcircuits["bias_par3"].body == ["Nb g g VDD VDD pmos_lvt nfin=2 l=20n m=6"]
    assert ".subckt leg_par3 VDD VSS g out" in netlist.text()


def test_merging_keeps_the_device_count_of_each_kind():
    before = lane_deck.read_netlist(UNITS)
    after = lane_deck.read_netlist(UNITS)
    lane_deck.merge_parallel(after)
    top = ["xset VDD 0 g h out set"]
    assert lane_deck.count_devices(before.subcircuits, top) == 10
    assert lane_deck.count_devices(after.subcircuits, top) == 6


def test_kit_cells_connect_by_port_name(arguments):
    """The kit's SPICE and its schematic list the flip-flop's ports in different orders."""
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    assert "xffmsb0 0 vddb ckw dmsb0 msb0 DFFHQNx1_ASAP7_75t_L" in lines
    assert "xtree3 0 vddb tree2 ckw BUFx4_ASAP7_75t_L" in lines

    schematic = KIT_SP.replace("DFFHQNx1_ASAP7_75t_L VSS VDD CLK D QN", "DFFHQNx1_ASAP7_75t_L CLK D QN VDD VSS")
    arguments.netlist = lane_deck.read_netlist(schematic)
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    assert "xffmsb0 ckw dmsb0 msb0 vddb 0 DFFHQNx1_ASAP7_75t_L" in lines


@pytest.mark.parametrize("change", [
    lambda text: text.replace("VSS VDD CLK D QN", "VSS VDD CLK D Q"),
    lambda text: text.replace("VSS VDD CLK D QN", "VSS VDD CLK D QN RN"),
    lambda text: text.replace("BUFx4_ASAP7_75t_L", "BUFx8_ASAP7_75t_L"),
])
def test_kit_cells_of_other_ports_fail(arguments, change):
    arguments.netlist = lane_deck.read_netlist(change(KIT_SP))
    with pytest.raises(ValueError):
        lane_deck.build(arguments, lane_deck.split(arguments.words)[0])


# OPERATING POINT

NODES = """* Intermediate Transient Solution
* Circuit: * kahlevel lane, shared operating point
* Recorded at simulation time: 1e-12
.ic v(vdd) = 0.7
.ic v(xslice.xclock.c0) = 1.2345e-05
.ic v(xslice.xdrvp.xouter.pm) = -0.0021
"""


def test_nodeset_from_the_operating_point():
    assert lane_deck.nodeset_text(NODES).splitlines() == [
        ".nodeset v(vdd)=0.7", ".nodeset v(xslice.xclock.c0)=1.2345e-05", ".nodeset v(xslice.xdrvp.xouter.pm)=-0.0021"]


@pytest.mark.parametrize("text", [
    "",
    "* only comments\n",
    NODES.replace("= 0.7", "= high"),
    NODES.replace("= 0.7", "= nan"),
    NODES.replace("= 0.7", "= 70"),
    NODES.replace(".ic v(vdd) = 0.7", ".ic v(vdd) 0.7"),
    NODES + "Error: no convergence\n",
])
def test_garbled_nodes_fail(text):
    with pytest.raises(ValueError):
        lane_deck.nodeset_text(text)


def test_nodeset_command(tmp_path):
    (tmp_path / "nodes.txt").write_text(NODES)
    assert lane_deck.main(["nodeset", str(tmp_path / "nodes.txt"), str(tmp_path / "nodeset.sp")]) == 0
    assert (tmp_path / "nodeset.sp").read_text().startswith(".nodeset v(vdd)=0.7\n")
    (tmp_path / "nodes.txt").write_text("")
    assert lane_deck.main(["nodeset", str(tmp_path / "nodes.txt"), str(tmp_path / "other.sp")]) == 1
    assert not (tmp_path / "other.sp").exists()


def test_operating_point_deck_holds_every_source_still(arguments):
    """The shared operating point is written before any source of any run moves."""
    lines = lane_deck.operating_point(arguments, lane_deck.split(arguments.words)[0])
    assert ".tran 0.5p 1.0p" in lines and "wrnodev nodes.txt" in lines
    assert not any("nodeset" in line for line in lines)
    assert lane_deck.OP_STOP < min(lane_deck.PREAMBLE_END, lane_deck.CLOCK_START - lane_deck.UI)
    assert ".ic v(xslice.xclock.xdiv1.state)=0" in lines


def test_runs_start_from_the_shared_operating_point(arguments, tmp_path):
    lane_deck.write(arguments, tmp_path)
    nodeset = f'.include "{tmp_path / "op" / "nodeset.sp"}"'
    operating = (tmp_path / "op" / "lane.sp").read_text().splitlines()
    for index in range(arguments.runs):
        deck = (tmp_path / f"run{index}" / "lane.sp").read_text().splitlines()
        assert nodeset in deck
        assert f'.include "{tmp_path / "cells_lane.spice"}"' in deck
        # the same circuit but for the words, which all hold the preamble until after the operating point
        same = [line for line in deck if not line.startswith("vd") and line in operating]
        assert len(same) > 100
        # only the operating point deck skips the direct iteration, since a run starts from the nodeset
        assert lane_deck.OP_OPTIONS in operating and lane_deck.OP_OPTIONS not in deck
        assert {line for line in deck if line.startswith(("x", "r", "vck", "vslice", "vbench", ".ic", ".option"))} \
            == {line for line in operating if line.startswith(("x", "r", "vck", "vslice", "vbench", ".ic", ".option"))
                and line != lane_deck.OP_OPTIONS}


# CALIBRATION BLOCKS IDLE

def test_calibration_blocks_sit_idle_at_the_lane_codes(arguments):
    lines = lane_deck.calibration_idle(arguments)
    replica = next(line for line in lines if line.startswith("xrep "))
    nodes = dict(zip(["VDD", "VSS"] + REPLICA_PORTS.split(), replica.split()[1:-1]))
    assert nodes["VDD"] == "vcal" and nodes["VSS"] == "0"
    assert [nodes[f"sel{bit}"] for bit in range(3)] == ["0", "0", "0"]
    assert nodes["zq"] == "zq"
    sources = {line.split()[1]: line.split()[3] for line in lines if line.startswith("v")}
    # bp_o = 20 and bn_m = 60, bit 0 first
    assert [sources[nodes[f"bp_o{bit}"]] for bit in range(6)] == ["{0*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}"]
    assert [sources[nodes[f"bn_m{bit}"]] for bit in range(6)] == ["{0*vdd}", "{0*vdd}", "{1*vdd}", "{1*vdd}", "{1*vdd}", "{1*vdd}"]
    assert [sources[nodes[f"zc_m{bit}"]] for bit in range(5)] == ["{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}"]

    comparator = next(line for line in lines if line.startswith("xcmp ")).split()
    ports = dict(zip("VDD VSS inp inn swap trim0 trim1 trim2 trim3 trim4 ck q".split(), comparator[1:-1]))
    assert ports["ck"] == "0" and ports["swap"] == "0" and ports["VDD"] == "vcal"
    assert (ports["inp"], ports["inn"]) == (nodes["out"], nodes["ref"])
    assert [sources[ports[f"trim{bit}"]] for bit in range(5)] == ["{0*vdd}"] * 4 + ["{1*vdd}"]

    assert "rzq zq_b 0 150" in lines and "xpad 0 zq esd_pad" in lines
    assert "let cal_idle_uw = 1e6 * v(vcal) * (-i(vcal))" in lines
    assert [line for line in lines if " vcal " in f" {line} " and line.startswith("v")] == ["vcal vcal 0 {vdd}"]


@pytest.mark.parametrize("cell", ["replica", "comparator"])
def test_calibration_deck_without_its_cells_fails(arguments, tmp_path, cell):
    text = re.sub(rf"(?s)\.subckt {cell} .*?\.ends\n", "", KIT_SP + CALIBRATION_CELLS)
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(ValueError, match=cell):
        lane_deck.write(arguments, tmp_path / "out")
    arguments.calibration = False
    lane_deck.write(arguments, tmp_path / "out")
    assert not (tmp_path / "out" / "cal").exists()


def test_run_decks_keep_the_exact_step(arguments):
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    step = re.fullmatch(r"\.tran 0\.5p \S+p 0 (\S+)p", next(line for line in lines if line.startswith(".tran")))
    assert float(step[1]) * 1e-12 == pytest.approx(lane_deck.MAX_STEP, rel=1e-9)


# IMPAIRED CLOCKS

def clock_edges(lines):
    """Half-supply rising crossing (ps, modulo the period) and high fraction of each phase's pulse."""
    edges = {}
    for line in lines:
        if match := re.match(r"v(ck\d+) \S+ 0 pulse\((\S+) (\S+) ([-\d.]+)p ([\d.]+)p ([\d.]+)p ([\d.]+)p ([\d.]+)p\)", line):
            starts_high = match[2] == "{vdd}"
            delay, rise, fall, flat, period = (float(match[k]) for k in range(4, 9))
            first = delay + rise / 2                 # the first change, whichever way
            second = delay + rise + flat + fall / 2
            up, down = (second, first) if starts_high else (first, second)
            high = (down - up) % period
            edges[match[1]] = (up % period, high / period)
    return edges


def test_clean_clocks_are_half_high_on_the_grid(arguments):
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    edges = clock_edges(lines)
    grid = {phase: (110.0 + 62.5 * index) % 250.0 for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270"))}
    for phase, (up, high) in edges.items():
        assert up == pytest.approx(grid[phase])
        assert high == pytest.approx(0.5)


def test_duty_moves_only_the_falling_edges_and_skew_delays_ck90_and_ck270(arguments):
    arguments.duty, arguments.qskew = 0.48, 3e-12
    lines, _ = lane_deck.build(arguments, lane_deck.split(arguments.words)[0])
    edges = clock_edges(lines)
    for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
        up, high = edges[phase]
        assert up == pytest.approx((110.0 + 62.5 * index + (3.0 if index % 2 else 0.0)) % 250.0)
        assert high == pytest.approx(0.48)
    arguments.duty, arguments.qskew = 0.52, -2e-12
    edges = clock_edges(lane_deck.build(arguments, lane_deck.split(arguments.words)[0])[0])
    assert edges["ck90"][0] == pytest.approx(170.5) and edges["ck180"][1] == pytest.approx(0.52)


@pytest.mark.parametrize("duty, skew", [(0.1, 0.0), (0.9, 0.0), (0.5, 20e-12), (float("nan"), 0.0), (0.5, float("nan"))])
def test_impossible_clocks_fail(arguments, duty, skew):
    arguments.duty, arguments.qskew = duty, skew
    with pytest.raises(ValueError):
        lane_deck.build(arguments, lane_deck.split(arguments.words)[0])


# SUPPLY NETWORK

def test_slice_hangs_on_the_package_in_every_run(arguments, tmp_path):
    lane_deck.write(arguments, tmp_path)
    operating = (tmp_path / "op" / "lane.sp").read_text().splitlines()
    assert not any(line.startswith("bstart") or "start.sp" in line for line in operating)
    for index in range(arguments.runs):
        deck = (tmp_path / f"run{index}" / "lane.sp").read_text().splitlines()
        assert "vslice vdd_bench 0 {vdd}" in deck
        assert "lpkg_vdd vdd_pkg vdd 3e-10" in deck and "lpkg_vss vss vss_pkg 3e-10" in deck
        assert "rpkg_vdd vdd_bench vdd_pkg 0.05" in deck and "rpkg_vss vss_pkg 0 0.05" in deck
        assert next(line for line in deck if line.startswith("xslice ")).split()[1:3] == ["vdd", "vss"]
        assert f'.include "{tmp_path / "start.sp"}"' in deck
        assert "wrdata rails.txt vrail" in deck and "let vrail = v(vdd) - v(vss)" in deck


def test_mean_deck_runs_the_pattern_on_the_bench_supply(arguments, tmp_path):
    lane_deck.write(arguments, tmp_path)
    deck = (tmp_path / "mean" / "lane.sp").read_text().splitlines()
    assert "vslice vdd 0 {vdd}" in deck
    assert not any(line.startswith(("lpkg", "bstart")) or "start.sp" in line for line in deck)
    assert next(line for line in deck if line.startswith("xslice ")).split()[1:3] == ["vdd", "0"]
    assert f'.include "{tmp_path / "op" / "nodeset.sp"}"' in deck
    window = (tmp_path / "mean" / "window.txt").read_text()
    first = lane_deck.launch_time(0)
    start, stop = (float(value) for value in re.findall(r"=(\S+)", window))
    assert start == pytest.approx(first + 4 * lane_deck.UI + lane_deck.MEAN_LATENCY, abs=1e-15)
    assert stop - start == pytest.approx(16 * lane_deck.UI, abs=1e-15)
    assert any(line.startswith(".tran") and f"{stop * 1e12:.1f}p" in line for line in deck)


def test_mean_pattern_holds_every_transition_once():
    pattern = lane_deck.MEAN_PATTERN
    pairs = {(pattern[k - 1], pattern[k]) for k in range(len(pattern))}
    assert len(pattern) == 16 and len(pairs) == 16
    words = lane_deck.mean_words()
    assert lane_deck.symbols_from_words(words) == list(pattern) * 2
    # the window starts after a symbol of the pattern, so it holds one whole cycle
    assert lane_deck.MEAN_WINDOW[1] - lane_deck.MEAN_WINDOW[0] == 16 and lane_deck.MEAN_WINDOW[0] >= 1


def write_supply(path, times, currents):
    path.write_text("".join(f" {t:.10e}  {i:.10e} \n" for t, i in zip(times, currents)))


def start_supply(t):
    """7 mA until 0.5 ns, then 10 mA and 30 mA in turn each UI."""
    return np.where(t < 0.5e-9, 7e-3, np.where((t // lane_deck.UI) % 2 == 0, 10e-3, 30e-3))


def test_start_load_tops_the_slice_up_to_the_running_mean(tmp_path):
    write_supply(tmp_path / "op.txt", np.linspace(0.0, 1e-12, 12), np.full(12, 7e-3))
    t = np.arange(0.0, 3e-9, 0.1e-12)
    write_supply(tmp_path / "mean.txt", t, start_supply(t))
    window = (1.5e-9, 1.5e-9 + 16 * lane_deck.UI)
    (tmp_path / "window.txt").write_text(f"start={window[0]:.6e}\nstop={window[1]:.6e}\n")
    op, mean, points = lane_deck.read_start(tmp_path / "op.txt", tmp_path / "mean.txt", tmp_path / "window.txt")
    assert op == pytest.approx(7e-3) and mean == pytest.approx(20e-3, rel=1e-3)

    load = dict(points)
    assert load[0.0] == pytest.approx(13e-3, rel=1e-3)
    # the slice and the load together draw the running mean until the load fades
    times = np.array(sorted(load))
    assert load[times[times > 0.3e-9][0]] == pytest.approx(13e-3, rel=1e-3)
    assert abs(load[times[(times > 0.7e-9) & (times < 1.2e-9)][0]]) < 0.1e-3
    assert times[-1] == pytest.approx(window[0]) and load[times[-1]] == 0.0
    assert np.all(np.diff(times) > 0)

    assert lane_deck.main(["start", "--op", str(tmp_path / "op.txt"), "--mean", str(tmp_path / "mean.txt"),
                           "--window", str(tmp_path / "window.txt"), str(tmp_path / "start.sp")]) == 0
    text = (tmp_path / "start.sp").read_text()
    assert re.fullmatch(r"bstart vdd vss i=pwl\(time, 0\.000000e\+00, 1\.[23]\d*e-02, 2\.500000e-11, .*"
                        r", 1\.500000e-09, 0\.000000e\+00, 2\.500000e-09, 0\.000000e\+00\)\n", text)


def test_start_from_bad_files_fails(tmp_path):
    write_supply(tmp_path / "op.txt", np.linspace(0.0, 1e-12, 12), np.full(12, 7e-3))
    t = np.arange(0.0, 3e-9, 1e-12)
    write_supply(tmp_path / "mean.txt", t, start_supply(t))
    (tmp_path / "window.txt").write_text("start=1e-9\nstop=2e-9\n")
    arguments = ["start", "--op", str(tmp_path / "op.txt"), "--mean", str(tmp_path / "mean.txt"),
                 "--window", str(tmp_path / "window.txt"), str(tmp_path / "start.sp")]
    assert lane_deck.main(arguments) == 0

    (tmp_path / "window.txt").write_text("start=1e-9\nstop=4e-9\n")
    assert lane_deck.main(arguments) == 1
    (tmp_path / "window.txt").write_text("from 1e-9 to 2e-9\n")
    assert lane_deck.main(arguments) == 1
    (tmp_path / "window.txt").write_text("start=1e-9\nstop=2e-9\n")
    write_supply(tmp_path / "op.txt", np.linspace(0.0, 0.5e-12, 12), np.full(12, 7e-3))
    assert lane_deck.main(arguments) == 1
    write_supply(tmp_path / "op.txt", np.linspace(0.0, 1e-12, 12), np.full(12, -7e-3))
    assert lane_deck.main(arguments) == 1
    (tmp_path / "op.txt").unlink()
    assert lane_deck.main(arguments) == 1


def test_lane_without_decoupling_fails(arguments, tmp_path):
    text = re.sub(r"(?s)\.subckt decap .*?\.ends\n", "", KIT_SP + CALIBRATION_CELLS)
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(ValueError, match="decap"):
        lane_deck.write(arguments, tmp_path / "out")
