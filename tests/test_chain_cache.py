import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# STUB BLOCK RUNS
# Each stub notes its call in calls.txt and writes what the chain needs of it.
REPLICA = """#!/bin/bash
echo "replica $2" >> "$CALLS"
mkdir -p "$1"
if [ "$2" = seeds ]; then echo "seed 8 cmp_offset_v 0" >> "$1/replica.tab"; else printf "vdd 0.7\\nsigma_vth_mv 15\\n" > "$1/replica.tab"; fi
"""
SERIALIZER = """#!/bin/bash
echo serializer >> "$CALLS"
echo dj > "$SIGNOFF_DIR/dj.tab"
"""
DRIVER_TABLES = """#!/bin/bash
echo driver_tables >> "$CALLS"
mkdir -p "$1"
echo "codes 1" > "$1/levels.tab"
echo step > "$1/step.tab"
"""
MODEL_PARAMS = """import pathlib, sys
args = sys.argv[1:]
if args[0] == "result":
    for name in ["zc_o", "zc_m", "bp_o", "bn_o", "bp_m", "bn_m", "c10", "c01", "ffe"]:
        print("code %s = %d" % (name, 7 if "seed3" in args[1] else 16))
else:
    pathlib.Path(args[args.index("--out") + 1]).write_text(args[0] + "\\n")
"""
REPLICA_CELLS = """.subckt unit a b
r1 a b 100
.ends
.subckt replica a b
xu1 a b unit
.ends
.subckt comparator a b
r1 a b 1k
.ends
.subckt esd_pad a
c1 a 0 150f
.ends
"""
SERIALIZER_CELLS = "".join(".subckt %s a b\nr1 a b 10\n.ends\n" % name for name in (
    "clkbuf", "div2", "mux2", "mux4", "dff", "decode", "BUFx2_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"))
LOGIC = """#!/bin/bash
echo "logic $*" >> "$CALLS"
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for folder in ("benches", "lane", "channel"):
        (root / folder).mkdir(parents=True)
    (root / "lane" / "slice.sp").write_text("* slice\n")
    (root / "channel" / "channel.sp").write_text("* channel\n")
    for name in ("chain.sh", "netlist_key.py"):
        shutil.copy(ROOT / "benches" / name, root / "benches" / name)
    for name, text in [("replica_tables.sh", REPLICA), ("serializer.sh", SERIALIZER),
                       ("driver_tables.sh", DRIVER_TABLES), ("model_params.py", MODEL_PARAMS)]:
        (root / "benches" / name).write_text(text)
    bench = root / "build" / "logic" / "logic_bench"
    bench.parent.mkdir(parents=True)
    bench.write_text(LOGIC)
    bench.chmod(0o755)
    (tmp_path / "header.spice").write_text("* tt_25c\n.temp 25\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n" + REPLICA_CELLS + SERIALIZER_CELLS)
    return tmp_path


def chain(project, folder, *stages, netlist="cells.spice"):
    env = dict(os.environ, CALLS=str(project / "calls.txt"), SIGNOFF_DIR=str(project / folder),
               SIGNOFF_HEADER=str(project / "header.spice"), SIGNOFF_NETLIST=str(project / netlist),
               SIGNOFF_CORNER="tt_25c")
    env.pop("CHAIN_TABLES", None)
    env.pop("LOGIC_BENCH", None)
    (project / folder).mkdir(parents=True, exist_ok=True)
    return subprocess.run(["bash", str(project / "project" / "benches" / "chain.sh"), str(project / folder), *stages],
                          env=env, capture_output=True, text=True)


def calls(project):
    path = project / "calls.txt"
    return path.read_text().splitlines() if path.exists() else []


def test_second_bench_of_a_run_copies_the_stages(project):
    first = chain(project, "out/spec/model/tt_25c", "nominal")
    assert first.returncode == 0, first.stderr
    assert calls(project).count("replica nominal") == 1
    assert calls(project).count("serializer") == 1
    second = chain(project, "out/spec/lane/tt_25c", "nominal")
    assert second.returncode == 0, second.stderr
    assert calls(project).count("replica nominal") == 1
    assert calls(project).count("serializer") == 1
    assert "copied from" in second.stderr
    lane = project / "out/spec/lane/tt_25c"
    assert (lane / "codes.txt").read_text() == (project / "out/spec/model/tt_25c/codes.txt").read_text()
    assert (lane / "tables" / "dj.tab").exists()
    assert "replica 0.0" in (lane / "cpu.txt").read_text()


def test_other_netlist_runs_again(project):
    assert chain(project, "out/spec/model/tt_25c", "calibration").returncode == 0
    (project / "patched.spice").write_text(REPLICA_CELLS.replace("100", "200") + SERIALIZER_CELLS)
    result = chain(project, "out/spec/driver/tt_25c", "calibration", netlist="patched.spice")
    assert result.returncode == 0, result.stderr
    assert calls(project).count("replica nominal") == 2


def test_fewer_cells_share_the_replica_stages_only(project):
    assert chain(project, "out/spec/model/tt_25c", "nominal").returncode == 0
    (project / "driver.spice").write_text("* The cells of bench driver\n" + REPLICA_CELLS)
    assert chain(project, "out/spec/driver/tt_25c", "calibration", netlist="driver.spice").returncode == 0
    assert calls(project).count("replica nominal") == 1
    (project / "lane.spice").write_text(REPLICA_CELLS + SERIALIZER_CELLS.replace("r1 a b 10", "r1 a b 11", 1))
    assert chain(project, "out/spec/lane/tt_25c", "nominal", netlist="lane.spice").returncode == 0
    assert calls(project).count("replica nominal") == 1
    assert calls(project).count("serializer") == 2


def test_nominal_chain_needs_the_serializer_cells(project):
    (project / "driver.spice").write_text("* The cells of bench driver\n" + REPLICA_CELLS)
    result = chain(project, "out/spec/lane/tt_25c", "nominal", netlist="driver.spice")
    assert result.returncode != 0
    assert "cannot key the serializer's cells" in result.stderr


def test_fault_run_shares_the_stages_of_untouched_cells(project):
    assert chain(project, "out/spec/model/tt_25c", "nominal").returncode == 0
    # a planted fault in the replica runs its replica again, but not the serializer
    (project / "patched.spice").write_text(REPLICA_CELLS.replace("100", "200") + SERIALIZER_CELLS)
    result = chain(project, "out/faults/trim/run/spec/model/tt_25c", "nominal", netlist="patched.spice")
    assert result.returncode == 0, result.stderr
    assert calls(project).count("replica nominal") == 2
    assert calls(project).count("serializer") == 1
    assert (project / "out/faults/trim/run/spec/model/tt_25c/tables/dj.tab").exists()
    assert not (project / "out/faults/trim/run/chain-cache").exists()
    # a fault in a serializer cell runs the serializer again
    (project / "retimed.spice").write_text(REPLICA_CELLS + SERIALIZER_CELLS.replace("r1 a b 10", "r1 a b 12", 1))
    assert chain(project, "out/faults/order/run/spec/model/tt_25c", "nominal", netlist="retimed.spice").returncode == 0
    assert calls(project).count("serializer") == 2


def test_unreadable_netlist_fails(project):
    (project / "broken.spice").write_text(".subckt replica a b\nr1 a b 1\n")
    result = chain(project, "out/spec/model/tt_25c", "calibration", netlist="broken.spice")
    assert result.returncode != 0
    assert "cannot key" in result.stderr


def test_changed_bench_script_runs_again(project):
    assert chain(project, "out/spec/model/tt_25c", "calibration").returncode == 0
    (project / "project" / "lane" / "slice.sp").write_text("* slice, retimed\n")
    assert chain(project, "out/spec/driver/tt_25c", "calibration").returncode == 0
    assert calls(project).count("replica nominal") == 2


def test_no_cache_outside_a_run(project):
    assert chain(project, "dev/a", "calibration").returncode == 0
    assert chain(project, "dev/b", "calibration").returncode == 0
    assert calls(project).count("replica nominal") == 2
    assert not (project / "chain-cache").exists()


def test_seed_tables_shared_across_stage_orders(project):
    model = chain(project, "out/spec/model/tt_25c", "nominal", "seeds")
    assert model.returncode == 0, model.stderr
    driver = chain(project, "out/spec/driver/tt_25c", "calibration", "calseeds")
    assert driver.returncode == 0, driver.stderr
    assert calls(project).count("replica seeds") == 1
    folder = project / "out/spec/driver/tt_25c"
    assert "seed 8" in (folder / "tables" / "replica.tab").read_text()
    assert "zc_o = 7" in (folder / "codes_seed3.txt").read_text()
    assert "zc_o = 16" in (folder / "codes_seed4.txt").read_text()
    assert sum(line.startswith("logic") and "+seed=5" in line for line in calls(project)) == 2


def test_failed_stage_leaves_no_entry(project):
    (project / "project" / "benches" / "serializer.sh").write_text("#!/bin/bash\nexit 3\n")
    assert chain(project, "out/spec/model/tt_25c", "nominal").returncode != 0
    assert chain(project, "out/spec/lane/tt_25c", "nominal").returncode != 0
    assert calls(project).count("replica nominal") == 1


# NETLIST KEY

def netlist_key(text, *tops):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import netlist_key as module
    return module.key(text, tops), module.NetlistError


def test_key_ignores_comments_and_repeats_and_unreached_cells():
    base, _ = netlist_key(REPLICA_CELLS, "replica")
    assert netlist_key("* The cells of bench lane\n" + REPLICA_CELLS + REPLICA_CELLS[:34] + SERIALIZER_CELLS,
                       "replica")[0] == base
    assert netlist_key(REPLICA_CELLS.replace("100", "101"), "replica")[0] != base
    assert netlist_key(REPLICA_CELLS.replace("1k", "2k"), "replica")[0] == base
    assert netlist_key(REPLICA_CELLS + SERIALIZER_CELLS)[0] != netlist_key(REPLICA_CELLS)[0]


def test_key_rejects_bad_netlists():
    _, error = netlist_key(REPLICA_CELLS, "replica")
    for text, top in [(REPLICA_CELLS + ".subckt unit a b\nr1 a b 99\n.ends\n", "replica"),
                      (REPLICA_CELLS, "driver"), (".subckt replica a b\n", "replica"), (".ends\n", "replica")]:
        with pytest.raises(error):
            netlist_key(text, top)
