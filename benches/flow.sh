#!/usr/bin/env bash
# usage: bash benches/flow.sh   (from the project root, in $SIGNOFF_DIR)
# FLOW_ROUTE=detailed runs the flow through detailed routing and times the extracted
# result, as make flow does. The default, global, stops after global routing, which
# keeps the two runs in CI (this bench and the hold-repair fault) inside its budget.
# NUM_CORES sets the flow's threads, one unless given, since CI keeps every core busy.
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"
work=$PWD/orfs
results=$work/results/asap7/kahlevel_logic/base
logs=$work/logs/asap7/kahlevel_logic/base

fail() {
    echo "flow bench: $*" >&2
    exit 1
}

route=${FLOW_ROUTE:-global}
case $route in
    detailed) needed=("$results/6_final.odb" "$results/6_final.spef" "$results/5_route.sdc" "$logs/5_2_route.log")
              sdc=$results/5_route.sdc
              router=(--route "$logs/5_2_route.log") ;;
    global)   needed=("$results/5_1_grt.odb" "$results/5_1_grt.sdc" "$logs/5_1_grt.log")
              sdc=$results/5_1_grt.sdc
              router=(--global-route "$logs/5_1_grt.log") ;;
    *) fail "FLOW_ROUTE must be detailed or global, not $route" ;;
esac

# ROUTED FLOW
status=0
FLOW_ROUTE=$route NUM_CORES=${NUM_CORES:-1} /usr/bin/time -o flow_time.txt -f 'wall %e s, user %U s, system %S s' \
    bash "$root/flow/run.sh" "$work" > flow.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
    tail -n 40 flow.log >&2
    fail "the flow exited with $status (flow.log)"
fi
for file in "${needed[@]}" "$work/liberty.txt"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
platform=$(sed -n 's/^PLATFORM_DIR: *//p' "$work/liberty.txt")
[ -d "$platform" ] || fail "no platform folder in $work/liberty.txt"
echo "flow route: $route"

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
    libraries=$(sed -n "s/^${corner^^}_LIB_FILES: *//p" "$work/liberty.txt")
    [ -n "$libraries" ] || fail "no Liberty files for the $corner corner in $work/liberty.txt"
    status=0
    STA_CORNER=$corner STA_LIBERTY=$libraries STA_RESULTS=$results STA_ROUTE=$route STA_PLATFORM=$platform \
        STA_SDC=$root/flow/kahlevel_logic.sdc STA_OUT=$PWD openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || status=$?
    [ $status -eq 0 ] || fail "timing at the $corner corner exited with $status (sta_$corner.log)"
    if grep -q '^\[ERROR\|^Error' "sta_$corner.log"; then
        fail "timing at the $corner corner reported an error (sta_$corner.log)"
    fi
done

# FIGURES
# Clocks and derates come from the SDC that the flow wrote after its last routing step.
# After a global route, route_violations is the global router's total overflow.
python3 "$root/benches/flow_report.py" --sdc "$sdc" --slow sta_slow.log --fast sta_fast.log "${router[@]}"
