#!/usr/bin/env bash
# usage: bash benches/flow.sh   (from the project root, in $SIGNOFF_DIR)
# Runs the flow through detailed routing and extraction and times the extracted result
# at the slow and fast corners. NUM_CORES sets the flow's threads. Unless it is set, the
# flow takes half of the machine's online cores, at least one and at most two. Four
# threads cost about a third more CPU than two for a route that is no longer the
# longest run of CI.
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
work=$PWD/orfs
results=$work/results/asap7/kahlevel_logic/base
logs=$work/logs/asap7/kahlevel_logic/base
# The online cores come from getconf, because nproc follows OMP_NUM_THREADS, which
# signoff sets to 1 for every bench.
cores=$(getconf _NPROCESSORS_ONLN)
default_threads=$(( cores / 2 > 2 ? 2 : (cores / 2 < 1 ? 1 : cores / 2) ))
threads=${NUM_CORES:-$default_threads}

fail() {
    echo "flow bench: $*" >&2
    exit 1
}

# ROUTED FLOW
rm -f times.txt
status=0
NUM_CORES=$threads /usr/bin/time -a -o times.txt -f 'flow: wall %e s, user %U s, system %S s' \
    bash "$root/flow/run.sh" "$work" > flow.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
    tail -n 40 flow.log >&2
    fail "the flow exited with $status (flow.log)"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$work/liberty.txt"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
    libraries=$(sed -n "s/^${corner^^}_LIB_FILES: *//p" "$work/liberty.txt")
    [ -n "$libraries" ] || fail "no Liberty files for the $corner corner in $work/liberty.txt"
    status=0
    STA_CORNER=$corner STA_LIBERTY=$libraries STA_RESULTS=$results STA_SDC=$root/flow/kahlevel_logic.sdc STA_OUT=$PWD \
        /usr/bin/time -a -o times.txt -f "sta_$corner: wall %e s, user %U s, system %S s" \
        openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || status=$?
    [ $status -eq 0 ] || fail "timing at the $corner corner exited with $status (sta_$corner.log)"
    # A port that the SDC names and the netlist lacks leaves a constraint unapplied.
    if grep -q '^\[ERROR\|^Error\|^\[WARNING STA-[0-9]*\] .* not found' "sta_$corner.log"; then
        grep '^\[ERROR\|^Error\|^\[WARNING STA-[0-9]*\] .* not found' "sta_$corner.log" | head -n 5 >&2
        fail "timing at the $corner corner reported an error or an unknown object (sta_$corner.log)"
    fi
done

# FIGURES
python3 "$root/benches/flow_report.py" --sdc applied_slow.sdc applied_fast.sdc --slow sta_slow.log --fast sta_fast.log \
    --route "$logs/5_2_route.log" --times times.txt --threads "$threads"
