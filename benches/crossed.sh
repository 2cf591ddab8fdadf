#!/usr/bin/env bash
# usage: bash benches/crossed.sh [all | runs [extra] | run CROSSING BENCH | table]
# CROSSED_DIR moves the results from build/crossed.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
out=${CROSSED_DIR:-$root/build/crossed}
config=signoff/kahlevel.toml

# CROSSINGS
# name | corner | overrides | block benches | benches run only on request
crossings() {
    cat <<'TABLE'
slow_cold      | ss_100c | temp=0                  | serializer driver calibration | model lane
fast_hot_low   | ff_0c   | temp=100 vdd=0.665      | serializer driver calibration | model lane
passives_slow  | ss_100c | rscale=0.85 cscale=0.85 | serializer driver calibration |
passives_fast  | ff_0c   | rscale=1.15 cscale=1.15 | serializer driver calibration |
clocks_skewed  | ss_100c | qskew=3e-12 duty=0.48   | serializer                    |
TABLE
}

field() {
    crossings | awk -F'|' -v name="$1" -v column="$2" '
        { gsub(/^ +| +$/, "", $1) }
        $1 == name { value = $column; gsub(/^ +| +$/, "", value); print value; found = 1 }
        END { exit !found }'
}

# runs [extra]: CROSSING.BENCH for every block bench, or for the benches run on request
runs() {
    local column=4
    [ "${1:-}" != extra ] || column=5
    crossings | awk -F'|' -v column=$column '
        { gsub(/^ +| +$/, "", $1); n = split($column, bench, " "); for (k = 1; k <= n; k++) print $1 "." bench[k] }'
}

# header_holds HEADER OVERRIDE...: the header sets every override, the last setting winning
header_holds() {
    local header=$1 pair
    shift
    for pair in "$@"; do
        awk -v name="${pair%%=*}" -v value="${pair#*=}" '
            name == "temp" && $1 == ".temp" { found = $2 }
            name != "temp" && $1 == ".param" {
                for (k = 2; k <= NF; k++) { split($k, part, "="); if (part[1] == name) found = part[2] }
            }
            END { exit !(found != "" && found + 0 == value + 0) }' "$header" || {
            echo "$pair not in $header"
            return 1
        }
    done
}

# ONE RUN
run() {
    local crossing=$1 bench=$2 corner overrides benches folder printout status=0 headers
    corner=$(field "$crossing" 2) || { echo "no crossing $crossing" >&2; exit 2; }
    overrides=$(field "$crossing" 3)
    benches="$(field "$crossing" 4) $(field "$crossing" 5)"
    [[ " $benches " == *" $bench "* ]] || { echo "bench $bench is not run at $crossing" >&2; exit 2; }
    folder=$out/$crossing/$bench
    printout=$folder.txt
    mkdir -p "$out/$crossing"
    rm -f "$printout" "$folder.cpu" "$folder.header"
    local at=()
    for pair in $overrides; do
        at+=(--at "$pair")
    done
    # The lane's stretch row would add a run with every wire load doubled.
    [ "$bench" != lane ] || at+=(--at wirescale=1.0)

    echo "crossed: $bench at $corner $overrides" >&2
    TIMEFORMAT='%U %S'
    { time signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" --out "$folder" \
        > "$printout" 2>&1 || status=$?; } 2> "$folder.cpu"
    echo "exit $status" >> "$printout"

    # The header of the run must carry every override, or the run stands for the locked corner.
    headers=$(find "$folder/spec/$bench" -name header.spice 2>/dev/null | sort) || true
    if [ "$(echo "$headers" | grep -c .)" -ne 1 ]; then
        echo "no single header.spice under $folder/spec/$bench" > "$folder.header"
    elif header_holds "$headers" $overrides > "$folder.header"; then
        echo "ok ${headers#"$root"/}: $(head -n 1 "$headers")" > "$folder.header"
    fi
}

# TABLE
table() {
    mkdir -p "$out"
    crossings > "$out/crossings.txt"
    { runs; runs extra | sed 's/$/ extra/'; } > "$out/runs.txt"
    python3 - "$out" "$root" <<'PY'
import pathlib
import re
import sys
import tomllib

out, root = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])

# rows of the configuration and its included limits
config = tomllib.loads((root / "signoff/kahlevel.toml").read_text())
specs = list(config.get("spec", []))
if "include" in config:
    specs += tomllib.loads((root / config["include"]).read_text()).get("spec", [])
pending = set()
for line in (root / "signoff/pending").read_text().splitlines():
    key = line.split()[0] if line.split() else ""
    if key.startswith("kahlevel:spec:"):
        pending.add(key.split(":")[2])


def limit_of(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) + (f" {spec['unit']}" if spec.get("unit") and parts else "")


crossings = {}
for line in (out / "crossings.txt").read_text().splitlines():
    name, corner, overrides, *_ = [part.strip() for part in line.split("|")]
    crossings[name] = (corner, overrides)

lines, failures, missing = [], 0, []
for entry in (out / "runs.txt").read_text().splitlines():
    run, *extra = entry.split()
    crossing, bench = run.split(".")
    corner, overrides = crossings[crossing]
    folder = out / crossing / bench
    printout = folder.with_suffix(".txt")
    if not printout.exists():
        if extra:
            missing.append(run)
            continue
        lines.append(f"run {run}: FAILED, not run (no {printout.name})")
        failures += 1
        continue
    text = printout.read_text()
    cpu = folder.with_suffix(".cpu")
    try:
        user, system = map(float, cpu.read_text().split()[-2:])
        seconds = f"{user + system:.0f}"
    except (OSError, ValueError):
        seconds = "unknown"
    header = folder.with_suffix(".header")
    header_text = header.read_text().strip() if header.exists() else "no header check"
    header_ok = header_text.startswith("ok ")
    exit_code = re.search(r"(?m)^exit (\d+)$", text)
    summary = re.search(rf"(?m)^{bench} {corner}\b[^:]*: (.*)$", text)
    ran = summary is not None and re.match(r"\w+=", summary[1]) is not None
    lines.append(f"run {run}: {'ran' if ran and header_ok else 'FAILED'}, {corner} {overrides}, "
                 f"cpu {seconds} s, signoff exit {exit_code[1] if exit_code else 'none'}, header {header_text}")
    if not (ran and header_ok):
        failures += 1
    # every figure as the bench printed it, where signoff shortens its summary
    logs = sorted(folder.glob(f"spec/{bench}/*/command.log"))
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text()) if len(logs) == 1 else []
    if figures:
        lines.append("  figures: " + ", ".join(f"{name}={value}" for name, value in figures))
    elif summary:
        lines.append(f"  figures: {summary[1]}")
    held = {}
    for name, status, rest in re.findall(r"(?m)^row (\S+), ([^:]+): (.*)$", text):
        held[name] = (status.replace(" on the schematic", ""), rest)
    for spec in specs:
        if not spec.get("figure", "").startswith(bench + "."):
            continue
        name = spec["name"]
        status, rest = held.get(name, ("not run", "no row line printed"))
        figure = rest.split(" (")[0] if status in ("met", "missed") else "none"
        tags = [tag for tag, on in (("stretch", spec.get("stretch")), ("pending", name in pending)) if on]
        lines.append(f"  row {name} | {status} | {figure} | {limit_of(spec)} | {', '.join(tags)}"
                     + (f" | {rest}" if status not in ("met", "missed") else ""))
        if status != "met" and not spec.get("stretch") and name not in pending:
            failures += 1
if missing:
    lines.append("not run on request: " + " ".join(missing))
lines.append(f"failures {failures}")
(out / "table.txt").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
sys.exit(1 if failures else 0)
PY
}

case ${1:-all} in
    runs) runs "${2:-}" ;;
    run) [ $# -eq 3 ] || { echo "usage: $0 run CROSSING BENCH" >&2; exit 2; }
         run "$2" "$3" ;;
    table) table ;;
    all) for one in $(runs); do
             run "${one%%.*}" "${one#*.}"
         done
         table ;;
    *) echo "usage: $0 [all | runs [extra] | run CROSSING BENCH | table]" >&2; exit 2 ;;
esac
