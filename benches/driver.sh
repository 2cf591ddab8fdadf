#!/bin/bash
set -u
root=$PWD
helper="$root/benches/driver_dc.py"
codes="$root/lane/codes.txt"
cd "$SIGNOFF_DIR" || exit 1

# DC LEVELS, IMPEDANCE AND TRIM SWEEP
python3 "$helper" deck_dc "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root" "$codes" "$SIGNOFF_VDD" > dc.sp || exit 1
ngspice -b dc.sp > dc.log 2>&1
grep -q "^driver_dc_done" dc.log || { echo "driver DC run did not finish, see $SIGNOFF_DIR/dc.log" >&2; exit 1; }
if grep -qi "could not be simulated\|simulation(s) aborted" dc.log; then
    echo "an operating point failed, see $SIGNOFF_DIR/dc.log" >&2
    exit 1
fi
python3 "$helper" measure "$SIGNOFF_VDD" "$codes" || exit 1

# PRE-DRIVER EDGE AT THE UNIT GATES
python3 "$helper" deck_edge "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root" "$codes" "$SIGNOFF_VDD" > edge.sp || exit 1
ngspice -b edge.sp > edge.log 2>&1
grep -q "^driver_edge_done" edge.log || { echo "driver edge run did not finish, see $SIGNOFF_DIR/edge.log" >&2; exit 1; }
awk '/^edge / { for (i = 3; i <= 4; i++) { if ($i !~ /^[0-9.eE+-]+$/) bad = 1; else if ($i > worst) worst = $i } }
     END { if (bad || worst == 0) exit 1; printf "predrv_edge_ps = %.3g\n", worst * 1e12 }' edge.log || {
    echo "edge measurement failed, see $SIGNOFF_DIR/edge.log" >&2; exit 1; }
