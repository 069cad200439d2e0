#!/bin/bash
set -euo pipefail

cases=${1:-tests/cases/mos}
out=${2:-build/bench}
wairn=${WAIRN:-target/release/wairn}
script=$(cd "$(dirname "$0")" && pwd)/magic_arrays.tcl

fail() {
    echo "bench: $*" >&2
    exit 1
}

seconds() {
    awk -v start="$1" -v end="$2" 'BEGIN { printf "%.3f", end - start }'
}

# tools
command -v magic >/dev/null || fail "magic is not on PATH"
[[ $(date +%N) =~ ^[0-9]+$ ]] || fail "date gives no nanoseconds (date +%N)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
PDK_ROOT=$(cd "$PDK_ROOT" && pwd) || fail "PDK_ROOT $PDK_ROOT is not a folder"
export PDK_ROOT
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$magicrc" ] || fail "no $magicrc"
[ -x "$wairn" ] || fail "no $wairn (make builds it)"
[ -f "$script" ] || fail "no $script"
[ -d "$cases" ] || fail "no folder $cases"

shopt -s nullglob
files=("$cases"/*.toml)
[ ${#files[@]} -gt 0 ] || fail "no cell files in $cases"

rm -rf "$out/wairn" "$out/magic" "$out/cells.txt" "$out/magic.ms" "$out/wairn.log" "$out/magic.log"
mkdir -p "$out/wairn" "$out/magic"

# wairn
start=$(date +%s.%N)
if ! "$wairn" build --out "$out/wairn" "${files[@]}" >"$out/wairn.log" 2>&1; then
    grep "^wairn build:" "$out/wairn.log" >&2 || tail -n 20 "$out/wairn.log" >&2
    fail "wairn build failed, see $out/wairn.log"
fi
end=$(date +%s.%N)
wairn_seconds=$(seconds "$start" "$end")

# cell list for magic
{
    echo "# written by perf/run.sh from $cases"
    for file in "${files[@]}"; do
        awk -v name="$(basename "$file" .toml)" -v file="$file" '
            /^[[:space:]]*\[/ { table = $0; gsub(/[[:space:]]/, "", table); next }
            table == "[mos]" && /=/ {
                line = $0
                sub(/#.*/, "", line)
                key = line
                sub(/=.*/, "", key)
                gsub(/[[:space:]]/, "", key)
                value = line
                sub(/^[^=]*=/, "", value)
                gsub(/[[:space:]"\047]/, "", value)
                field[key] = value
            }
            END {
                split("device w l fingers dummies", keys, " ")
                for (i = 1; i <= 5; i++) {
                    if (!(keys[i] in field) || field[keys[i]] == "") {
                        print file ": mos." keys[i] " not found" > "/dev/stderr"
                        exit 1
                    }
                }
                print name, field["device"], field["w"], field["l"], field["fingers"], field["dummies"]
            }' "$file" || fail "cannot read the parameters of $file"
    done
} >"$out/cells.txt"
names=$(awk '!/^#/ { print $1 }' "$out/cells.txt")
fingers=$(awk '!/^#/ { sum += $5 } END { print sum }' "$out/cells.txt")
dummies=$(awk '!/^#/ { sum += 2 * $6 } END { print sum }' "$out/cells.txt")

# magic is started in the output folder, as it can write files into its working folder
start=$(date +%s.%N)
status=0
(cd "$out" && magic -dnull -noconsole -rcfile "$magicrc" "$script" </dev/null >magic.log 2>&1) || status=$?
end=$(date +%s.%N)
if [ "$status" -ne 0 ]; then
    grep -h "^magic_arrays:" "$out/magic.log" >&2 || tail -n 20 "$out/magic.log" >&2
    fail "magic failed with status $status, see $out/magic.log"
fi
# an uncaught tcl error ends magic with status 0, so the loop time is the proof of a full run
loop_ms=$(awk '!/^#/ && /^[0-9]+$/ { print }' "$out/magic.ms" 2>/dev/null || true)
if [ -z "$loop_ms" ]; then
    tail -n 20 "$out/magic.log" >&2
    fail "magic stopped before the end of the sweep, see $out/magic.log"
fi
magic_seconds=$(seconds "$start" "$end")
loop_seconds=$(awk -v ms="$loop_ms" 'BEGIN { printf "%.3f", ms / 1000 }')

# every cell from both sides
missing=0
for name in $names; do
    for gds in "$out/wairn/gds/$name.gds" "$out/magic/$name.gds"; do
        if [ ! -s "$gds" ]; then
            echo "bench: $gds was not written" >&2
            missing=1
        fi
    done
done
[ "$missing" -eq 0 ] || fail "GDS missing, no times given"

count=$(echo "$names" | wc -w)
awk -v count="$count" -v cases="$cases" -v wairn="$wairn_seconds" -v magic="$magic_seconds" \
    -v loop="$loop_seconds" -v fingers="$fingers" -v dummies="$dummies" '
    function ratio(x) { return x >= 10 ? sprintf("%.0f", x) : sprintf("%.1f", x) }
    BEGIN {
        printf "bench: %d finger arrays from %s\n", count, cases
        printf "bench: wairn build %.3f s (GDS, SPICE and LEF)\n", wairn
        printf "bench: magic device generator %.2f s (%.2f s after start-up, GDS only)\n", magic, loop
        if (wairn > 0)
            printf "bench: ratio %s (%s after start-up)\n", ratio(magic / wairn), ratio(loop / wairn)
        else
            printf "bench: no ratio, as the wairn build took under 1 ms\n"
        printf "bench: magic drew the same w, l and fingers (nf, %d in all) with kit defaults otherwise, and none of the %d dummy fingers wairn drew, as the generator has no dummy option\n", fingers, dummies
        printf "bench: the magic arrays have a guard ring in place of the tap row, gate contacts at both ends and no drain, source or gate buses\n"
    }'
