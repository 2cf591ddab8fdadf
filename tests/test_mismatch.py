import math
import os
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "calibration"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def draws_of(deck, seed, sigma=15.0):
    return dict(mismatch.flatten(deck, seed, sigma)[1])


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def many_instances(tmp_path, count):
    lines = ["* many instances", "vg g 0 dc 0.3"]
    lines += ["x%d d%d g one" % (k, k) for k in range(count)]
    lines += [".subckt one d g", "n1 d g 0 0 nmos_lvt nfin=1 l=20n", ".ends", ".end"]
    return write(tmp_path, "many.sp", "\n".join(lines) + "\n")


# DRAWS

def test_two_instances_of_one_subcircuit_draw_apart():
    draws = draws_of(CASES / "nested.sp", 1)
    assert set(draws) == {"n.xa.nup", "n.xa.xs.ndn", "n.xb.nup", "n.xb.xs.ndn"}
    assert draws["n.xa.nup"] != draws["n.xb.nup"]
    assert draws["n.xa.xs.ndn"] != draws["n.xb.xs.ndn"]


def test_same_seed_same_draws_other_seed_other_draws():
    assert draws_of(CASES / "nested.sp", 3) == draws_of(CASES / "nested.sp", 3)
    first, second = draws_of(CASES / "nested.sp", 3), draws_of(CASES / "nested.sp", 4)
    assert all(first[name] != second[name] for name in first)


def test_sample_sigma_is_fifteen_millivolts(tmp_path):
    count = 4000
    values = numpy.array(list(draws_of(many_instances(tmp_path, count), 7).values()))
    assert len(values) == count
    # standard error of a sample sigma is sigma / sqrt(2 N), of a mean sigma / sqrt(N)
    assert abs(values.std(ddof=1) - 0.015) < 3 * 0.015 / math.sqrt(2 * count)
    assert abs(values.mean()) < 3 * 0.015 / math.sqrt(count)
    doubled = numpy.array(list(draws_of(many_instances(tmp_path, count), 7, sigma=30.0).values()))
    assert doubled.std(ddof=1) == pytest.approx(2 * values.std(ddof=1), rel=1e-9)


def test_zero_sigma_draws_nothing():
    assert set(draws_of(CASES / "nested.sp", 5, sigma=0.0).values()) == {0.0}


# STREAMS

def test_replica_draws_are_the_seed_own():
    # the replica tables were made with these; a stream must never move them
    draws = mismatch.flatten(CASES / "nested.sp", 1)[1]
    assert [name for name, _ in draws] == ["n.xa.nup", "n.xa.xs.ndn", "n.xb.nup", "n.xb.xs.ndn"]
    assert [value for _, value in draws] == pytest.approx([0.00518376288, 0.0123242722, 0.00495655614, -0.0195473585],
                                                          rel=1e-8)
    assert mismatch.flatten(CASES / "nested.sp", 1, stream=None)[1] == draws


def test_driver_stream_draws_apart_from_the_replica(tmp_path):
    driver = mismatch.STREAMS["driver"]
    first = mismatch.flatten(CASES / "nested.sp", 1, stream=driver)[1]
    assert first == mismatch.flatten(CASES / "nested.sp", 1, stream=driver)[1]
    assert [value for _, value in first] == pytest.approx([0.0372852032, 0.0165891643, -0.0188361822, 0.00704285958],
                                                          rel=1e-8)
    deck = many_instances(tmp_path, 4000)
    replica = {seed: numpy.array(list(draws_of(deck, seed).values())) for seed in range(1, 9)}
    for seed in range(1, 9):
        values = numpy.array([value for _, value in mismatch.flatten(deck, seed, stream=driver)[1]])
        assert abs(values.std(ddof=1) - 0.015) < 3 * 0.015 / math.sqrt(2 * len(values))
        # no seed's driver stream repeats a replica sequence, shifted or not
        for other in replica.values():
            assert not numpy.isin(values[:20], other).any()
        correlation = numpy.corrcoef(values, replica[seed])[0, 1]
        assert abs(correlation) < 4 / math.sqrt(len(values))


# FLATTENING

def test_flat_names_follow_the_hierarchy():
    lines, _ = mismatch.flatten(CASES / "nested.sp", 1)
    text = "\n".join(lines)
    assert lines[0] == "* two levels of subcircuits, for the mismatch flattener"
    assert re.search(r"^n\.xa\.nup outa in vdd vdd pmos_lvt nfin=2 l=20n delvtrand=\S+$", text, re.M)
    assert "r.xa.rmid outa xa.mid 10" in text
    assert re.search(r"^n\.xa\.xs\.ndn xa\.mid in 0 0 nmos_lvt", text, re.M)
    assert "c.xb.xs.c1 xb.mid 0 0.15f" in text
    assert "ra outa 0 {load}" in text
    assert "print v(outa) v(outb) v(xa.mid)" in text
    assert not re.search(r"^\s*\.subckt|^\s*x", text, re.M | re.I)
    assert "sigma 15 mV, 4 transistor instances" in lines[1]


def test_included_cells_are_inlined_and_other_includes_kept(tmp_path):
    cells = write(tmp_path, "cells.spice", "* cells\n.subckt inv a y\nn1 y a 0 0 nmos_lvt nfin=1 l=20n\n.ends\n")
    write(tmp_path, "params.sp", ".param rscale=1\n")
    deck = write(tmp_path, "deck.sp", '* deck\n.include "params.sp"\n.include "%s"\nx1 in out inv\n.end\n' % cells)
    lines, draws = mismatch.flatten(deck, 2)
    assert '.include "%s"' % (tmp_path / "params.sp").resolve() in lines
    assert list(dict(draws)) == ["n.x1.n1"]


@pytest.mark.parametrize("text, message", [
    ("* t\n.subckt c a params: w=1\n.ends\nx1 n c\n", "parameters"),
    ("* t\nx1 n missing\n", "no subcircuit"),
    ("* t\n.subckt c a b\n.ends\nx1 n c\n", "ports"),
    ("* t\n.subckt c a\nq1 a a a qmod\n.ends\nx1 n c\n", "not supported"),
    ("* t\nn1 d g s b nmos_lvt delvtrand=0.01\n", "already sets"),
    ("* t\n+ n1 d g s b nmos_lvt\n", "continuation"),
    ("* t\n.subckt c a\n", "no .ends"),
    ("* t\n.subckt c a\n.ends\n.subckt c a b\n.ends\n", "differs"),
    ("* t\nr1 a {b\n", "unbalanced"),
])
def test_bad_netlists_fail(tmp_path, text, message):
    deck = write(tmp_path, "bad.sp", text)
    with pytest.raises(mismatch.NetlistError, match=message):
        mismatch.flatten(deck, 1)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(mismatch.NetlistError):
        mismatch.flatten(tmp_path / "none.sp", 1)


def test_command_records_its_sigma(tmp_path):
    out = tmp_path / "flat.sp"
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), str(CASES / "nested.sp"),
                          "--seed", "2", "--output", str(out), "--draws", str(tmp_path / "draws.txt")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "sigma_mv = 15" in run.stdout
    assert "sigma 15 mV" in out.read_text().splitlines()[1]
    assert len((tmp_path / "draws.txt").read_text().splitlines()) == 4
    bad = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), str(tmp_path / "none.sp"),
                          "--seed", "2", "--output", str(out)], capture_output=True, text=True)
    assert bad.returncode != 0


def test_command_takes_the_driver_stream(tmp_path):
    def run(*extra):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), str(CASES / "nested.sp"),
                               "--seed", "1", "--output", str(tmp_path / "flat.sp"),
                               "--draws", str(tmp_path / "draws.txt")] + list(extra), capture_output=True, text=True)
    assert run().returncode == 0
    replica = (tmp_path / "draws.txt").read_text()
    done = run("--stream", "driver")
    assert done.returncode == 0 and "stream = driver" in done.stdout
    assert "stream 1" in (tmp_path / "flat.sp").read_text().splitlines()[1]
    driver = dict(line.split() for line in (tmp_path / "draws.txt").read_text().splitlines())
    assert float(driver["n.xa.nup"]) == pytest.approx(0.0372852, abs=1e-9)
    assert (tmp_path / "draws.txt").read_text() != replica
    assert run("--stream", "lane").returncode != 0


# THE KIT'S MODEL

def ngspice(tmp_path, deck):
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi %s\n" %
                                     (PDK / "osdi" / "bsimcmg.osdi"))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    return {key: float(value) for key, value in values.items()}


def test_model_takes_each_draw(tmp_path):
    text = (CASES / "nested.sp").read_text().replace(
        ".param load=1k", '.include "%s"\n.param load=1k' % (PDK / "ngspice" / "7nm_TT.pm"))
    text = text.replace("print v(outa) v(outb) v(xa.mid)",
                        "print v(outa) v(outb) v(xa.mid) @n.xa.nup[delvtrand] @n.xb.nup[delvtrand]")
    deck = write(tmp_path, "model.sp", text)
    nominal_lines, _ = mismatch.flatten(deck, 1, 0.0)
    drawn_lines, draws = mismatch.flatten(deck, 1)
    hierarchical = ngspice(tmp_path, deck)
    nominal = ngspice(tmp_path, write(tmp_path, "nominal.sp", "\n".join(nominal_lines) + "\n"))
    drawn = ngspice(tmp_path, write(tmp_path, "drawn.sp", "\n".join(drawn_lines) + "\n"))
    assert "v(outa)" in hierarchical and hierarchical["v(outa)"] == pytest.approx(hierarchical["v(outb)"], abs=1e-12)
    for name in ("v(outa)", "v(outb)", "v(xa.mid)"):
        assert nominal[name] == pytest.approx(hierarchical[name], abs=1e-9)
    assert drawn["@n.xa.nup[delvtrand]"] == pytest.approx(dict(draws)["n.xa.nup"], abs=1e-9)
    assert drawn["@n.xb.nup[delvtrand]"] == pytest.approx(dict(draws)["n.xb.nup"], abs=1e-9)
    assert abs(drawn["v(outa)"] - drawn["v(outb)"]) > 1e-4
