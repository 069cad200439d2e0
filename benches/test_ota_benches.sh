#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/benches/ota
standins=tests/cases/benches
limits=signoff/ota_ln.limits.toml
netlist=build/spice/ota_ln.spice
vdd=1.2
reference=20e-6
passed=0
failed=0

rm -rf "$root"
mkdir -p "$root/standin" "$root/real"

source benches/common.sh

# part CASE ELEMENT [FIELD]: the value of an element of a stand-in, or another of its fields
part() {
    awk -v name="$2" -v field="${3:-0}" '
        tolower($1) == name { print (field ? $field : $NF); found = 1; exit }
        END { exit !found }' "$standins/$1.spice"
}

# hand values, one "figure value" a line
hand_op() {
    awk -v vdd=$vdd -v ref=$reference -v r1="$(part "$1" r1)" -v r2="$(part "$1" r2)" -v r3="$(part "$1" r3)" \
        -v r4="$(part "$1" r4)" 'BEGIN {
        i = vdd / (r1 + r2 + r3 + r4)
        printf "idd_ua %.6g\ntail_v %.6g\nx_v %.6g\nout_v %.6g\n", (i + ref) * 1e6, i * r4, vdd - i * r1, i * (r3 + r4)
    }'
}

hand_ac() {
    awk -v gm="$(part "$1" g1)" -v input="$(part "$1" g1 4)" -v r="$(part "$1" r1)" -v c="$(part "$1" c1)" 'BEGIN {
        gain = gm * r
        pole = 1 / (2 * 3.141592653589793 * r * c)
        sign = input == "inp" ? 1 : -1
        printf "gain_db %.6g\n", sign * (20 * log(gain) / log(10) - 10 * log(1 + (10 / pole) ^ 2) / log(10))
        printf "ugf_mhz %.6g\n", pole * sqrt(gain ^ 2 - 1) / 1e6
    }'
}

# the loop holds inn at out, so the finite gain leaves (vdd/2) / (1 + A) on top of the source
hand_offset() {
    awk -v vdd=$vdd -v gain="$(part "$1" e1)" -v source="$(part "$1" vos)" 'BEGIN {
        printf "vos_mv %.6g\n", (vdd / 2 + gain * source) / (1 + gain) * 1e3
    }'
}

# run NAME CASE BENCH: BENCH around the stand-in CASE, as $root/standin/NAME.log
run() {
    bench_deck "$3" "$standins/$2.spice" $vdd >"$root/standin/$1.sp" &&
        run_deck "$root/standin/$1.sp" "$root/standin/$1.log"
}

# known CASE [FIGURE min|max BOUND past|inside]: every figure of CASE within 1% of its hand value,
# and FIGURE just past or inside BOUND
known() {
    local case=$1 row_figure=${2:-} kind=${3:-} bound=${4:-} side=${5:-} bench=${1%%_*} hands name hand value
    hands=$(hand_$bench "$case")
    if [ -z "$hands" ]; then
        miss "$case" "no hand value from $standins/$case.spice"
        return
    fi
    if ! run "$case" "$case" "benches/$bench.sp" 2>"$root/standin/$case.err"; then
        miss "$case" "$(cat "$root/standin/$case.err")"
        return
    fi
    while read -r name hand; do
        if ! value=$(printed "$root/standin/$case.log" "$name" 2>&1); then
            miss "$case $name" "$value"
            continue
        elif [ "$(near "$value" "$hand" 0.01)" = near ]; then
            pass "$case $name reads $value, $hand by hand"
        else
            miss "$case $name" "reads $value, $hand by hand"
        fi
        if [ "$name" = "$row_figure" ]; then
            verdict=$(awk -v value="$value" -v hand="$hand" -v kind="$kind" -v bound="$bound" 'BEGIN {
                if (kind == "max") { value = value < 0 ? -value : value; hand = hand < 0 ? -hand : hand }
                past = kind == "max" ? value > bound : value < bound
                near = (hand - bound) / bound
                print (near < -0.02 || near > 0.02) ? "far" : past ? "past" : "inside"
            }')
            if [ "$verdict" = "$side" ]; then
                pass "$case $name $value is $side the $kind of $bound"
            else
                miss "$case $name" "reads $value, which should lie just $side the $kind of $bound (it is $verdict)"
            fi
        fi
    done <<<"$hands"
}

# off NAME CASE BENCH FIGURE HAND_CASE: the reading of CASE through BENCH misses the hand value of HAND_CASE by over 1%
off() {
    local name=$1 case=$2 bench=$3 figure_name=$4 hand value
    hand=$(hand_${2%%_*} "$5" | awk -v name="$figure_name" '$1 == name { print $2 }')
    if [ -z "$hand" ]; then
        miss "$name" "no hand value of $figure_name from $standins/$5.spice"
    elif ! run "$name" "$case" "$bench" 2>"$root/standin/$name.err" ||
        ! value=$(printed "$root/standin/$name.log" "$figure_name" 2>&1); then
        miss "$name" "no reading, see $root/standin/$name.err"
    elif [ "$(near "$value" "$hand" 0.01)" = far ]; then
        pass "$name $figure_name reads $value, away from the $hand by hand of $5"
    else
        miss "$name" "$figure_name reads $value, within 1% of the $hand by hand of $5"
    fi
}

without_ngspice() {
    PATH=/nonexistent "$@"
}

# tools and limits
if ! command -v ngspice >/dev/null; then
    echo "FAIL tools: ngspice is not on PATH"
    echo "ota bench tests: 0 passed, 1 failed"
    exit 1
fi
ngspice --version | grep -o 'ngspice-[0-9][^ ]*' | head -n 1 | sed 's/^/ngspice: /'
if ! supply_max=$(limit_max "$limits" supply) || ! gain_min=$(limit_min "$limits" gain) ||
    ! ugf_min=$(limit_min "$limits" ugf) || ! offset_max=$(limit_max "$limits" offset); then
    echo "FAIL limits: a row of $limits has no numeric bound"
    echo "ota bench tests: 0 passed, 1 failed"
    exit 1
fi
echo "limits: supply max $supply_max uA, gain min $gain_min dB, ugf min $ugf_min MHz, offset max $offset_max mV"
spiceinit "$root/standin"
spiceinit "$root/real"

# op bench
known op_known
known op_past idd_ua max "$supply_max" past
known op_inside idd_ua max "$supply_max" inside
sed 's/-i(vdd)/i(vdd)/' benches/op.sp >"$root/op_plus_sign.sp"
off op_plus_sign op_known "$root/op_plus_sign.sp" idd_ua op_known
sed '/^ib /d' benches/op.sp >"$root/op_no_reference.sp"
off op_no_reference op_known "$root/op_no_reference.sp" idd_ua op_known

# ac bench
known ac_known
known ac_gain_past gain_db min "$gain_min" past
known ac_gain_inside gain_db min "$gain_min" inside
known ac_ugf_past ugf_mhz min "$ugf_min" past
known ac_ugf_inside ugf_mhz min "$ugf_min" inside
known ac_inverting
if value=$(printed "$root/standin/ac_inverting.log" gain_db) && [ "${value#-}" != "$value" ]; then
    pass "ac_inverting reads a negative gain"
else
    miss ac_inverting "reads a gain of ${value:-nothing}, which should be negative"
fi
off ac_wrong_pole ac_wrong_pole benches/ac.sp ugf_mhz ac_known

# offset bench, each run read against the max of the sigma row
known offset_plus1
known offset_minus1
known offset_past vos_mv max "$offset_max" past
known offset_inside vos_mv max "$offset_max" inside

# inputs that must fail
expect_fail no_ngspice "ngspice is not on PATH" without_ngspice run_deck "$root/standin/op_known.sp" "$root/no_ngspice.log"
expect_fail no_subcircuit "the simulation of" run no_subckt op_no_subckt benches/op.sp
expect_fail no_tail_net "the simulation of" run no_tail op_no_tail benches/op.sp
sed '/^tail_v /d' "$root/standin/op_known.log" >"$root/missing.log"
expect_fail figure_missing "0 values of tail_v" printed "$root/missing.log" tail_v
sed 's/^ugf_mhz = .*/ugf_mhz = 1.98g4e+01/' "$root/standin/ac_known.log" >"$root/garbled.log"
expect_fail figure_garbled "is not a number" printed "$root/garbled.log" ugf_mhz
sed 's/^ugf_mhz = .*/ugf_mhz = nan/' "$root/standin/ac_known.log" >"$root/nan.log"
expect_fail figure_nan "is not a number" printed "$root/nan.log" ugf_mhz
sed '/^name = "gain"/,/^min/s/^min = .*/min = 4O/' "$limits" >"$root/garbled_limits.toml"
expect_fail limit_min_garbled "no numeric min" limit_min "$root/garbled_limits.toml" gain
sed '/^name = "supply"/,/^max/s/^max = .*/max = "40"/' "$limits" >"$root/garbled_limits.toml"
expect_fail limit_max_garbled "no numeric max" limit_max "$root/garbled_limits.toml" supply

# the real block beside the sizing's own runs
[ -f "$netlist" ] || make all

# sized CONDITION DOC: the figures of CONDITION in the corner table of DOC, in the order of columns
columns=("supply current" "tail current" "tail (V)" "x (V)" "gain (dB)" "UGF (MHz)" "1 kHz" "1 MHz" "rms (uV)")
sized() {
    printf '%s\n' "${columns[@]}" | awk -F '|' -v condition="$1" '
        function trim(text) { gsub(/^[ \t]+|[ \t]+$/, "", text); return text }
        FNR == NR { wanted[++count] = $0; next }
        trim($2) == "condition" && trim($3) == "kind" {
            table = 1
            for (i = 2; i < NF; i++) title[i] = trim($i)
            for (j = 1; j <= count; j++) {
                at[j] = 0
                for (i = 2; i < NF; i++) if (!at[j] && index(title[i], wanted[j]) == 1) at[j] = i
                if (!at[j]) { printf "%s: no column %s\n", FILENAME, wanted[j] > "/dev/stderr"; bad = 1; exit }
            }
            next
        }
        table && !/^\|/ { table = 0 }
        table && trim($2) == condition {
            for (j = 1; j <= count; j++) {
                value = trim($(at[j]))
                if (value !~ /^-?[0-9]+(\.[0-9]+)?$/) {
                    printf "%s: %s %s is not a number: %s\n", FILENAME, condition, wanted[j], value > "/dev/stderr"
                    bad = 1
                    exit
                }
                print value
            }
            found = 1
            exit
        }
        END {
            if (bad) exit 1
            if (!found) { printf "%s: no row %s in the corner table\n", FILENAME, condition > "/dev/stderr"; exit 1 }
        }' - "$2"
}
grep -v '^| fs_1v14 ' doc/sizing.md >"$root/sizing_no_row.md"
expect_fail sizing_no_row "no row fs_1v14" sized fs_1v14 "$root/sizing_no_row.md"
sed 's/| UGF (MHz) |/| UGF |/' doc/sizing.md >"$root/sizing_no_column.md"
expect_fail sizing_no_column "no column UGF (MHz)" sized tt_1v20 "$root/sizing_no_column.md"

for corner in tt_1v20:tt:1.20 fs_1v14:fs:1.14; do
    IFS=: read -r name section supply <<<"$corner"
    ran=1
    for bench in op ac noise; do
        deck=$root/real/${bench}_$name.sp
        if ! bench_deck "benches/$bench.sp" "$netlist" "$supply" "$section" >"$deck" 2>"$deck.err" ||
            ! run_deck "$deck" "${deck%.sp}.log" 2>>"$deck.err"; then
            miss "$name $bench" "$(cat "$deck.err")"
            ran=0
        fi
    done
    mapfile -t sizing < <(sized "$name" doc/sizing.md 2>"$root/real/sized_$name.err")
    if [ "${#sizing[@]}" -ne "${#columns[@]}" ]; then
        miss "$name sizing" "$(cat "$root/real/sized_$name.err")"
        continue
    fi
    [ "$ran" -eq 1 ] || continue
    figures=()
    for entry in op:idd_ua op:idd_ua op:tail_v op:x_v ac:gain_db ac:ugf_mhz noise:vin_1k_nv noise:vin_1m_nv noise:vin_rms_uv; do
        value=$(printed "$root/real/${entry%%:*}_$name.log" "${entry#*:}") || value=nan
        figures+=("$value")
    done
    [ "${figures[1]}" = nan ] || figures[1]=$(awk -v supply="${figures[1]}" -v ref=$reference 'BEGIN { printf "%.6g", supply - ref * 1e6 }')
    for i in "${!columns[@]}"; do
        if [ "$(near "${figures[i]}" "${sizing[i]}" 0.03)" = near ]; then
            pass "$name ${columns[i]}: bench ${figures[i]}, sizing ${sizing[i]}"
        else
            miss "$name ${columns[i]}" "bench ${figures[i]}, sizing ${sizing[i]}"
        fi
    done
done

echo "ota bench tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
