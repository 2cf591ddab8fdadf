import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "calibration"
sys.path.insert(0, str(ROOT / "benches"))

import calibration_bench as bench  # noqa: E402
import model_params  # noqa: E402

VDD = 0.7
RSCALE = 1.15


# NETLIST

def test_prune_keeps_only_the_named_set_copies():
    text = (CASES / "replica_like.spice").read_text()
    pruned = bench.prune_replica(text, ("xopu", "xmpd"))
    assert "xopu VDD VSS sel opu\n+ set" in pruned
    assert "xmpd VDD VSS sel mpd set" in pruned
    for gone in ("xopc", "xopd", "xmpu ", "xmpc"):
        assert gone not in pruned
    assert "Rsmpu mpu zq 5" in pruned and ".subckt set VDD VSS g out" in pruned
    assert bench.prune_replica(text, bench.SETS) == text


def test_prune_fails_on_a_changed_replica():
    text = (CASES / "replica_like.spice").read_text()
    with pytest.raises(bench.BenchError, match="set copies"):
        bench.prune_replica(text.replace("xmpc VDD", "xmpq VDD"), ())
    with pytest.raises(bench.BenchError, match="definitions"):
        bench.prune_replica(text + text, ())
    with pytest.raises(bench.BenchError, match="definitions"):
        bench.prune_replica("* nothing\n", ())


def test_codes_must_fit():
    codes = bench.start_codes(4)
    assert bench.code_values(codes, VDD)["sel2"] == VDD and bench.code_values(codes, VDD)["sel0"] == 0
    assert bench.code_values(codes, VDD)["zc_o4"] == VDD and bench.code_values(codes, VDD)["bp_o5"] == VDD
    with pytest.raises(bench.BenchError):
        bench.code_values(dict(codes, zc_o=32), VDD)


# PARSING

def test_states_are_read_from_a_log():
    states = bench.parse_states((CASES / "states.log").read_text())
    assert list(states) == ["base", "zc_o.0"]
    assert states["zc_o.0"]["v(out)"] == pytest.approx(0.52938489782)
    assert bench.vector(states["base"], "xrep.opu", "base") == pytest.approx(0.5425)
    with pytest.raises(bench.BenchError):
        bench.vector(states["base"], "xrep.cmo", "base")
    with pytest.raises(bench.BenchError):
        bench.parse_states("state a\nv(out) = 0.5x3\n")


# ELEMENTS

def pull_up_state(g_set, node=0.525, series=5.0):
    """Sel 4 state with a set of conductance g_set behind its series resistor."""
    current = (VDD - node) / (1 / g_set + series * RSCALE)
    return {"v(zq)": node, "v(xrep.opu)": node + current * series * RSCALE}


def test_element_conductance_from_a_known_divider():
    found = bench.element_conductances(pull_up_state(0.02), 4, VDD, RSCALE)["outer_pu"]
    assert found["g_set"] == pytest.approx(0.02, rel=1e-9)
    assert found["g"] == pytest.approx(1 / (50 + 5 * RSCALE), rel=1e-9)
    up, down = 0.012, 0.008
    node = VDD * up / (up + down)
    current = node * down
    state = {"v(xrep.cmo)": node, "v(xrep.opc_r)": node + current * 50 * RSCALE,
             "v(xrep.opd_r)": node - current * 50 * RSCALE,
             "v(xrep.opc)": node + current * 55 * RSCALE, "v(xrep.opd)": node - current * 55 * RSCALE}
    found = bench.element_conductances(state, 5, VDD, RSCALE)
    assert found["outer_pu_copy"]["g"] == pytest.approx(up, rel=1e-9)
    assert found["outer_pd"]["g"] == pytest.approx(down, rel=1e-9)
    state["v(xrep.opc_r)"], state["v(xrep.opd_r)"] = state["v(xrep.opd_r)"], state["v(xrep.opc_r)"]
    with pytest.raises(bench.BenchError, match="no current"):
        bench.element_conductances(state, 5, VDD, RSCALE)


def test_linear_grid_from_either_base():
    truth = lambda zc, fine: 5.0 + 0.7 * zc + 0.03 * fine
    for base in ({"zc": 16, "fine": 32}, {"zc": 9, "fine": 45}):
        grid = bench.linear_grid(base, truth(base["zc"], base["fine"]), {"zc": 0.7, "fine": 0.03})
        assert grid.shape == (32, 64)
        assert grid[0, 0] == pytest.approx(truth(0, 0))
        assert grid[31, 63] == pytest.approx(truth(31, 63))
        assert grid[5, 7] == pytest.approx(truth(5, 7))


def synthetic_states(sel, set_conductance, checks=True):
    states = {}
    for label, codes in bench.linear_states(sel, checks):
        zc, bp = codes["zc_o"], codes["bp_o"]
        states[label] = pull_up_state(set_conductance(zc, bp))
    return states


def test_linear_states_move_one_code_each():
    states = dict(bench.linear_states(7, checks=True))
    base = bench.start_codes(7)
    assert states["base"] == base
    for label, bus in (("zc", "zc_m"), ("bp", "bp_m"), ("bn", "bn_m")):
        assert [name for name in base if states[label][name] != base[name]] == [bus]
    assert "bn" not in dict(bench.linear_states(4)) and "check_mid" not in dict(bench.linear_states(4))


def test_grids_from_linear_states():
    law = lambda zc, fine: 0.004 + 0.0005 * zc + 0.00002 * fine
    grids, checks = bench.grids_from_states(synthetic_states(4, law), 4, VDD, RSCALE)
    expect = 1 / (1 / law(20, 10) + 5 * RSCALE)
    assert grids["outer_pu"][20, 10] == pytest.approx(expect, rel=1e-9)
    assert checks["outer_pu"] < 1e-9
    for bend in (1.01, 0.99):
        bent = lambda zc, fine: law(zc, fine) * (bend if zc == 31 else 1.0)
        _, checks = bench.grids_from_states(synthetic_states(4, bent), 4, VDD, RSCALE)
        assert checks["outer_pu"] == pytest.approx(0.01, rel=0.2)
    _, checks = bench.grids_from_states(synthetic_states(4, law, checks=False), 4, VDD, RSCALE)
    assert checks["outer_pu"] is None
    states = synthetic_states(4, law)
    del states["bp"]
    with pytest.raises(bench.BenchError, match="bp"):
        bench.grids_from_states(states, 4, VDD, RSCALE)


# CROSSINGS

def test_crossing_of_rising_and_falling_sequences():
    assert bench.crossing([0.1, 0.2, 0.3, 0.4], 0.25) == pytest.approx(1.5)
    assert bench.crossing([0.4, 0.3, 0.2], 0.35) == pytest.approx(0.5)
    assert bench.crossing([0.1, 0.2], 0.5) is None


def linear_grids():
    """Pull-ups 0.012 + 0.0004 zc + 0.00002 fine, pull-downs 0.0135 + 0.0004 zc - 0.00002 fine."""
    zc = numpy.arange(32)[:, None]
    fine = numpy.arange(64)[None, :]
    grids = {}
    for name in bench.ELEMENTS:
        if "_pu" in name:
            grids[name] = 0.012 + 0.0004 * zc + 0.00002 * fine
        else:
            grids[name] = 0.0135 + 0.0004 * zc - 0.00002 * fine
    return grids


def test_crossing_codes_of_known_grids():
    refs = {4: 0.75, 5: 0.5, 6: 0.75, 7: 0.5}
    found = bench.crossing_codes(linear_grids(), refs, VDD)
    target = 3 / (bench.ZQ_OHM + bench.PACKAGE_OHM)      # the pull-up that puts zq at 0.75 VDD
    for set_name in ("o", "m"):
        assert found[set_name]["zc"] == pytest.approx((target - 0.012 - 0.00064) / 0.0004, abs=0.02)
        zc = found[set_name]["zc_code"]
        assert found[set_name]["bp"] == pytest.approx((target - 0.012 - 0.0004 * zc) / 0.00002, abs=0.02)
        up = 0.012 + 0.0004 * zc + 0.00002 * found[set_name]["bp_code"]
        assert found[set_name]["bn"] == pytest.approx((0.0135 + 0.0004 * zc - up) / 0.00002, abs=0.02)
    expect = min(min(value, top - value) for found_set in found.values()
                 for value, top in ((found_set["zc"], 31), (found_set["bp"], 63), (found_set["bn"], 63)))
    assert bench.crossing_margin(found) == pytest.approx(expect)


def test_settled_code_rounds_a_crossing_and_clamps_otherwise():
    rising = [0.1 * code for code in range(10)]
    assert bench.settled_code(rising, bench.crossing(rising, 0.46), 0.46) == 5
    # no crossing: the search ends at the end of the range nearest the reference
    assert bench.settled_code(rising, bench.crossing(rising, 2.0), 2.0) == 9
    assert bench.settled_code(rising, bench.crossing(rising, -1.0), -1.0) == 0
    falling = rising[::-1]
    assert bench.settled_code(falling, bench.crossing(falling, 2.0), 2.0) == 0
    assert bench.settled_code(falling, bench.crossing(falling, -1.0), -1.0) == 9


def test_crossing_codes_clamp_a_path_that_cannot_reach():
    grids = linear_grids()
    for name in grids:
        if name == "outer_pu":
            grids[name] = grids[name] * 0.5          # a pull-up replica of half the conductance
    found = bench.crossing_codes(grids, {4: 0.75, 5: 0.5, 6: 0.75, 7: 0.5}, VDD)
    assert found["o"]["zc"] is None and found["o"]["zc_code"] == 31
    assert found["m"]["zc"] is not None


def test_crossing_margin_takes_the_worst_in_either_order():
    near = {"zc": 30.0, "bp": 32.0, "bn": 32.0}
    far = {"zc": 16.0, "bp": 2.5, "bn": 32.0}
    assert bench.crossing_margin({"o": near, "m": far}) == pytest.approx(1.0)
    assert bench.crossing_margin({"o": far, "m": near}) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError):
        bench.crossing_margin({"o": near, "m": dict(far, bn=None)})


def test_sense_errors_count_wrong_signs():
    points = {}
    for sel in (4, 6):
        points[(sel, "fine63")] = (0.53, 0.525, 0.005)
        points[(sel, "fine0")] = (0.52, 0.525, -0.005)
    for sel in (5, 7):
        points[(sel, "fine0")] = (0.345, 0.35, 0.005)
        points[(sel, "fine63")] = (0.355, 0.35, -0.005)
    assert bench.sense_errors(points) == 0
    swapped = dict(points)
    swapped[(5, "fine0")], swapped[(5, "fine63")] = points[(5, "fine63")], points[(5, "fine0")]
    assert bench.sense_errors(swapped) == 2
    swapped = dict(points)
    swapped[(4, "fine63")] = (0.53, 0.525, -0.005)
    assert bench.sense_errors(swapped) == 1


# WINDOW

def test_window_thresholds_and_wrong_decisions():
    state = {"v(zq)": 0.5, "v(out)": 0.6, "v(ref)": 0.385, "v(xrep.wt)": 0.699, "v(xrep.wbt)": 0.001,
             "v(xrep.r55)": 0.385, "v(xrep.r45)": 0.315}
    found = bench.window_figures({"sel2": state, "sel3": dict(state, **{"v(out)": 0.25, "v(ref)": 0.315})}, VDD)
    assert found["low_v"] == pytest.approx(0.071)
    assert found["high_v"] == pytest.approx(0.629)
    assert found["low_input_v"] == pytest.approx(0.215) and found["high_input_v"] == pytest.approx(-0.065)
    good = {"resistor": found, "open": dict(found, high_input_v=0.04),
            "short": dict(found, low_input_v=-0.04, high_input_v=-0.3)}
    assert bench.window_wrong(good) == 0
    assert bench.window_wrong(dict(good, open=found)) == 1
    assert bench.window_wrong(dict(good, short=dict(found, high_input_v=-0.3))) == 1


# SETTLING

def test_settling_of_a_known_exponential():
    t = numpy.linspace(0, 20, 2001)
    v = 0.3 + 0.5 * numpy.exp(-t / 1.2)
    settle, tau = bench.settling(t, v, 1e-4)
    assert settle == pytest.approx(1.2 * math.log(0.5 / 1e-4), abs=0.02)
    assert tau == pytest.approx(1.2, rel=0.01)
    assert bench.settling(t, -v, 1e-4) == pytest.approx((settle, tau))
    assert bench.settling(t, numpy.full_like(t, 0.3), 1e-4) == (0.0, 0.0)
    with pytest.raises(bench.BenchError, match="no settling"):
        bench.settling(t[:500], v[:500], 1e-4)
    with pytest.raises(bench.BenchError):
        bench.settling(t[::-1], v, 1e-4)
    with pytest.raises(bench.BenchError):
        bench.settling(t[:5], v[:5], 1e-4)


def test_worst_settling_in_either_order():
    slow, fast = (6.0, 1.5, "slow"), (2.0, 2.5, "fast")
    for steps in ([slow, fast], [fast, slow]):
        assert bench.worst_settling(steps) == (6.0, 2.5)
    with pytest.raises(bench.BenchError):
        bench.worst_settling([])


def test_cal_wait_rounds_up():
    assert bench.cal_wait(4.1) == 9
    assert bench.cal_wait(4.0) == 8


# COMPARATOR

def test_offset_from_a_search():
    assert bench.offset_from_search({"lo": 0.002, "hi": 0.00225}) == pytest.approx(-0.002125)
    assert bench.offset_from_search({"lo": -0.003, "hi": -0.00275}) == pytest.approx(0.002875)
    for bad in ({"lo": 0.001}, {"lo": 0.002, "hi": 0.001}, {"lo": 0.03175, "hi": bench.CMP_SPAN_V}):
        with pytest.raises(bench.BenchError):
            bench.offset_from_search(bad)


def test_narrow_searches_keep_the_resolution():
    assert bench.search_steps(bench.CMP_SPAN_V) == bench.CMP_STEPS
    assert bench.search_steps(0.008) == bench.CMP_STEPS - 2
    with pytest.raises(bench.BenchError):
        bench.search_steps(0.01)
    assert bench.offset_from_search({"lo": -0.0152, "hi": -0.01495}, centre=-0.014, span=0.008) == \
        pytest.approx(0.015075)
    for bad in ({"lo": -0.022, "hi": -0.02175}, {"lo": -0.00625, "hi": -0.006}):
        with pytest.raises(bench.BenchError, match="outside"):
            bench.offset_from_search(bad, centre=-0.014, span=0.008)


def test_a_narrow_span_about_a_rounded_offset_keeps_the_whole_search_bounds():
    interval = 2 * bench.CMP_SPAN_V / 2 ** bench.CMP_STEPS
    assert interval == pytest.approx(0.00025)
    assert bench.on_grid(0.013720) == pytest.approx(0.01375)
    assert bench.on_grid(-0.013620) == pytest.approx(-0.0135)
    for expect in (0.0137, -0.0021, 0.000125):
        centre = -bench.on_grid(expect)
        for bound in (centre - 0.008, centre + 0.008):
            assert bound / interval == pytest.approx(round(bound / interval), abs=1e-9)
    assert bench.search_steps(bench.SEED_SPAN_V) == bench.CMP_STEPS - 2


LATCH = """* latch decisions
.subckt fake q
vq q 0 pwl(%s)
vop op 0 pwl(%s)
von on 0 pwl(%s)
.ends
xcmp q fake
.control
let early = 0
%s
echo state trial
print qv
print decided
print early
echo latch_done
.endc
.end
"""


def latch_deck(q, op, on):
    lines = bench.early_decision(VDD, 0.32, 0.30, [0.15, 0.2])
    return LATCH % (q, op, on, "\n".join(lines))


def test_a_decided_latch_ends_the_trial_early_and_an_undecided_one_is_read_late(tmp_path):
    rail = "0 0.7 1n 0.7"
    cases = {
        # q and the split of op and on agree at the first or the second pause
        "early_high": ("0 0 0.1n 0 0.12n 0.7 1n 0.7", "0 0.7 0.1n 0.7 0.12n 0 1n 0", rail, 1, 1),
        "second_pause": ("0 0 0.16n 0 0.18n 0.7 1n 0.7", "0 0.7 0.16n 0.7 0.18n 0 1n 0", rail, 1, 1),
        "early_low": ("0 0.7 0.1n 0.7 0.12n 0 1n 0", rail, "0 0.7 0.1n 0.7 0.12n 0 1n 0", 0, 1),
        # q high from the start, while op and on have not split and q falls before the read
        "no_split": ("0 0.7 0.25n 0.7 0.27n 0 1n 0", rail, rail, 0, 0),
        # q and the split disagree
        "disagree": ("0 0.7 1n 0.7", rail, "0 0.7 0.1n 0.7 0.12n 0 0.25n 0 0.27n 0.7 1n 0.7", 1, 0),
        # the latch splits after the last pause
        "late": ("0 0 0.25n 0 0.27n 0.7 1n 0.7", "0 0.7 0.25n 0.7 0.27n 0 1n 0", rail, 1, 0),
    }
    for name, (q, op, on, high, early) in cases.items():
        found = bench.parse_states(bench.run_deck(tmp_path, name, latch_deck(q, op, on), "latch_done"))["trial"]
        assert (found["qv"] > VDD / 2) == bool(high), name
        assert found["early"] == early, name


def decision_waves(rise_ns, fall_ns, tau_ns=0.25):
    t = numpy.arange(0, bench.DECISION_STOP_NS, 0.002)
    ck = numpy.zeros_like(t)
    for start in (0.3, 2.3, 4.3):
        ck[(t >= start + 0.01) & (t < start + 0.81)] = VDD
    q = numpy.where(t < 2.31 + rise_ns, 0.0, VDD)
    q = numpy.where(t >= 4.31 + fall_ns, 0.0, q)
    held = numpy.where(t < bench.RELEASE_NS, 0.0, -0.001 + 0.02 * numpy.exp(-(t - bench.RELEASE_NS) / tau_ns))
    return t, ck, q, held


def test_decision_times_and_recovery():
    found = bench.decision_figures(*decision_waves(0.12, 0.3), VDD, 1e-4)
    assert found["rise_ns"] == pytest.approx(0.12, abs=0.005)
    assert found["fall_ns"] == pytest.approx(0.3, abs=0.005)
    assert found["q_high_v"] == pytest.approx(VDD) and found["q_low_v"] == pytest.approx(0.0)
    assert found["recover_ns"] == pytest.approx(0.25 * math.log(0.02 / 1e-4), abs=0.01)
    short = [wave[:int(bench.HOLD_STOP_NS / 0.002)] for wave in decision_waves(0.12, 0.3)]
    held_only = bench.decision_figures(*short, VDD, 1e-4, recovery=False)
    assert "recover_ns" not in held_only and held_only["q_low_v"] == pytest.approx(0.0)
    t, ck, q, held = decision_waves(0.12, 0.3)
    with pytest.raises(bench.BenchError, match="no decision"):
        bench.decision_figures(t, ck, numpy.zeros_like(q), held, VDD, 1e-5)


# TABLE

def test_table_reads_back_as_the_model_reads_it(tmp_path):
    grids = linear_grids()
    refs = {1: 0.5, 2: 0.105, 3: 0.888, 4: 0.75, 5: 0.5, 6: 0.75, 7: 0.5}
    seeds = {k: {"cmp_offset_v": 0.001 * k, "g_scale": {name: 1 + 0.001 * k for name in bench.ELEMENTS}}
             for k in bench.SEEDS}
    lines = bench.table_lines("tt_25c", VDD, refs, grids, 4.2, 0.9, 0.0003, 0.0017, seeds)
    path = tmp_path / "replica.tab"
    path.write_text("\n".join(lines) + "\n")
    table = model_params.read_replica(path)
    assert table["scalars"]["settle_ns"] == pytest.approx(4.2)
    assert table["scalars"]["cmp_trim_step_v"] == pytest.approx(0.0017)
    assert table["refs"][3] == pytest.approx(0.888)
    assert table["paths"][5] == [("outer_pu_copy", "up"), ("outer_pd", "down")]
    assert table["grids"]["middle_pd"][(7, 56)] == pytest.approx(grids["middle_pd"][7, 56], rel=1e-6)
    assert sorted({fine for _, fine in table["grids"]["outer_pu"]}) == bench.TABLE_FINE_CODES
    assert table["seeds"][3]["g_scale"]["outer_pd"] == pytest.approx(1.003)
    path.write_text("\n".join(line for line in lines if not line.startswith("seed 8")) + "\n")
    with pytest.raises(model_params.TableError):
        model_params.read_replica(path)


def test_seed_lines_are_added_to_a_nominal_table(tmp_path):
    grids = linear_grids()
    refs = {1: 0.5, 2: 0.105, 3: 0.888, 4: 0.75, 5: 0.5, 6: 0.75, 7: 0.5}
    path = tmp_path / "replica.tab"
    path.write_text("\n".join(bench.table_lines("tt_25c", VDD, refs, grids, 4.2, 0.9, 0.0003, 0.0017, {})) + "\n")
    assert model_params.read_replica(path)["seeds"] == {}
    lines, found, found_refs, vdd = bench.read_table(path)
    assert vdd == pytest.approx(VDD) and found_refs == refs
    assert found["outer_pd"][31, 0] == pytest.approx(grids["outer_pd"][31, 0], rel=1e-6)
    assert found["middle_pu"][5, 61] == pytest.approx(grids["middle_pu"][5, 61], rel=1e-6)
    seeds = {k: {"cmp_offset_v": -0.001 * k, "g_scale": {name: 1 - 0.001 * k for name in bench.ELEMENTS}}
             for k in bench.SEEDS}
    path.write_text("\n".join(lines + bench.seed_lines(seeds)) + "\n")
    assert model_params.read_replica(path)["seeds"][8]["cmp_offset_v"] == pytest.approx(-0.008)
    assert bench.read_table(path)[0] == lines
    cut = [line for line in lines if not line.startswith("g middle_pd 7 8 ")]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(bench.BenchError, match="whole grid"):
        bench.read_table(path)
    path.write_text("\n".join(lines).replace("ref 3 ", "ref 3 x") + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


def test_operating_point_to_nodesets(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 4\nNo. Points: 1\n"
                   "Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(xrep.b)\tvoltage\n\t2\tv(n.x1#dint)\tvoltage\n"
                   "\t3\ti(v1)\tcurrent\nValues:\n 0\t0.7\n\t0.25\n\t0.3\n\t-1e-3\n")
    voltages = bench.read_op(raw)
    assert voltages == {"a": 0.7, "xrep.b": 0.25}
    assert bench.nodeset_lines(voltages, per_line=1) == [".nodeset v(a)=0.7", ".nodeset v(xrep.b)=0.25"]
    raw.write_text(raw.read_text().replace("\t0.25\n\t0.3\n\t-1e-3\n", ""))
    with pytest.raises(bench.BenchError):
        bench.read_op(raw)
    with pytest.raises(bench.BenchError):
        bench.read_op(tmp_path / "missing.raw")


# RUNS

def test_a_run_that_aborts_or_stops_short_fails(tmp_path):
    good = "* ok\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho state s\nprint v(a)\necho done_here\n.endc\n.end\n"
    assert "done_here" in bench.run_deck(tmp_path, "good", good, "done_here")
    with pytest.raises(bench.BenchError, match="no done_here"):
        bench.run_deck(tmp_path, "short", good.replace("echo done_here\n", ""), "done_here")
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path, "broken", good.replace("r1 a 0 1k", "r1 a 0 1k\nq9 a b"), "done_here")


def test_a_failed_operating_point_runs_again_with_gmin_stepping(tmp_path):
    # two sources fighting on one node have no operating point under either start
    deck = "* op\nv1 a 0 dc 1\nv2 a 0 dc 2\nr1 a 0 1k\n%s\n.control\nop\necho done_here\n.endc\n.end\n" % bench.SOLVER
    with pytest.raises(bench.BenchError, match="operating point"):
        bench.run_deck(tmp_path, "floating", deck, "done_here")
    assert (tmp_path / "floating_gmin.log").exists()
    assert bench.FALLBACK_SOLVER in (tmp_path / "floating_gmin.sp").read_text()


def test_bench_needs_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "calibration_bench.py"), "tables", str(tmp_path)],
                         capture_output=True, text=True, env=env)
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr


# LOWEST COMMON MODE

def window_case(low_out, low_ref, high_out, high_ref):
    return {"low_cm_v": (low_out + low_ref) / 2, "low_input_v": low_out - low_ref,
            "high_cm_v": (high_out + high_ref) / 2, "high_input_v": high_out - high_ref}


def comparison_cases():
    points = {(4, "zc0"): (0.43, 0.525, -0.095, 0.4775), (5, "fine0"): (0.345, 0.35, 0.005, 0.3475),
              (7, "fine0"): (0.342, 0.35, 0.008, 0.346)}
    windows = {"resistor": window_case(0.61, 0.385, 0.263, 0.315), "open": window_case(0.70, 0.385, 0.35, 0.315),
               "short": window_case(0.35, 0.385, 0.0007, 0.315)}
    return points, windows


def test_window_common_modes():
    state = {"v(zq)": 0.5, "v(out)": 0.6, "v(ref)": 0.385, "v(xrep.wt)": 0.699, "v(xrep.wbt)": 0.001,
             "v(xrep.r55)": 0.385, "v(xrep.r45)": 0.315}
    found = bench.window_figures({"sel2": state, "sel3": dict(state, **{"v(out)": 0.25, "v(ref)": 0.315})}, VDD)
    assert found["low_cm_v"] == pytest.approx(0.4925) and found["high_cm_v"] == pytest.approx(0.2825)


def test_lowest_comparison_with_zq_in_place_and_with_zq_faulted():
    points, windows = comparison_cases()
    found = bench.comparisons(points, windows, 0.35, VDD)
    assert len(found) == 1 + 6 + len(points)
    low = bench.lowest_comparison(found, ("resistor",))
    assert low[:2] == ("sel3", "resistor")
    assert low[2] == pytest.approx(0.289) and low[3] == pytest.approx(-0.052)
    fault = bench.lowest_comparison(found, ("open", "short"))
    assert fault[:2] == ("sel3", "short")
    assert fault[2] == pytest.approx(0.15785) and fault[3] == pytest.approx(-0.3143)
    # a path below the window check takes its place
    points[(7, "fine0")] = (0.2, 0.35, -0.15, 0.275)
    assert bench.lowest_comparison(bench.comparisons(points, windows, 0.35, VDD), ("resistor",))[0] == "sel7 fine0"
    assert bench.lowest_comparison(found, ("resistor",))[2] > bench.lowest_comparison(found, ("short",))[2]


def test_garbled_comparisons_fail():
    points, windows = comparison_cases()
    with pytest.raises(bench.BenchError, match="common mode"):
        bench.comparisons({**points, (5, "fine0"): (0.345, 0.35, 0.005, float("nan"))}, windows, 0.35, VDD)
    with pytest.raises(bench.BenchError, match="common mode"):
        bench.comparisons(points, dict(windows, short=window_case(0.35, 0.385, -0.5, 0.315)), 0.35, VDD)
    with pytest.raises(bench.BenchError, match="no window"):
        bench.comparisons(points, {"resistor": windows["resistor"]}, 0.35, VDD)
    with pytest.raises(bench.BenchError, match="no comparison"):
        bench.lowest_comparison(bench.comparisons(points, windows, 0.35, VDD), ("shorted",))


def test_decision_clocks():
    assert bench.DECISION_EDGES_NS == pytest.approx((2.3, 4.3))
    assert bench.RELEASE_NS == pytest.approx(5.12) and bench.HOLD_STOP_NS == pytest.approx(5.7)
    edges, release, stop = bench.clock_times(bench.LOW_CM_CLOCK)
    assert edges == pytest.approx((4.8, 9.3)) and release == pytest.approx(12.32) and stop == pytest.approx(12.9)
    with pytest.raises(bench.BenchError, match="no input step"):
        bench.clock_times((2.0, 1.5))


def test_reference_decision_deck_keeps_its_waves():
    text = bench.decision_deck({"header": "h", "netlist": "n", "vdd": VDD}, 0.35, 10e3, 8.0)
    assert "vd d 0 pwl(0 -0.001 1.3n -0.001 1.35n 0.001 3.3n 0.001 3.35n -0.001)" in text
    assert ("vck ck_s 0 pwl(0 0 0.3n 0 0.32n 0.7 1.1n 0.7 1.12n 0 2.3n 0 2.32n 0.7 3.1n 0.7 3.12n 0 "
            "4.3n 0 4.32n 0.7 5.1n 0.7 5.12n 0)") in text
    assert "rp ps inp 10000" in text and "vcm cm 0 dc 0.35" in text
    wide = bench.decision_deck({"header": "h", "netlist": "n", "vdd": VDD}, 0.16, 10e3, 12.9,
                               bench.LOW_CM_CLOCK, 0.314)
    assert "vd d 0 pwl(0 -0.314 3.8n -0.314 3.85n 0.314 8.3n 0.314 8.35n -0.314)" in wide
    assert "9.3n 0 9.32n 0.7 12.3n 0.7 12.32n 0)" in wide and "tran 2p 12.9n" in wide


def long_clock_waves(rise_ns, fall_ns):
    (first, second), _, stop = bench.clock_times(bench.LOW_CM_CLOCK)
    t = numpy.arange(0, stop, 0.002)
    ck = numpy.zeros_like(t)
    for start in (0.3, first, second):
        ck[(t >= start + 0.01) & (t < start + 3.01)] = VDD
    q = numpy.where(t < first + 0.01 + rise_ns, 0.0, VDD)
    q = numpy.where(t >= second + 0.01 + fall_ns, 0.0, q)
    return t, ck, q, numpy.zeros_like(t)


def test_slow_decisions_on_the_long_clock():
    found = bench.decision_figures(*long_clock_waves(1.61, 0.4), VDD, 1e-4, recovery=False,
                                   clock=bench.LOW_CM_CLOCK)
    assert found["rise_ns"] == pytest.approx(1.61, abs=0.005) and found["fall_ns"] == pytest.approx(0.4, abs=0.005)
    assert found["q_high_v"] == pytest.approx(VDD) and found["q_low_v"] == pytest.approx(0.0)
    # the reference clock's edges see no decision in the same waves
    with pytest.raises(bench.BenchError, match="no decision"):
        bench.decision_figures(*long_clock_waves(1.61, 0.4), VDD, 1e-4, recovery=False)
    # q that flips only after the clock has fallen has not decided
    with pytest.raises(bench.BenchError, match="no decision"):
        bench.decision_figures(*long_clock_waves(3.2, 0.4), VDD, 1e-4, recovery=False, clock=bench.LOW_CM_CLOCK)
