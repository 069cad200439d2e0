#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/benches/test_mim
standins=tests/cases/standin/mim
limits=signoff/primitives.limits.toml
wairn=${WAIRN:-target/release/wairn}
passed=0
failed=0

rm -rf "$root"
mkdir -p "$root"

# shared by the bench tests
source benches/common.sh

# expect_no_deck NAME PATTERN DECK GENERATOR_ARGUMENTS...: mim_deck.sh -o DECK must fail, say PATTERN and leave no DECK
expect_no_deck() {
    local name=$1 pattern=$2 deck=$3
    shift 3
    expect_fail "$name" "$pattern" benches/mim_deck.sh -o "$deck" "$@"
    if [ -e "$deck" ] || [ -e "$deck.tmp" ]; then
        miss "${name}_deck" "a deck was left behind at $deck"
    else
        pass "${name}_deck"
    fi
}

# standin_deck DECK CELL_FILE...: the generated deck with the stand-ins and vdd in place
standin_deck() {
    local deck=$1
    shift
    benches/mim_deck.sh -o "$deck.generated" -s "$standins/schematic" "$@"
    sed "1a .param vdd=1.2\n.include $PWD/$standins/standins.spice" "$deck.generated" >"$deck"
}

# printed LOG VECTOR NAME: the value of VECTOR printed after c_NAME, or c_NAME itself
printed() {
    awk -v vector="$2" -v name="$3" '
        $1 == "c_" name && $2 == "=" { after = 1 }
        after && $1 == vector && $2 == "=" { print $3; found = 1; exit }
        END { exit !found }' "$1"
}

# tools and the limit
start_tests "mim bench tests" mim_cap

# known answers
known=(standin_mim_1p standin_mim_1p06 standin_mim_0p94 standin_mim_1p049 standin_mim_1p051 standin_mim_2p
    standin_mim_minus1p standin_mim_rc)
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

# expect NAME C LOW HIGH MEETS: C is read within 0.1 %, and the figure lies in [LOW, HIGH] and meets the limit or not
expect() {
    local name=$1 capacitance=$2 low=$3 high=$4 meets=$5 c value verdict
    if ! c=$(printed "$root/known.log" "c_$name" "$name"); then
        miss "$name" "no c_$name in $root/known.log"
        return
    fi
    if ! value=$(printed "$root/known.log" cap_error_pct "$name"); then
        miss "$name" "no figure after c_$name in $root/known.log"
        return
    fi
    verdict=$(awk -v c="$c" -v capacitance="$capacitance" -v v="$value" -v low="$low" -v high="$high" -v max="$max" \
        -v meets="$meets" 'BEGIN {
        pattern = "^-?[0-9]+(\\.[0-9]+)?([eE][-+]?[0-9]+)?$"
        if (c !~ pattern || v !~ pattern) { print "unparsed"; exit }
        error = (c - capacitance) / capacitance
        if (error < -0.001 || error > 0.001) { print "capacitance"; exit }
        if (v + 0 < low || v + 0 > high) { print "outside"; exit }
        print ((v + 0 <= max) == (meets == "meets") ? "ok" : "limit")
    }')
    case $verdict in
        ok) pass "$name reads C = $c F and $value %, $meets the $max % limit" ;;
        unparsed) miss "$name" "C \"$c\" or figure \"$value\" is not a number" ;;
        capacitance) miss "$name" "reads C = $c F, expected $capacitance F within 0.1 %" ;;
        outside) miss "$name" "reads $value %, expected $low to $high" ;;
        *) miss "$name" "reads $value %, which should have been $meets the $max % limit" ;;
    esac
}

expect standin_mim_1p 1e-12 0 0.01 meets
expect standin_mim_1p06 1.06e-12 5.9 6.1 fails
expect standin_mim_0p94 0.94e-12 5.9 6.1 fails
expect standin_mim_1p049 1.049e-12 4.89 4.91 meets
expect standin_mim_1p051 1.051e-12 5.09 5.11 fails
expect standin_mim_2p 2e-12 99.99 100.01 fails
expect standin_mim_minus1p -1e-12 199.99 200.01 fails
expect standin_mim_rc 0.5e-12 49.99 50.01 fails

# hand reading of the printed capacitances
if benches/mim_read.sh "$root/known.log" "${known_files[@]}" >"$root/read.out" 2>&1; then
    pass "hand reading of $root/known.log"
else
    miss read "see $root/read.out"
fi
cat "$root/read.out"

# every swept array on its schematic, on the kit's models
sweep=tests/cases/mim
real_files=("$sweep"/*.toml)
includes=""
for file in "${real_files[@]}"; do
    includes+="\n.include $PWD/$root/real/spice/$(basename "$file" .toml).spice"
done
model_library=${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice
if [ ! -e "${real_files[0]}" ]; then
    miss kit_cells "no cell files in $sweep"
elif [ -z "${PDK_ROOT:-}" ]; then
    miss kit_models "PDK_ROOT is not set"
elif [ ! -f "$model_library" ]; then
    miss kit_models "no $model_library"
elif ! "$wairn" build --out "$root/real" "${real_files[@]}" >"$root/real_build.out" 2>&1; then
    miss kit_build "see $root/real_build.out"
else
    mkdir -p "$root/kit"
    # the kit's models need the hsa compatibility mode, which must be set before the deck is read
    printf '* written by benches/test_mim.sh\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$root/kit/.spiceinit"
    benches/mim_deck.sh -o "$root/kit/kit.generated" -s "$root/real/spice" "${real_files[@]}"
    sed "1a .lib $model_library tt\n.option temp=27\n.param vdd=1.2$includes" "$root/kit/kit.generated" >"$root/kit/kit.sp"
    if ! run_deck "$root/kit/kit.sp" "$root/kit/kit.log"; then
        miss kit_run "see $root/kit/kit.log"
    elif ! benches/mim_read.sh "$root/kit/kit.log" "${real_files[@]}" >"$root/kit_read.out" 2>&1; then
        miss kit_read "see $root/kit_read.out"
        cat "$root/kit_read.out"
    else
        pass "hand reading of $root/kit/kit.log at tt, 27 C"
        cat "$root/kit_read.out"

        # kit_check NAME TOLERANCE [WRITTEN]: C within TOLERANCE of its hand value, or of WRITTEN where given
        kit_check() {
            local name=$1 tolerance=$2 written=${3:-} verdict
            verdict=$(awk -v name="$name" -v tolerance="$tolerance" -v written="$written" '
                $1 == name {
                    c = $2; figure = $4; reference = written == "" ? $6 : written
                    if (reference !~ /e/ || (c - reference) / reference > tolerance || (c - reference) / reference < -tolerance) { print "off " reference; exit }
                    if (figure + 0 > 0.01) { print "figure " figure; exit }
                    print "ok " reference
                    exit
                }' "$root/kit_read.out")
            case $verdict in
                ok*) pass "$name reads $(printed "$root/kit/kit.log" "c_$name" "$name") F, within $tolerance of ${verdict#ok } F" ;;
                "") miss "$name" "no row in $root/kit_read.out" ;;
                figure*) miss "$name" "cap_error_pct ${verdict#figure } %, expected about 0" ;;
                *) miss "$name" "C is not within $tolerance of ${verdict#off } F, see $root/kit_read.out" ;;
            esac
        }

        # The area-only hand value of the combined library holds every unit count and size to 0.05 %.
        for file in "${real_files[@]}"; do
            kit_check "$(basename "$file" .toml)" 0.0005
        done
        # the shrunk hand values of the reference model file, to 0.5 %
        kit_check mim_w10p00_1x1 0.005 206.6e-15
        kit_check mim_w10p00_2x2 0.005 826.3e-15
    fi
fi

# runs that must fail
if (PATH=/nonexistent run_deck "$root/known.sp" "$root/no_ngspice.log") >"$root/no_ngspice.out" 2>&1; then
    miss no_ngspice "run_deck passed without ngspice"
elif grep -q "ngspice is not on PATH" "$root/no_ngspice.out"; then
    pass no_ngspice
else
    miss no_ngspice "see $root/no_ngspice.out"
fi
# ngspice exits 0 after an error in its control section
sed 's/i(vtop_standin_mim_1p)/i(vtop_nothing)/' "$root/known.sp" >"$root/control.sp"
expect_fail control_error "the simulation of $root/control.sp reported an error" run_deck "$root/control.sp" "$root/control.log"

# garbled and missing figures
name=standin_mim_1p051
file=$standins/$name.toml
awk -v name=$name '$1 == "c_" name { after = 1 } after && $1 == "cap_error_pct" { $3 = "nan"; after = 0 } { print }' \
    "$root/known.log" >"$root/nan.log"
expect_fail figure_nan "cap_error_pct is not a number: nan" benches/mim_read.sh "$root/nan.log" "$file"
awk -v name=$name '$1 == "c_" name { after = 1 } after && $1 == "cap_error_pct" { after = 0; next } { print }' \
    "$root/known.log" >"$root/dropped.log"
expect_fail figure_dropped "$name: no cap_error_pct before the next cell" benches/mim_read.sh "$root/dropped.log" "$file"
awk '$1 == "cap_error_pct" { last = NR } { line[NR] = $0 } END { for (i = 1; i <= NR; i++) if (i != last) print line[i] }' \
    "$root/known.log" >"$root/dropped_last.log"
last=${known[${#known[@]} - 1]}
expect_fail figure_dropped_last "no cap_error_pct after c_$last" \
    benches/mim_read.sh "$root/dropped_last.log" "$standins/$last.toml"
sed "/^cnominal_$name = /d" "$root/known.log" >"$root/no_nominal.log"
expect_fail nominal_missing "expected one c_$name and one cnominal_$name line" benches/mim_read.sh "$root/no_nominal.log" "$file"
sed "s/^c_$name = .*/c_$name = 1.05l000000000e-12/" "$root/known.log" >"$root/garbled.log"
expect_fail c_garbled "c_$name is not a number" benches/mim_read.sh "$root/garbled.log" "$file"
sed "s/^c_$name = .*/c_$name = 1.061000000000e-12/" "$root/known.log" >"$root/moved.log"
expect_fail c_moved "differs from the printed" benches/mim_read.sh "$root/moved.log" "$file"
sed "s/^cnominal_$name = .*/cnominal_$name = 0.000000000000e+00/" "$root/known.log" >"$root/zero_nominal.log"
expect_fail nominal_zero "cnominal_$name is not positive" benches/mim_read.sh "$root/zero_nominal.log" "$file"
expect_fail no_log "$root/nothing.log: no such log" benches/mim_read.sh "$root/nothing.log" "$file"
expect_fail no_cell_file "$root/mim_nothing.toml: no such cell file" benches/mim_read.sh "$root/known.log" "$root/mim_nothing.toml"
sed 's/^rows = .*/rows = "two"/' tests/cases/mim/mim_w10p00_1x1.toml >"$root/mim_rows_text.toml"
expect_fail rows_text "$root/mim_rows_text.toml: mim: rows is not a positive integer" \
    benches/mim_read.sh "$root/known.log" "$root/mim_rows_text.toml"
printf 'kind = "analog"\n' >"$root/no_row.toml"
expect_fail limit_missing "no numeric max" limit_max "$root/no_row.toml" mim_cap
sed '/^name = "mim_cap"/,/^max/s/^max = .*/max = "five"/' "$limits" >"$root/garbled_max.toml"
expect_fail limit_garbled "no numeric max" limit_max "$root/garbled_max.toml" mim_cap

# generator inputs
printf '[mos]\nw = 10\n' >"$root/mim_no_table.toml"
expect_no_deck no_table "$root/mim_no_table.toml: mim: no \[mim\] table" "$root/no_table.sp" "$root/mim_no_table.toml"
: >"$root/mim_empty.toml"
expect_no_deck empty_file "$root/mim_empty.toml: mim: empty file" "$root/empty_file.sp" "$root/mim_empty.toml"
expect_no_deck missing_file "$root/mim_nothing.toml: no such file" "$root/missing_file.sp" "$root/mim_nothing.toml"
mkdir -p "$root/no_cells"
expect_no_deck empty_folder "$root/no_cells: no cell files" "$root/empty_folder.sp" "$root/no_cells"
cp "$standins/standin_mim_1p.toml" "$root/mim_unbuilt.toml"
expect_no_deck missing_schematic "$root/mim_unbuilt.toml: schematic: no $standins/schematic/mim_unbuilt.spice" \
    "$root/missing_schematic.sp" -s "$standins/schematic" "$standins/standin_mim_1p.toml" "$root/mim_unbuilt.toml"
expect_no_deck no_subcircuit "$standins/broken/schematic/standin_mim_nosubckt.spice: expected one .subckt standin_mim_nosubckt" \
    "$root/no_subcircuit.sp" -s "$standins/broken/schematic" "$standins/broken/standin_mim_nosubckt.toml"
expect_no_deck wrong_ports "$standins/broken/schematic/standin_mim_ports.spice: ports of standin_mim_ports are not top bot" \
    "$root/wrong_ports.sp" -s "$standins/broken/schematic" "$standins/broken/standin_mim_ports.toml"
mkdir -p "$root/schematic"
cp "$standins/standin_mim_1p.toml" "$root/mim_other_name.toml"
printf '.subckt mim_elsewhere top bot\nc0 top bot 1p\n.ends\n' >"$root/schematic/mim_other_name.spice"
expect_no_deck other_name "$root/schematic/mim_other_name.spice: subcircuit mim_elsewhere, expected mim_other_name" \
    "$root/other_name.sp" -s "$root/schematic" "$root/mim_other_name.toml"
mkdir -p "$root/twice"
cp "$standins/standin_mim_1p.toml" "$root/twice/standin_mim_1p.toml"
expect_no_deck duplicate_name "$root/twice/standin_mim_1p.toml: name: cell standin_mim_1p is given twice" \
    "$root/duplicate_name.sp" -s "$standins/schematic" "$standins/standin_mim_1p.toml" "$root/twice/standin_mim_1p.toml"

# the committed deck
unbuilt=()
for file in tests/cases/mim/*.toml; do
    [ -f "build/spice/$(basename "$file" .toml).spice" ] || unbuilt+=("$(basename "$file" .toml)")
done
if [ "${#unbuilt[@]}" -gt 0 ]; then
    miss current_deck "build/spice lacks ${unbuilt[*]}; run make all"
elif ! benches/mim_deck.sh -o "$root/mim.sp" >"$root/mim_deck.out" 2>&1; then
    miss current_deck "benches/mim_deck.sh failed, see $root/mim_deck.out"
elif cmp -s "$root/mim.sp" benches/mim.sp; then
    pass "benches/mim.sp is current"
else
    miss current_deck "benches/mim.sp differs from what benches/mim_deck.sh writes; run benches/mim_deck.sh -o benches/mim.sp"
fi

echo "mim bench tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
