#!/usr/bin/env bash
set -euo pipefail

[ $# -ge 2 ] || { echo "usage: benches/mirror_hand.sh LOG CELL_FILE..." >&2; exit 2; }
log=$1
shift
[ -f "$log" ] || { echo "mirror_hand: $log: no such log" >&2; exit 1; }

# number, ulp and magnitude, shared with the other bench readers
figures=$(cat "$(dirname "$0")/figures.awk")

status=0
printf '%-28s %-20s %-20s %-14s %s\n' cell iin_A iout_A printed_pct hand_pct
for file in "$@"; do
    [ -f "$file" ] || { echo "mirror_hand: $file: no such cell file" >&2; status=1; continue; }
    name=$(basename "$file" .toml)

    # ratio from the cell file, not from the deck
    ratio=$(awk '
        /^[ \t]*\[/ { inside = ($0 ~ /^[ \t]*\[ *mirror *\]/) ; next }
        inside && /^[ \t]*ratio[ \t]*=/ {
            text = $0
            sub(/#.*/, "", text)
            if (text ~ /\[ *[0-9]+ *, *[0-9]+ *\]/) {
                gsub(/[^0-9,]/, "", text)
                split(text, units, ",")
                print units[1], units[2]
            }
            exit
        }' "$file")
    if [ -z "$ratio" ]; then
        echo "mirror_hand: $file: mirror.ratio: not [input units, output units]" >&2
        status=1
        continue
    fi

    awk -v name="$name" -v ratio="$ratio" -v logfile="$log" "$figures"'
        function fail(message) {
            printf "mirror_hand: %s: %s: %s\n", logfile, name, message > "/dev/stderr"
            failed = 1
            exit 1
        }
        $1 == "iin_" name && $2 == "=" { iin = $3; iin_line = NR; lines++ }
        $1 == "iout_" name && $2 == "=" { iout = $3; iout_line = NR; lines++ }
        iout_line && !figure_line && NR > iout_line && $1 ~ /^iin_/ { fail("no ratio_error_pct before the next mirror") }
        iout_line && !figure_line && NR > iout_line && $1 == "ratio_error_pct" && $2 == "=" { figure = $3; figure_line = NR }
        END {
            if (failed) exit 1
            if (lines != 2 || !iin_line || !iout_line) fail("expected one iin_" name " and one iout_" name " line")
            if (!figure_line) fail("no ratio_error_pct after iout_" name)
            if (!number(iin)) fail("iin_" name " is not a number: " iin)
            if (!number(iout)) fail("iout_" name " is not a number: " iout)
            if (!number(figure)) fail("ratio_error_pct is not a number: " figure)
            if (iin + 0 <= 0) fail("iin_" name " is not positive: " iin)
            split(ratio, units, " ")
            read = units[1] * iout / (units[2] * iin)
            hand = 100 * magnitude(read - 1)
            # The rounding of the printed currents is allowed on top of the last digit of the figure.
            slack = ulp(figure) + 100 * magnitude(read) * (ulp(iin) / magnitude(iin) + ulp(iout) / magnitude(iout))
            printf "%-28s %-20s %-20s %-14s %.9g\n", name, iin, iout, figure, hand
            if (magnitude(hand - figure) > slack) fail(sprintf("hand reading %.9g differs from the printed %s by more than %.3g", hand, figure, slack))
        }' "$log" || status=1
done
exit "$status"
