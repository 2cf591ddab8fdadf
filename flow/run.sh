#!/usr/bin/env bash
# usage: bash flow/run.sh WORK_DIR [NAME=VALUE ...]   (flow variables to override)
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: run.sh WORK_DIR [NAME=VALUE ...]}
shift
: "${FLOW_HOME:?FLOW_HOME must point at the flow}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
logs=$work/logs/asap7/kahlevel_logic/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-2}" "$@")

# The flow runs from the work folder, because extraction leaves files in the
# current directory.
cd "$work"

# LIBERTY
# Every step of the flow reads both corners' Liberty, and the cells on the dont-use list
# make up most of it (the AO and OA files hold 22 and 20 MB each). The run therefore reads
# its own copy without them, which saves about 9 CPU seconds at every tool start. Cells
# that the synthesis map files instantiate are kept, whatever the list says.
"${orfs[@]}" -s print-WC_NLDM_LIB_FILES print-BC_NLDM_LIB_FILES print-DONT_USE_CELLS \
    print-ADDER_MAP_FILE print-LATCH_MAP_FILE print-CLKGATE_MAP_FILE > "$work/kit.txt"
mapfile -t pruned < <(python3 "$flow/liberty_subset.py" "$work/kit.txt" "$work/liberty")
[ ${#pruned[@]} -eq 2 ] || { echo "run.sh: no Liberty copy" >&2; exit 1; }
orfs+=("${pruned[@]}")

"${orfs[@]}" "$logs/6_report.log"

# Liberty of each corner, for timing the result one corner at a time
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$work/liberty.txt"
