#!/usr/bin/env bash
set -euo pipefail

[ $# -ge 2 ] || { echo "usage: benches/mim_read.sh LOG CELL_FILE..." >&2; exit 2; }
log=$1
shift
[ -f "$log" ] || { echo "mim_read: $log: no such log" >&2; exit 1; }

# number, ulp and magnitude, shared with the other bench readers
figures=$(cat "$(dirname "$0")/figures.awk")

status=0
printf '%-28s %-20s %-20s %-14s %-14s %s\n' cell c_F cnominal_F printed_pct hand_pct hand_F
for file in "$@"; do
    [ -f "$file" ] || { echo "mim_read: $file: no such cell file" >&2; status=1; continue; }
    name=$(basename "$file" .toml)

    # hand value from the cell file, not from the deck
    if ! hand=$(awk -v file="$file" '
        function fail(message) {
            printf "mim_read: %s: mim: %s\n", file, message > "/dev/stderr"
            failed = 1
            exit 1
        }
        NR == 1 && /^[ \t]*#.*stand-in/ { standin = 1 }
        /^[ \t]*\[/ { inside = ($0 ~ /^[ \t]*\[ *mim *\][ \t]*(#.*)?$/); if (inside) tables++; next }
        inside && /^[ \t]*[a-z_]+[ \t]*=/ {
            text = $0
            sub(/#.*/, "", text)
            key = text
            sub(/[ \t]*=.*/, "", key)
            sub(/^[ \t]*/, "", key)
            sub(/^[^=]*=[ \t]*/, "", text)
            sub(/[ \t]*$/, "", text)
            field[key] = text
        }
        END {
            if (failed) exit 1
            if (standin) { print "-"; exit }
            if (tables != 1) fail("expected one [mim] table")
            if (field["w"] !~ /^[0-9]+(\.[0-9]+)?$/ || field["w"] + 0 <= 0) fail("w is not a positive number: " field["w"])
            if (field["l"] !~ /^[0-9]+(\.[0-9]+)?$/ || field["l"] + 0 <= 0) fail("l is not a positive number: " field["l"])
            if (field["rows"] !~ /^[1-9][0-9]*$/) fail("rows is not a positive integer: " field["rows"])
            if (field["columns"] !~ /^[1-9][0-9]*$/) fail("columns is not a positive integer: " field["columns"])
            if (field["dummy_ring"] !~ /^(true|false)$/) fail("dummy_ring is not true or false: " field["dummy_ring"])
            # The combined library grows each side by 0.15 um and has no perimeter term, unlike the reference model file.
            w = field["w"] + 0.15
            l = field["l"] + 0.15
            units = field["rows"] * field["columns"]
            printf "%.6e\n", units * 2e-15 * w * l
        }' "$file"); then
        status=1
        continue
    fi

    awk -v name="$name" -v hand_value="$hand" -v logfile="$log" "$figures"'
        function fail(message) {
            printf "mim_read: %s: %s: %s\n", logfile, name, message > "/dev/stderr"
            failed = 1
            exit 1
        }
        $1 == "c_" name && $2 == "=" { c = $3; c_line = NR; lines++ }
        $1 == "cnominal_" name && $2 == "=" { nominal = $3; nominal_line = NR; lines++ }
        c_line && nominal_line && !figure_line && NR > c_line && NR > nominal_line && $1 ~ /^c(nominal)?_/ {
            fail("no cap_error_pct before the next cell")
        }
        c_line && nominal_line && !figure_line && NR > c_line && NR > nominal_line && $1 == "cap_error_pct" && $2 == "=" {
            figure = $3
            figure_line = NR
        }
        END {
            if (failed) exit 1
            if (lines != 2 || !c_line || !nominal_line) fail("expected one c_" name " and one cnominal_" name " line")
            if (!figure_line) fail("no cap_error_pct after c_" name " and cnominal_" name)
            if (!number(c)) fail("c_" name " is not a number: " c)
            if (!number(nominal)) fail("cnominal_" name " is not a number: " nominal)
            if (!number(figure)) fail("cap_error_pct is not a number: " figure)
            if (nominal + 0 <= 0) fail("cnominal_" name " is not positive: " nominal)
            read = c / nominal
            hand = 100 * magnitude(read - 1)
            # The rounding of the printed capacitances is allowed on top of the last digit of the figure.
            slack = ulp(figure) + 100 * (ulp(c) + magnitude(read) * ulp(nominal)) / nominal
            printf "%-28s %-20s %-20s %-14s %-14.9g %s\n", name, c, nominal, figure, hand, hand_value
            if (magnitude(hand - figure) > slack) fail(sprintf("hand reading %.9g differs from the printed %s by more than %.3g", hand, figure, slack))
        }' "$log" || status=1
done
exit "$status"
