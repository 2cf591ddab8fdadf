#!/bin/bash
# usage: bash benches/driver_tables.sh OUTDIR CODESFILE
# Writes OUTDIR/levels.tab and OUTDIR/step.tab at the codes given, with the corner of
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD.
set -u
[ $# -eq 2 ] || { echo "usage: bash benches/driver_tables.sh OUTDIR CODESFILE" >&2; exit 2; }
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
helper="$root/benches/driver_tables.py"
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || { echo "$name is not set" >&2; exit 2; }
done
codes=$(realpath "$2") && [ -f "$codes" ] || { echo "no codes file $2" >&2; exit 1; }
mkdir -p "$1" && cd "$1" || exit 1
rm -f levels.tab step.tab level*.raw step.raw cells_merged.spice

# Identical parallel legs run as one scaled leg, which gave the same levels to 1 uV.
python3 "$helper" merge "$SIGNOFF_NETLIST" "$PWD/cells_merged.spice" || exit 1

run() {
    # deck, log, the deck's closing echo
    ngspice -b "$1" > "$2" 2>&1
    grep -q "^$3" "$2" || { echo "$1 did not finish, see $PWD/$2" >&2; exit 1; }
    if grep -qi "could not be simulated\|simulation(s) aborted\|op failed\|timestep too small" "$2"; then
        echo "a simulation failed, see $PWD/$2" >&2
        exit 1
    fi
}

# LEVELS
python3 "$helper" deck_levels "$SIGNOFF_HEADER" "$PWD/cells_merged.spice" "$root" "$codes" "$SIGNOFF_VDD" > levels.sp || exit 1
run levels.sp levels.log driver_levels_done
python3 "$helper" levels "$SIGNOFF_VDD" "$codes" > levels.tmp && mv levels.tmp levels.tab || exit 1

# STEP
python3 "$helper" deck_step "$SIGNOFF_HEADER" "$PWD/cells_merged.spice" "$root" "$codes" "$SIGNOFF_VDD" > step.sp || exit 1
run step.sp step.log driver_step_done
python3 "$helper" step step.raw > step.tmp && mv step.tmp step.tab || exit 1
head -n 1 step.tab
