#!/bin/bash
# DRIVER_CODES names a codes file to run in place of the codes that calibration finds.
set -u
root=$PWD
helper="$root/benches/driver_dc.py"
cd "$SIGNOFF_DIR" || exit 1
seeds=8

# CPU TIME
# bash's times gives the CPU of every finished child, simulators included. It must
# run in this shell, because a command substitution's subshell starts its count at zero.
cpu_mark() {
    times > times.txt
    awk -v part="$1" 'NR == 1 && FILENAME == "cpu_start.txt" { before = $1 }
                      FILENAME == "times.txt" && FNR == 2 { for (f = 1; f <= 2; f++) { split($f, p, "m"); now += p[1] * 60 + p[2] } }
                      END { if (part != "") printf "cpu_%s_s = %.1f\n", part, now - before; printf "%.3f\n", now > "cpu_start.txt" }' \
        cpu_start.txt times.txt
}
echo 0 > cpu_start.txt

# CODES
# The logic calibrates on the model of this corner's replica, nominal and each mismatch
# seed, and the driver runs at the codes it found, with c10 = c01 = 16.
if [ -n "${DRIVER_CODES:-}" ]; then
    codes=$DRIVER_CODES
    [[ $codes = /* ]] || codes=$root/$codes
    echo "DRIVER_CODES is set, so the driver runs $codes, not the calibrated codes at $SIGNOFF_CORNER, and no seeds" >&2
    seeds=0
else
    if ! bash "$root/benches/chain.sh" "$SIGNOFF_DIR/calibration" calibration calseeds > chain.log 2>&1; then
        echo "the calibration chain failed; see $SIGNOFF_DIR/chain.log" >&2
        tail -n 20 chain.log >&2
        exit 1
    fi
    python3 "$root/benches/model_params.py" calibration-figures "$SIGNOFF_DIR/calibration" --seeds $seeds || exit 1
    codes=$SIGNOFF_DIR/calibration/codes.txt
fi
[ -f "$codes" ] || { echo "no codes file $codes" >&2; exit 1; }
cp "$codes" codes.txt || exit 1
echo "driver codes from $codes:" $(sed -e 's/#.*//' -e 's/ *= */ /' codes.txt)
for seed in $(seq 1 $seeds); do
    mkdir -p seed$seed
    cp "$SIGNOFF_DIR/calibration/codes_seed$seed.txt" seed$seed/codes.txt || exit 1
    echo "driver codes of seed $seed:" $(sed -e 's/#.*//' -e 's/ *= */ /' seed$seed/codes.txt)
done
cpu_mark chain

# attempt DECK LOG MARKER: the deck in its own folder, where it writes its raw files
attempt() {
    (cd "$(dirname "$1")" && ngspice -b "$(basename "$1")") > "$2" 2>&1
    grep -q "^$3" "$2" && ! grep -qi "could not be simulated\|simulation(s) aborted\|op failed\|timestep too small" "$2"
}

# run DECK LOG MARKER
# Source stepping under KLU lost one seed's operating point at ss and 0 C, and the
# default sparse solver took the same deck through, so a failed deck runs once more so.
run() {
    local solver=".option noopiter gminsteps=0 klu" retry
    attempt "$@" && return
    if grep -qxF "$solver" "$1"; then
        retry=${1%.sp}_noklu.sp
        echo "$1 failed under KLU, see $SIGNOFF_DIR/${2%.log}_klu.log; run again without it" >&2
        mv "$2" "${2%.log}_klu.log"
        sed "s/^$solver\$/${solver% klu}/" "$1" > "$retry"
        attempt "$retry" "$2" "$3" && return
    fi
    echo "$1 did not finish or an operating point failed, see $SIGNOFF_DIR/$2" >&2
    exit 1
}

# dc_deck CODES PART: the DC deck of one part of the states on stdout
dc_deck() {
    python3 "$helper" deck_dc "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root" "$1" "$SIGNOFF_VDD" "$2"
}

# seed_decks PART SEED...: each seed's DC deck, flattened with the driver's own draws of the seed
seed_decks() {
    python3 "$helper" deck_seeds "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root" "$SIGNOFF_VDD" "$@" || exit 1
}

# DC LEVELS, IMPEDANCE AND TRIM SWEEP
if [ $seeds -eq 0 ]; then
    dc_deck codes.txt all > dc.sp || exit 1
    run dc.sp dc.log driver_dc_done
    python3 "$helper" measure "$SIGNOFF_VDD" codes.txt || exit 1
    cpu_mark dc
else
    # The nominal case runs every trim state, its levels and end states first and those
    # of c10 and c01 side by side.
    for part in ends trim_upper trim_lower; do
        dc_deck codes.txt $part > dc_$part.sp || exit 1
    done
    (run dc_ends.sp dc_ends.log driver_dc_done && run dc_trim_upper.sp dc_trim_upper.log driver_dc_done) &
    upper=$!
    run dc_trim_lower.sp dc_trim_lower.log driver_dc_done
    wait $upper || exit 1
    cpu_mark dc_nominal

    # Every seed runs its levels and its four end trim states, in two rows of seeds, odd
    # and even, side by side.
    seed_decks ends $(seq 1 $seeds)
    seed_row() {
        for seed in "$@"; do
            run seed$seed/dc_ends.sp seed$seed/dc_ends.log driver_dc_done
        done
    }
    seed_row $(seq 1 2 $seeds) &
    odd=$!
    seed_row $(seq 2 2 $seeds)
    wait $odd || exit 1
    cpu_mark dc_seeds

    # The seed whose levels lie furthest from 50 ohm runs the other trim states, those of
    # c10 and of c01 side by side.
    worst=$(python3 "$helper" worst_seed "$SIGNOFF_VDD" $seeds) || exit 1
    seed_decks trim_upper $worst
    seed_decks trim_lower $worst
    run seed$worst/dc_trim_upper.sp seed$worst/dc_trim_upper.log driver_dc_done &
    upper=$!
    run seed$worst/dc_trim_lower.sp seed$worst/dc_trim_lower.log driver_dc_done
    wait $upper || exit 1
    python3 "$helper" measure_seeds "$SIGNOFF_VDD" $seeds $worst || exit 1
    cpu_mark dc_trim
fi

# FINE RANGES AND COARSE REACH
python3 "$helper" deck_sets "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root" codes.txt "$SIGNOFF_VDD" > sets.sp || exit 1
run sets.sp sets.log driver_sets_done
python3 "$helper" measure_sets || exit 1
cpu_mark sets

# GATE NET TIMING
python3 "$helper" deck_edge "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root" codes.txt "$SIGNOFF_VDD" > edge.sp || exit 1
run edge.sp edge.log driver_edge_done
python3 "$helper" measure_edge "$SIGNOFF_VDD" edge.raw || {
    echo "edge measurement failed, see $SIGNOFF_DIR/edge.log" >&2; exit 1; }
cpu_mark edge
