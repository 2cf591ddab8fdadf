#!/usr/bin/env bash
# usage: bash benches/chain.sh [DIR] [STAGE...]
# DIR is the chain's folder (default $SIGNOFF_DIR), and the stages default to nominal:
#   replica      replica and comparator tables, nominal
#   calibrate    logic run on the replica alone, codes after calibration to codes.txt
#   tables       serializer, channel and driver tables, the driver's at codes.txt; the
#                serializer's DJ run needs no codes, and a nominal chain starts it first
#   params       params.txt from the tables
#   run          logic run, nominal, calibration and training, to codes.txt
#   seeds        replica tables of the mismatch seeds, params.txt again, logic runs of seeds 1 to 8
#   calseeds     replica tables of the mismatch seeds, then calibration alone for seeds 1 to 8,
#                codes to codes_seed1.txt .. codes_seed8.txt
#   nominal      replica calibrate tables params run
#   calibration  replica calibrate
# CHAIN_TABLES names a folder of finished tables to use instead of the block runs,
# and LOGIC_BENCH another logic bench binary (a relative path is taken from the project root).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
stages="replica calibrate tables params run seeds calseeds nominal calibration"
dir=${SIGNOFF_DIR:-}
if [ $# -gt 0 ] && [[ " $stages " != *" $1 "* ]]; then
    dir=$1
    shift
fi
[ -n "$dir" ] || { echo "chain: no folder given and no SIGNOFF_DIR" >&2; exit 1; }
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
[ $# -gt 0 ] || set -- nominal
tables=$dir/tables
params=$dir/params.txt
bench=${LOGIC_BENCH:-build/logic/logic_bench}
[[ $bench == /* ]] || bench=$root/$bench
python=${PYTHON:-python3}
corner=${SIGNOFF_CORNER:-tt_25c}
mkdir -p "$tables"

fail() {
    echo "chain: $*" >&2
    exit 1
}

need() {
    for file in "$@"; do
        [ -s "$file" ] || fail "missing table $file"
    done
}

# STAGE CACHE
# The lane, model and driver benches of one sign-off run calibrate on the same tables
# at a corner. A chain under a run's spec folder keeps what each stage leaves behind in
# the run's chain-cache folder, keyed by the corner's header, the cells that the stage
# simulates, the logic bench, the bench scripts and the stages before it, and a later chain with the same
# key takes a copy in place of the block runs. The folder goes with the run, so nothing carries over to the
# next one. A planted fault's run uses the cache of the run that it belongs to, where a stage
# whose cells the fault leaves alone finds its key. A chain given other tables or another
# logic bench takes no copy.
cache=
SERIALIZER_CELLS="clkbuf div2 mux2 mux4 dff decode BUFx2_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L"
if [ -z "${CHAIN_TABLES:-}" ] && [ -z "${LOGIC_BENCH:-}" ] && [[ ${SIGNOFF_DIR:-} == */spec/*/* ]]; then
    for file in "${SIGNOFF_HEADER:-}" "${SIGNOFF_NETLIST:-}"; do
        [ -f "$file" ] || fail "no $file to key the stage cache"
    done
    [ -f "$bench" ] || fail "$bench is missing: run make all"
    run_dir=${SIGNOFF_DIR%/spec/*}
    cache=${run_dir%%/faults/*}/chain-cache
    mkdir -p "$cache"
    # The benches' netlists hold different sets of cells, so the replica's stages key on
    # the cells that its decks reach, and the others on every cell.
    replica_cells=$("$python" "$root/benches/netlist_key.py" "$SIGNOFF_NETLIST" replica comparator esd_pad) ||
        fail "cannot key the replica's cells in $SIGNOFF_NETLIST"
    all_cells=$("$python" "$root/benches/netlist_key.py" "$SIGNOFF_NETLIST") ||
        fail "cannot key the cells in $SIGNOFF_NETLIST"
    # A bench without the serializer's cells (the driver's) runs no DJ stage.
    serializer_cells=$("$python" "$root/benches/netlist_key.py" "$SIGNOFF_NETLIST" $SERIALIZER_CELLS 2> /dev/null) ||
        serializer_cells=

    sources=$( { cat "$SIGNOFF_HEADER" "$bench"
                 find "$root/lane" "$root/channel" "$root/benches" -maxdepth 1 -type f \
                     \( -name '*.sp' -o -name '*.py' -o -name '*.sh' \) | sort | xargs cat; } | sha256sum | cut -c1-16)
fi
sequence=
PRODUCTS="tables calibration_params.txt params.txt codes.txt codes_seed*.txt logic_*.log result_*.txt"

# cached_copy FROM TO PRODUCTS: the products, as paths under FROM, to the same paths under TO
cached_copy() {
    local from=$1 to=$2 path
    for path in $(cd "$from" && shopt -s nullglob && echo $3); do
        [ -e "$from/$path" ] || continue
        mkdir -p "$to/$(dirname "$path")"
        cp -a "$from/$path" "$to/$(dirname "$path")/"
    done
}

# CPU TIME
# bash's times gives the CPU of every finished child, simulators included. It
# must run in this shell, not in a command substitution.
children_cpu() {
    awk 'NR == 2 { total = 0; for (f = 1; f <= 2; f++) { split($f, p, "m"); total += p[1] * 60 + p[2] }
                   printf "%.1f", total }' "$1"
}

measured() {
    local stage=$1
    shift
    # The DJ run goes on in the background, and its CPU reaches this shell's count when
    # it ends, inside the stage that runs then (the tables, as a rule), so it has no line.
    if [ "$stage" = dj ]; then
        "$@"
        return
    fi
    times > "$dir/times_before.txt"
    "$@"
    times > "$dir/times_after.txt"
    echo "$stage $(awk -v a="$(children_cpu "$dir/times_before.txt")" -v b="$(children_cpu "$dir/times_after.txt")" \
        'BEGIN { printf "%.1f", b - a }')" >> "$dir/cpu.txt"
}

# A stage runs at most once a key: a second chain waits on the lock and then copies.
# keyed KEY PRODUCTS STAGE COMMAND...
keyed() {
    local key=$1 products=$2 stage=$3 entry lock cells
    shift 2
    if [ -z "$cache" ]; then
        measured "$@"
        return
    fi
    case $stage in
        replica|calibrate|replica_seeds|calibration_seeds) cells=$replica_cells ;;
        dj) cells=$serializer_cells ;;
        *) cells=$all_cells ;;
    esac
    entry=$cache/$(echo "$sources $cells $key" | sha256sum | cut -c1-16)
    exec {lock}> "$entry.lock"
    flock "$lock"
    if [ -f "$entry/done" ]; then
        cached_copy "$entry" "$dir" "$products"
        echo "chain: stage $stage copied from $entry" >&2
        echo "$stage 0.0" >> "$dir/cpu.txt"
    else
        measured "$@"
        rm -rf "$entry"
        mkdir -p "$entry"
        cached_copy "$dir" "$entry" "$products"
        touch "$entry/done"
    fi
    flock -u "$lock"
    exec {lock}>&-
}

staged() {
    sequence="$sequence $1"
    keyed "$sequence" "$PRODUCTS" "$@"
}

copied() {
    for table in "$@"; do
        need "$CHAIN_TABLES/$table.tab"
        cp "$CHAIN_TABLES/$table.tab" "$tables/"
    done
}

# REPLICA AND COMPARATOR
replica() {
    if [ -n "${CHAIN_TABLES:-}" ]; then
        echo "chain: replica table taken from $CHAIN_TABLES, not from a block run" >&2
        copied replica
        return
    fi
    mkdir -p "$tables/replica"
    (cd "$root" && bash benches/replica_tables.sh "$tables/replica" nominal) > "$tables/replica/nominal.log" 2>&1 ||
        fail "replica tables failed, see $tables/replica/nominal.log"
    need "$tables/replica/replica.tab"
    cp "$tables/replica/replica.tab" "$tables/"
}

replica_seeds() {
    if [ -n "${CHAIN_TABLES:-}" ]; then
        grep -q '^seed 8 ' "$tables/replica.tab" || fail "$CHAIN_TABLES/replica.tab holds no mismatch seeds"
        return
    fi
    need "$tables/replica/replica.tab"
    (cd "$root" && bash benches/replica_tables.sh "$tables/replica" seeds) > "$tables/replica/seeds.log" 2>&1 ||
        fail "replica seed tables failed, see $tables/replica/seeds.log"
    grep -q '^seed 8 ' "$tables/replica/replica.tab" || fail "the replica seed run wrote no seed 8"
    cp "$tables/replica/replica.tab" "$tables/"
}

# sigma_vth_mv from replica.tab
sigma_vth() {
    awk '$1 == "sigma_vth_mv" && NF == 2 && !found { print $2; found = 1 }' "$tables/replica.tab"
}

# LOGIC RUNS
logic_run() {
    local name=$1 file=$2 seed=$3 log=$dir/logic_$1.log status=0
    [ -x "$bench" ] || fail "$bench is missing: run make all"
    need "$file"
    "$bench" +params="$file" +seed="$seed" +case=run > "$log" 2>&1 || status=$?
    [ "$status" -eq 0 ] || fail "logic run $name exited with $status, see $log"
    "$python" "$root/benches/model_params.py" result "$log" > "$dir/result_$name.txt" ||
        fail "logic run $name printed no complete result, see $log"
}

# codes_file RUN [FILE]
codes_file() {
    local out=$dir/${2:-codes.txt}
    awk '$1 == "code" && $2 ~ /^(zc_o|zc_m|bp_o|bn_o|bp_m|bn_m|c10|c01|ffe)$/ { print $2 " = " $4 }' \
        "$dir/result_$1.txt" > "$out"
    [ "$(wc -l < "$out")" -eq 9 ] || fail "the $1 run gave no nine driver codes"
}

# The replica alone decides the codes of calibration, so its run takes params
# without link data, whose training stops at once at c10 = c01 = 16.
calibration_params() {
    need "$tables/replica.tab"
    "$python" "$root/benches/model_params.py" calibration --corner "$corner" --replica "$tables/replica.tab" \
        --source "replica table: $(origin)" --out "$dir/calibration_params.txt" || fail "calibration params failed"
}

calibrate() {
    calibration_params
    logic_run calibration "$dir/calibration_params.txt" 0
    codes_file calibration
}

# The params now carry the seeds' replica tables, and each seed calibrates on its own.
calibrate_seeds() {
    calibration_params
    for seed in 1 2 3 4 5 6 7 8; do
        logic_run "calibration_seed$seed" "$dir/calibration_params.txt" "$seed"
        codes_file "calibration_seed$seed" "codes_seed$seed.txt"
    done
}

origin() {
    if [ -n "${CHAIN_TABLES:-}" ]; then
        echo "copied from $CHAIN_TABLES"
    else
        echo "block runs of this chain at $corner"
    fi
}

# LINK TABLES
# The serializer's DJ run takes no codes, so a nominal chain starts it ahead of the
# replica and waits for it at the tables.
dj_run() {
    mkdir -p "$dir/dj"
    (cd "$root" && SIGNOFF_DIR="$dir/dj" SERIALIZER_DJ_ONLY=1 bash benches/serializer.sh) \
        > "$dir/dj/serializer.log" 2>&1 || fail "serializer bench failed, see $dir/dj/serializer.log"
    need "$dir/dj/dj.tab"
}

dj_job=
start_dj() {
    [ -z "${CHAIN_TABLES:-}" ] && [ -z "$dj_job" ] || return 0
    [ -z "$cache" ] || [ -n "$serializer_cells" ] || fail "cannot key the serializer's cells in $SIGNOFF_NETLIST"
    keyed dj dj dj dj_run &
    dj_job=$!
}

tables() {
    need "$dir/codes.txt"
    if [ -n "${CHAIN_TABLES:-}" ]; then
        echo "chain: link tables taken from $CHAIN_TABLES, not from block runs" >&2
        copied levels step dj
    else
        start_dj
        mkdir -p "$tables/driver"
        local driver_status=0
        (cd "$root" && bash benches/driver_tables.sh "$tables/driver" "$dir/codes.txt") \
            > "$tables/driver/driver_tables.log" 2>&1 || driver_status=$?
        wait "$dj_job" || fail "the serializer's DJ run failed, see $dir/dj/serializer.log"
        [ "$driver_status" -eq 0 ] || fail "driver tables failed, see $tables/driver/driver_tables.log"
        need "$dir/dj/dj.tab" "$tables/driver/levels.tab" "$tables/driver/step.tab"
        cp "$dir/dj/dj.tab" "$tables/driver/levels.tab" "$tables/driver/step.tab" "$tables/"
    fi
    "$python" "$root/benches/model_params.py" channel --folder "$tables/channel" --out "$tables/channel.tab" ||
        fail "channel step failed"
}

# PARAMS
build_params() {
    need "$tables/levels.tab" "$tables/step.tab" "$tables/replica.tab" "$tables/dj.tab" "$tables/channel.tab"
    [ -n "$(sigma_vth)" ] || fail "the replica table gives no sigma_vth_mv"
    "$python" "$root/benches/model_params.py" build --corner "$corner" \
        --levels "$tables/levels.tab" --step "$tables/step.tab" --dj "$tables/dj.tab" \
        --replica "$tables/replica.tab" --channel "$tables/channel.tab" \
        --source "tables: $(origin)" --source "level table codes: $(grep -m1 '^codes' "$tables/levels.tab" | cut -c7-)" \
        --out "$params" || fail "params build failed"
}

run() {
    logic_run seed0 "$params" 0
    codes_file seed0
}

seed_runs() {
    for seed in 1 2 3 4 5 6 7 8; do
        logic_run "seed$seed" "$params" "$seed"
    done
}

# The seed tables follow the nominal replica table alone, whatever ran in between.
seed_tables() {
    keyed "replica replica_seeds" "tables/replica.tab tables/replica" replica_seeds replica_seeds
    sequence="$sequence replica_seeds"
}

# STAGES
for stage in "$@"; do
    case $stage in
        replica) staged replica replica ;;
        calibrate) staged calibrate calibrate ;;
        tables) staged tables tables ;;
        params) staged params build_params ;;
        run) staged run run ;;
        seeds)
            seed_tables
            staged params_seeds build_params
            staged seed_runs seed_runs ;;
        calseeds)
            seed_tables
            staged calibration_seeds calibrate_seeds ;;
        nominal)
            start_dj
            staged replica replica
            staged calibrate calibrate
            staged tables tables
            staged params build_params
            staged run run ;;
        calibration)
            staged replica replica
            staged calibrate calibrate ;;
        *) fail "unknown stage $stage" ;;
    esac
done
