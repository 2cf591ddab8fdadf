#!/usr/bin/env bash
# LANE_SYMBOLS sets the count of checked symbols, LANE_DIVIDER_STATE (0 or 1)
# the dividers' start state, and LANE_PLOT a path for the far-pad eye.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"

state=${LANE_DIVIDER_STATE:-0}
parity=$(awk -v s="$state" '$1 == s { print $2 }' "$root/lane/divider_states.txt")
ic=$(awk -v s="$state" '$1 == s { print $3 }' "$root/lane/divider_states.txt")
[ -n "$ic" ] || { echo "no divider start state $state in lane/divider_states.txt" >&2; exit 1; }

python3 "$root/benches/lane_deck.py" --root "$root" --header "$SIGNOFF_HEADER" \
    --netlist "$SIGNOFF_NETLIST" --codes "$root/lane/codes.txt" \
    --symbols "${LANE_SYMBOLS:-127}" --divider-ic "$ic" --ck2g-parity "$parity"

# ngspice can abort a run and still exit 0 and echo the last line, so the log is
# read for the abort too
if ! ngspice -b lane.sp > lane.log 2>&1 || ! grep -q '^lane_run_complete' lane.log \
    || grep -Eqi 'aborted|timestep too small|could not be simulated|^error' lane.log \
    || [ ! -s far.txt ] || [ ! -s supply.txt ]; then
    echo "lane simulation did not finish; see $SIGNOFF_DIR/lane.log" >&2
    tail -n 20 lane.log >&2
    exit 1
fi

# shellcheck disable=SC1091
source timing.txt
plot=${LANE_PLOT:-eye.png}
python3 "$root/benches/lanemeasure.py" --wave far.txt --sent sent.txt --ui "$ui" \
    --t-first "$t_first" --checked "$checked" --max-latency "$max_latency" \
    --supply supply.txt --vdd "$SIGNOFF_VDD" --window "$window" --plot "$plot"
awk '/Transient analysis time/ { print "tran_cpu_s = " $NF } /Transient timepoints/ { print "tran_points = " $NF }' lane.log
