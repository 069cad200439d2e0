#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/benches/test
standins=tests/cases/standin
limits=signoff/primitives.limits.toml
wairn=${WAIRN:-target/release/wairn}
passed=0
failed=0

rm -rf "$root"
mkdir -p "$root"

# shared by the bench tests
source benches/common.sh

# standin_deck DECK CELL_FILE...: the generated deck with the stand-ins and vdd in place
standin_deck() {
    local deck=$1
    shift
    benches/mirror_deck.sh -o "$deck.generated" "$@"
    sed "1a .param vdd=1.2\n.include $PWD/$standins/standins.spice" "$deck.generated" >"$deck"
}

# figure LOG NAME: the ratio_error_pct printed after the currents of NAME
figure() {
    awk -v name="$2" '
        $1 == "iout_" name { after = 1; next }
        after && $1 == "ratio_error_pct" && $2 == "=" { print $3; found = 1; exit }
        END { exit !found }' "$1"
}

# tools and the limit
start_tests "mirror bench tests" mirror_ratio

# known answers
known=(standin_n_gain4 standin_p_gain4 standin_n_r2x8_gain4 standin_n_gain4p078 standin_n_gain4p1 standin_n_gain3p9
    standin_n_gain_minus4 standin_n_gain8)
known_files=()
for name in "${known[@]}"; do
    known_files+=("$standins/$name.toml")
done
standin_deck "$root/known.sp" "${known_files[@]}"
if run_deck "$root/known.sp" "$root/known.log"; then
    pass known_run
else
    miss known_run "see $root/known.log"
fi

# expect NAME LOW HIGH MEETS: the figure lies in [LOW, HIGH] and meets the limit or not
expect() {
    local name=$1 low=$2 high=$3 meets=$4 value verdict
    if ! value=$(figure "$root/known.log" "$name"); then
        miss "$name" "no figure in $root/known.log"
        return
    fi
    verdict=$(awk -v v="$value" -v low="$low" -v high="$high" -v max="$max" -v meets="$meets" 'BEGIN {
        if (v !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) { print "unparsed"; exit }
        if (v + 0 < low || v + 0 > high) { print "outside"; exit }
        print ((v + 0 <= max) == (meets == "meets") ? "ok" : "limit")
    }')
    case $verdict in
        ok) pass "$name reads $value %, $meets the $max % limit" ;;
        unparsed) miss "$name" "figure \"$value\" is not a number" ;;
        outside) miss "$name" "reads $value %, expected $low to $high" ;;
        *) miss "$name" "reads $value %, which should have been $meets the $max % limit" ;;
    esac
}

expect standin_n_gain4 0 0.01 meets
expect standin_p_gain4 0 0.01 meets
expect standin_n_r2x8_gain4 0 0.01 meets
expect standin_n_gain4p078 1.94 1.96 meets
expect standin_n_gain4p1 2.475 2.525 fails
expect standin_n_gain3p9 2.475 2.525 fails
expect standin_n_gain_minus4 199.99 200.01 fails
expect standin_n_gain8 99.99 100.01 fails

# hand reading of the printed currents
if benches/mirror_hand.sh "$root/known.log" "${known_files[@]}" >"$root/hand.out" 2>&1; then
    pass "hand reading of $root/known.log"
else
    miss hand "see $root/hand.out"
fi
cat "$root/hand.out"

# runs that must fail
if (PATH=/nonexistent run_deck "$root/known.sp" "$root/no_ngspice.log") >"$root/no_ngspice.out" 2>&1; then
    miss no_ngspice "run_deck passed without ngspice"
elif grep -q "ngspice is not on PATH" "$root/no_ngspice.out"; then
    pass no_ngspice
else
    miss no_ngspice "see $root/no_ngspice.out"
fi
standin_deck "$root/open.sp" "$standins/standin_n_gain4.toml" "$standins/broken/standin_n_open.toml"
expect_fail open_input "the simulation of $root/open.sp" run_deck "$root/open.sp" "$root/open.log"
standin_deck "$root/unknown.sp" "$standins/standin_n_gain4.toml" "$standins/broken/standin_n_nosubckt.toml"
expect_fail no_subcircuit "the simulation of $root/unknown.sp" run_deck "$root/unknown.sp" "$root/unknown.log"
# ngspice exits 0 after an error in its control section
sed 's/= i(vout_standin_n_gain4)$/= i(vout_nothing)/' "$root/known.sp" >"$root/control.sp"
expect_fail control_error "the simulation of $root/control.sp reported an error" run_deck "$root/control.sp" "$root/control.log"

# garbled and missing figures
name=standin_n_gain4p1
awk -v name=$name '$1 == "iout_" name { after = 1 } after && $1 == "ratio_error_pct" { $3 = "nan"; after = 0 } { print }' \
    "$root/known.log" >"$root/nan.log"
expect_fail figure_nan "not a number" benches/mirror_hand.sh "$root/nan.log" "$standins/$name.toml"
awk -v name=$name '$1 == "iout_" name { after = 1 } after && $1 == "ratio_error_pct" { after = 0; next } { print }' \
    "$root/known.log" >"$root/dropped.log"
expect_fail figure_dropped "no ratio_error_pct before the next mirror" benches/mirror_hand.sh "$root/dropped.log" "$standins/$name.toml"
sed "s/^iout_$name = .*/iout_$name = 8.6l0e-06/" "$root/known.log" >"$root/garbled.log"
expect_fail current_garbled "is not a number" benches/mirror_hand.sh "$root/garbled.log" "$standins/$name.toml"
sed "s/^iout_$name = .*/iout_$name = 8.611000000000e-06/" "$root/known.log" >"$root/moved.log"
expect_fail current_moved "differs from the printed" benches/mirror_hand.sh "$root/moved.log" "$standins/$name.toml"
expect_fail no_log "no such log" benches/mirror_hand.sh "$root/nothing.log" "$standins/$name.toml"
printf 'kind = "analog"\n' >"$root/no_row.toml"
expect_fail limit_missing "no numeric max" limit_max "$root/no_row.toml" mirror_ratio
sed '/^name = "mirror_ratio"/,/^max/s/^max = .*/max = "two"/' "$limits" >"$root/garbled_max.toml"
expect_fail limit_garbled "no numeric max" limit_max "$root/garbled_max.toml" mirror_ratio

# generator inputs
cp "$standins/standin_n_gain4.toml" "$root/mirror_ratio_text.toml"
sed -i 's/^ratio = .*/ratio = "1:4"/' "$root/mirror_ratio_text.toml"
expect_fail ratio_text "$root/mirror_ratio_text.toml: mirror.ratio" benches/mirror_deck.sh -o "$root/ratio_text.sp" "$root/mirror_ratio_text.toml"
if [ -e "$root/ratio_text.sp" ]; then
    miss ratio_text_deck "a deck was left behind"
else
    pass ratio_text_deck
fi
sed 's/sky130_fd_pr__nfet_01v8_lvt/nokit__nfet_01v8_lvt/' "$standins/standin_n_gain4.toml" >"$root/mirror_nokit.toml"
expect_fail wrong_kit "$root/mirror_nokit.toml: mirror.device" benches/mirror_deck.sh "$root/mirror_nokit.toml"
sed 's/sky130_fd_pr__nfet_01v8_lvt/sky130_fd_pr__nfet_03v3_nvt/' "$standins/standin_n_gain4.toml" >"$root/mirror_native.toml"
expect_fail native "$root/mirror_native.toml: mirror.device" benches/mirror_deck.sh "$root/mirror_native.toml"
sed 's/sky130_fd_pr__nfet_01v8_lvt/sky130_fd_pr__nfet_01v8_svt/' "$standins/standin_n_gain4.toml" >"$root/mirror_svt_suffix.toml"
expect_fail svt_suffix "$root/mirror_svt_suffix.toml: mirror.device" benches/mirror_deck.sh "$root/mirror_svt_suffix.toml"
sed '/^fingers/d' "$standins/standin_n_gain4.toml" >"$root/mirror_no_fingers.toml"
expect_fail no_fingers "mirror.fingers" benches/mirror_deck.sh "$root/mirror_no_fingers.toml"
printf '[mos]\nfingers = 2\n' >"$root/mirror_no_table.toml"
expect_fail no_table "no \[mirror\] table" benches/mirror_deck.sh "$root/mirror_no_table.toml"
: >"$root/mirror_empty.toml"
expect_fail empty_file "empty file" benches/mirror_deck.sh "$root/mirror_empty.toml"
expect_fail missing_file "no such file" benches/mirror_deck.sh "$root/mirror_nothing.toml"
mkdir -p "$root/no_cells"
expect_fail empty_folder "no cell files" benches/mirror_deck.sh "$root/no_cells"

# standard-threshold currents, on both sides of 1.45 um where the two sweep widths part
for entry in nfet_01v8:0.42:1.0:4.5e-07 nfet_01v8:5.0:1.0:5e-06 nfet_01v8:0.42:0.15:3e-06 \
    nfet_01v8:1.445:1.0:1.548e-06 nfet_01v8:1.45:1.0:1.45e-06 pfet_01v8:0.42:1.0:3e-10 \
    pfet_01v8:5.0:1.0:3e-08 pfet_01v8:1.445:1.0:1.032e-09 pfet_01v8:1.45:1.0:8.7e-09; do
    IFS=: read -r device width length expected <<<"$entry"
    name=mirror_$(echo "${device}_w${width}_l${length}" | tr . p)
    printf '[mirror]\ndevice = "sky130_fd_pr__%s"\nw = %s\nl = %s\nratio = [1, 2]\nfingers = 1\ndummies = 1\n' \
        "$device" "$width" "$length" >"$root/$name.toml"
    current=$(benches/mirror_deck.sh "$root/$name.toml" | awk -v name="$name" '$1 == "iref_" name { print $4 }')
    if [ "$current" = "$expected" ]; then
        pass "$name drives $expected A"
    else
        miss "$name" "drives ${current:-nothing}, expected $expected A"
    fi
done

# the committed deck
if benches/mirror_deck.sh -o "$root/mirror.sp" 2>/dev/null && cmp -s "$root/mirror.sp" benches/mirror.sp; then
    pass "benches/mirror.sp is current"
else
    miss current_deck "benches/mirror.sp differs from what benches/mirror_deck.sh writes; run benches/mirror_deck.sh -o benches/mirror.sp"
fi

# one real mirror on the kit's models
sweep=tests/cases/mirror
if [ -d "$sweep" ]; then
    real=$sweep/mirror_nlvt_w0p42_r1x4_f3.toml
    [ -f "$real" ] || real=$(find "$sweep" -name '*.toml' | sort | head -n 1)
    cell=$(basename "${real:-none}" .toml)
    if [ -z "$real" ]; then
        miss real_cell "no cell files in $sweep"
    elif [ -z "${PDK_ROOT:-}" ]; then
        miss real_models "PDK_ROOT is not set"
    elif ! "$wairn" build --out "$root/real" "$real" >"$root/real_build.out" 2>&1; then
        miss real_build "see $root/real_build.out"
    elif ! grep -qi '^x' "$root/real/spice/$cell.spice"; then
        miss real_draws "$root/real/spice/$cell.spice holds no device"
    else
        benches/mirror_deck.sh -o "$root/real.generated" "$real"
        sed "1a .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option temp=27\n.param vdd=1.2\n.include $PWD/$root/real/spice/$cell.spice" \
            "$root/real.generated" >"$root/real.sp"
        if ! run_deck "$root/real.sp" "$root/real.log"; then
            miss real_run "see $root/real.log"
        elif benches/mirror_hand.sh "$root/real.log" "$real" >"$root/real_hand.out" 2>&1; then
            pass "hand reading of $cell at tt_1v20"
            cat "$root/real_hand.out"
        else
            miss real_hand "see $root/real_hand.out"
        fi
    fi
else
    echo "note: no $sweep yet, so no real mirror is read by hand"
fi

echo "mirror bench tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
