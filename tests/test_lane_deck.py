import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane_deck  # noqa: E402
from lanemeasure import GRAY, prbs7, symbols_from_bits  # noqa: E402

CODES = "zc_o = 8\nzc_m = 9\nbp_o = 20\nbn_o = 41\nbp_m = 3\nbn_m = 60\nc10 = 16\nc01 = 17\nffe = 6\n"


class Arguments:
    root = "/project"
    header = "header.spice"
    netlist = "cells.spice"
    symbols = 32
    divider_ic = [("xslice.xclock.xdiv1.state", "0")]
    ck2g_parity = 0


@pytest.fixture
def deck(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text(CODES)
    arguments = Arguments()
    arguments.codes = lane_deck.read_codes(codes)
    lines, levels, first = lane_deck.build(arguments)
    return lines, levels, first, arguments


def source_levels(lines, node):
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
    "",
])
def test_codes_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lane_deck.read_codes(path)


def test_code_bits_lsb_first(deck):
    *_, arguments = deck
    bits = dict(lane_deck.code_bits(arguments.codes))
    assert [bits[f"zm{k}"] for k in range(4)] == [1, 0, 0, 1]
    assert [bits[f"bno{k}"] for k in range(6)] == [1, 0, 0, 1, 0, 1]
    assert [bits[f"c01_{k}"] for k in range(5)] == [1, 0, 0, 0, 1]


# WORDS

def test_sent_levels_are_prbs7(deck):
    _, levels, _, arguments = deck
    assert len(levels) == lane_deck.PREROLL + arguments.symbols
    assert levels == symbols_from_bits(prbs7(2 * len(levels)))


def test_word_bits_in_send_order(deck):
    """Bit k of word n holds symbol 8n + k, inverted for the flip-flop's QN output."""
    lines, levels, first, _ = deck
    for stream, position in (("msb", 0), ("lsb", 1)):
        for lane in range(8):
            points = source_levels(lines, f"d{stream}{lane}")
            for word in range(len(levels) // 8):
                middle = first + (word + 0.5) * lane_deck.WORD
                expected = 1 - GRAY[levels[8 * word + lane]][position]
                assert level_at(points, middle) == expected, (stream, lane, word)


@pytest.mark.parametrize("parity", [0, 1])
def test_word_changes_half_a_word_from_capture(tmp_path, parity):
    """Word changes sit half a word period from the flip-flops' capture edges of that state."""
    codes = tmp_path / "codes.txt"
    codes.write_text(CODES)
    arguments = Arguments()
    arguments.codes = lane_deck.read_codes(codes)
    arguments.ck2g_parity = parity
    lines, *_ = lane_deck.build(arguments)
    capture = lane_deck.CLOCK_START + parity * lane_deck.WORD / 2 + lane_deck.CHAIN_DELAY
    changes = [float(time) * 1e-12 for line in lines if line.startswith("vd")
               for time in re.findall(r"([\d.]+)p \{", line)[1::2]]
    assert changes
    for time in changes:
        offset = (time - capture) % lane_deck.WORD
        assert abs(offset - lane_deck.WORD / 2) < 1e-13


def test_states_differ_by_half_a_word(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text(CODES)
    firsts = []
    for parity in (0, 1):
        arguments = Arguments()
        arguments.codes = lane_deck.read_codes(codes)
        arguments.ck2g_parity = parity
        firsts.append(lane_deck.build(arguments)[2])
    assert firsts[1] - firsts[0] == pytest.approx(lane_deck.WORD / 2)


def test_clock_phases_in_quadrature(deck):
    lines, *_ = deck
    delays = {}
    for line in lines:
        if match := re.match(r"v(ck\d+) \S+ 0 pulse\((\S+) (\S+) ([\d.]+)p", line):
            rising = match[3] == "{vdd}"
            delays[match[1]] = float(match[4]) + (0 if rising else 2 * lane_deck.UI * 1e12)
    period = 4 * lane_deck.UI * 1e12
    assert (delays["ck90"] - delays["ck0"]) % period == pytest.approx(62.5)
    assert (delays["ck180"] - delays["ck0"]) % period == pytest.approx(125)
    assert (delays["ck270"] - delays["ck0"]) % period == pytest.approx(187.5)


def test_clock_phases_start_in_steady_state(deck):
    """At t = 0, before ck0's first rise, ck90 and ck180 are high, ck0 and ck270 low."""
    lines, *_ = deck
    start = {}
    for line in lines:
        if match := re.match(r"v(ck\d+) \S+ 0 pulse\((\S+) ", line):
            start[match[1]] = match[2] == "{vdd}"
    assert start == {"ck0": False, "ck90": True, "ck180": True, "ck270": False}


def test_divider_start_state_set(deck):
    lines, *_ = deck
    assert ".ic v(xslice.xclock.xdiv1.state)=0" in lines
