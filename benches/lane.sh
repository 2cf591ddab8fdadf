#!/usr/bin/env bash
# LANE_SYMBOLS sets the count of checked symbols, LANE_RUNS the ngspice runs that share
# them, LANE_LEAD_WORDS the words that each run sends ahead of its checked symbols,
# LANE_DIVIDER_STATE (0 to 3, lane/divider_states.txt) the dividers' start state, and
# LANE_PLOT a path for the far-pad eye. LANE_CODES names a codes file to run in place of
# the chain's, for design runs only. The corner parameters duty (high fraction of every
# phase) and qskew (s, ck90 and ck270 late) distort the bench clocks.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
started=$SECONDS

words=$root/build/logic/words.txt
chain=$root/benches/chain.sh
model_wave=$root/build/model/kahlevel_wave
plot=${LANE_PLOT:-eye.png}
runs=${LANE_RUNS:-2}

loud() {
    echo "WARNING: $*"
}

# CODES
# The lane runs the codes that the logic found on the model at this corner.
mkdir -p codes
if [ -n "${LANE_CODES:-}" ]; then
    loud "LANE_CODES is set, so the lane runs $LANE_CODES, not the logic's codes at $SIGNOFF_CORNER"
    codes=$LANE_CODES
    [[ $codes == /* ]] || codes=$root/$codes
    params=
else
    if ! bash "$chain" "$SIGNOFF_DIR/codes" > codes/chain.log 2>&1; then
        echo "the code chain failed; see $SIGNOFF_DIR/codes/chain.log" >&2
        tail -n 20 codes/chain.log >&2
        exit 1
    fi
    codes=codes/codes.txt
    params=codes/params.txt
fi

times > codes/times.txt

# DECKS
state=${LANE_DIVIDER_STATE:-0}
parity=$(awk -v s="$state" '$1 == s { print $2 }' "$root/lane/divider_states.txt")
ic=$(awk -v s="$state" '$1 == s { print $3 }' "$root/lane/divider_states.txt")
[ -n "$ic" ] || { echo "no divider start state $state in lane/divider_states.txt" >&2; exit 1; }

python3 "$root/benches/lane_deck.py" --root "$root" --header "$SIGNOFF_HEADER" \
    --netlist "$SIGNOFF_NETLIST" --codes "$codes" --words "$words" \
    --symbols "${LANE_SYMBOLS:-127}" --runs "$runs" --lead-words "${LANE_LEAD_WORDS:-1}" \
    --divider-ic "$ic" --ck2g-parity "$parity" --duty "${SIGNOFF_DUTY:-0.5}" --qskew "${SIGNOFF_QSKEW:-0}" --out .
folders=()
for (( index = 0; index < runs; index++ )); do
    folders+=("run$index")
done

# SIMULATION
# Every folder holds one deck, lane.sp, and gets its log, exit status and CPU times.
simulate() {
    local deck=$1 folder pids=()
    shift
    for folder in "$@"; do
        rm -f "$folder"/status "$folder"/far.txt "$folder"/supply.txt "$folder"/rails.txt "$folder"/nodes.txt
        ( cd "$folder" && { ngspice -b "$deck" > lane.log 2>&1; echo $? > status; times > times.txt; } ) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || true
    done
}

# ngspice can abort a run and still exit 0 and echo the last line, so each log is
# read for the abort too
finished() {
    local folder=$1 file files=
    case $folder in
        op) files="nodes.txt supply.txt" ;;
        mean) files=supply.txt ;;
        run*) files="far.txt supply.txt rails.txt" ;;
    esac
    [ "$(cat "$folder/status" 2>/dev/null)" = 0 ] && grep -q '^lane_run_complete' "$folder/lane.log" \
        && ! grep -Eqi 'aborted|timestep too small|could not be simulated|^error' "$folder/lane.log" || return 1
    for file in $files; do
        [ -s "$folder/$file" ] || return 1
    done
}

# An operating point can fail under KLU where the default solver finds one, so a deck
# that KLU did not finish runs once more without it, unless it lost its step in the
# transient, which the default solver did not mend (ff_0c with the supply network).
simulate_twice() {
    local folder again=()
    simulate lane.sp "$@"
    for folder in "$@"; do
        if ! finished "$folder" && ! grep -qi 'timestep too small' "$folder/lane.log"; then
            mv "$folder/lane.log" "$folder/lane_klu.log"
            sed -E -e '/^\.options? /s/ klu( |$)/ /' -e '/^\.options? *$/d' "$folder/lane.sp" > "$folder/lane_default.sp"
            again+=("$folder")
        fi
    done
    if [ ${#again[@]} -gt 0 ]; then
        loud "KLU did not finish ${again[*]}, which run again with the default solver"
        simulate lane_default.sp "${again[@]}"
    fi

    # Gear's rule can lose its step at the 2.25 ps ceiling, and a lower ceiling takes such
    # a run through.
    local ceiling
    for ceiling in 2 1.5; do
        again=()
        for folder in "$@"; do
            if ! finished "$folder" && grep -qi 'timestep too small' "$folder/lane.log"; then
                mv "$folder/lane.log" "$folder/lane_lost_step.log"
                sed -E "/^\\.tran [^ ]+ [^ ]+ 0 [0-9.]+p\$/s/ [0-9.]+p\$/ ${ceiling}p/" "$folder/lane.sp" > "$folder/lane_ceiling.sp"
                again+=("$folder")
            fi
        done
        if [ ${#again[@]} -gt 0 ]; then
            loud "${again[*]} lost the step and run again at a ${ceiling} ps ceiling"
            simulate lane_ceiling.sp "${again[@]}"
        fi
    done

    for folder in "$@"; do
        if ! finished "$folder"; then
            echo "lane simulation $folder did not finish; see $SIGNOFF_DIR/$folder/lane.log" >&2
            tail -n 20 "$folder/lane.log" >&2
            exit 1
        fi
    done
}

# OPERATING POINT AND CALIBRATION IDLE
# Every run holds the same word through its operating point, so one solution, given to
# the runs as .nodeset, spares each of them the gmin stepping.
simulate_twice op cal
python3 "$root/benches/lane_deck.py" nodeset op/nodes.txt op/nodeset.sp
cal_idle_uw=$(awk '$1 == "cal_idle_uw" && $2 == "=" { print $3 }' cal/lane.log)
[[ $cal_idle_uw =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
    || { echo "no idle power of the calibration blocks in $SIGNOFF_DIR/cal/lane.log" >&2; exit 1; }

# RUNNING MEAN
# The package's inductors and the decoupling start at the running slice's mean current,
# not at the operating point's, whose clocks are stopped, and a load tops the slice up to
# that mean until its pipeline is full. The step between the two would otherwise ring
# through the checked symbols at the package resonance.
simulate_twice mean
python3 "$root/benches/lane_deck.py" start --op op/supply.txt --mean mean/supply.txt \
    --window mean/window.txt start.sp > start.txt

# TRANSISTOR RUNS
simulate_twice "${folders[@]}"

# FIGURES
python3 "$root/benches/lanemeasure.py" $(printf -- '--run %s ' "${folders[@]}") \
    --vdd "$SIGNOFF_VDD" --cal-idle-uw "$cal_idle_uw" --rails --plot "$plot" > figures.txt
cat figures.txt start.txt

# MODEL
if [ -x "$model_wave" ] && [ -n "$params" ]; then
    t_first=$(awk -F= '$1 == "t_first" { print $2 }' model/timing.txt)
    stop=$(awk -F= '$1 == "stop" { print $2 }' model/timing.txt)
    if ! "$model_wave" --params "$params" --codes "$codes" --symbols model/sent.txt \
        --t-first "$t_first" --stop "$stop" --out model/far.txt > model/model.log 2>&1; then
        echo "the model's waveform failed; see $SIGNOFF_DIR/model/model.log" >&2
        tail -n 20 model/model.log >&2
        exit 1
    fi
    python3 "$root/benches/lanemeasure.py" --run model > model/figures.txt
    status=0
    python3 "$root/benches/lane_compare.py" --transistors figures.txt --model model/figures.txt \
        --params "$params" || status=$?
    # A closed transistor eye leaves model_error_pct out, which fails its row.
    [ "$status" = 0 ] || [ "$status" = 3 ] || exit 1
else
    loud "no model waveform command ($model_wave) or no params from the chain, so model_error_pct is not measured"
fi

# RUN TIME
# bash's times, run in the shell that waited, gives the CPU of its finished children.
cpu() {
    awk -v name="$1" 'function seconds(text) { split(text, part, "m"); sub("s", "", part[2]); return part[1] * 60 + part[2] }
        NR == 2 { printf "%s = %.1f\n", name, seconds($1) + seconds($2) }' "$2"
}
for folder in op cal mean "${folders[@]}"; do
    cpu "${folder}_cpu_s" "$folder/times.txt"
done
for folder in "${folders[@]}"; do
    awk -v run="$folder" '/Transient timepoints/ { print run "_tran_points = " $NF }' "$folder/lane.log"
done
times > times.txt
cpu codes_cpu_s codes/times.txt
awk 'function seconds(text) { split(text, part, "m"); sub("s", "", part[2]); return part[1] * 60 + part[2] }
    FNR == 2 { total[FILENAME] = seconds($1) + seconds($2) }
    END { printf "lane_cpu_s = %.1f\n", total[ARGV[2]] - total[ARGV[1]] }' codes/times.txt times.txt
echo "lane_wall_s = $((SECONDS - started))"
