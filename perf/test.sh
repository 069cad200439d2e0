#!/bin/bash
set -uo pipefail
cd "$(dirname "$0")/.."

root=build/bench/test
script=$PWD/perf/magic_arrays.tcl
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
failures=0

rm -rf "$root"
mkdir -p "$root"

pass() {
    echo "ok   $1"
}

miss() {
    echo "FAIL $1: $2"
    failures=$((failures + 1))
}

# expect_fail NAME PATTERN COMMAND...: the command must fail, say PATTERN and give no time
expect_fail() {
    local name=$1 pattern=$2
    shift 2
    if "$@" >"$root/$name.out" 2>&1; then
        miss "$name" "exited 0, see $root/$name.out"
    elif ! grep -q -- "$pattern" "$root/$name.out"; then
        miss "$name" "no \"$pattern\" in $root/$name.out"
    elif grep -q "^bench: ratio\|^bench: wairn build [0-9]" "$root/$name.out"; then
        miss "$name" "printed a time, see $root/$name.out"
    else
        pass "$name"
    fi
}

# cases NAME FILE...: a folder holding copies of the given sweep files
cases() {
    local folder=$root/$1
    shift
    mkdir -p "$folder"
    [ $# -eq 0 ] || cp "$@" "$folder/"
    echo "$folder"
}

# magic_run NAME LINE...: the magic script alone on the given cell list
magic_run() {
    local folder=$root/$1
    shift
    mkdir -p "$folder/magic"
    printf '%s\n' "# written by perf/test.sh" "$@" >"$folder/cells.txt"
    (cd "$folder" && magic -dnull -noconsole -rcfile "$magicrc" "$script" </dev/null)
}

# fake_magic NAME BODY: a folder with a stand-in magic script, for PATH
fake_magic() {
    local folder=$PWD/$root/$1
    mkdir -p "$folder"
    printf '#!/bin/bash\n%s\n' "$2" >"$folder/magic"
    chmod +x "$folder/magic"
    echo "$folder"
}

# a PATH without the real magic
bare_path=$(tr : '\n' <<<"$PATH" | while read -r entry; do
    [ -x "$entry/magic" ] || echo "$entry"
done | paste -sd:)

sweep=tests/cases/mos
two=$(cases two "$sweep/mos_nlvt_w0p42_f1.toml" "$sweep/mos_plvt_w2p00_f3.toml")

# normal run
if perf/run.sh "$two" "$root/two_out" >"$root/normal.out" 2>&1 &&
    grep -q "^bench: 2 finger arrays" "$root/normal.out" &&
    grep -q "^bench: ratio [0-9]" "$root/normal.out"; then
    pass normal
else
    miss normal "see $root/normal.out"
fi

# inputs
expect_fail no_folder "no folder" perf/run.sh "$root/nothing" "$root/no_folder_out"
mkdir -p "$root/empty"
expect_fail empty "no cell files" perf/run.sh "$root/empty" "$root/empty_out"
garbled=$(cases garbled "$sweep/mos_nlvt_w0p42_f1.toml")
printf '[mos\ndevice = \n' >"$garbled/mos_garbled.toml"
expect_fail garbled "wairn build failed" perf/run.sh "$garbled" "$root/garbled_out"
inline=$(cases inline)
printf 'mos = { device = "sky130_fd_pr__nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 2, dummies = 1 }\n' >"$inline/mos_inline.toml"
expect_fail inline_table "cannot read the parameters" perf/run.sh "$inline" "$root/inline_out"

# tools
expect_fail no_magic "magic is not on PATH" env PATH="$bare_path" perf/run.sh "$two" "$root/no_magic_out"
expect_fail no_pdk "PDK_ROOT is not set" env -u PDK_ROOT perf/run.sh "$two" "$root/no_pdk_out"
expect_fail no_wairn "no $root/nowhere/wairn" env WAIRN="$root/nowhere/wairn" perf/run.sh "$two" "$root/no_wairn_out"
quiet=$(fake_magic quiet_magic 'exit 0')
expect_fail magic_quiet "stopped before the end" env PATH="$quiet:$PATH" perf/run.sh "$two" "$root/magic_quiet_out"
crash=$(fake_magic crash_magic 'exit 3')
expect_fail magic_crash "magic failed with status 3" env PATH="$crash:$PATH" perf/run.sh "$two" "$root/magic_crash_out"
timed=$(fake_magic timed_magic 'printf "# test\n5\n" >magic.ms')
expect_fail magic_no_gds "GDS missing" env PATH="$timed:$PATH" perf/run.sh "$two" "$root/magic_no_gds_out"

# the generator at and just past its limits
native="sky130_fd_pr__nfet_03v3_nvt"
if magic_run native_limit "mos_nnvt_limit $native 0.42 0.50 2 1" >"$root/native_limit.out" 2>&1 &&
    [ -s "$root/native_limit/magic/mos_nnvt_limit.gds" ] &&
    grep -q "^[0-9]" "$root/native_limit/magic.ms"; then
    pass native_limit
else
    miss native_limit "see $root/native_limit.out"
fi
expect_fail native_short "changed l from 0.495 to 0.50" magic_run native_short "mos_nnvt_short $native 0.42 0.495 2 1"
expect_fail native_narrow "changed w from 0.415 to 0.42" magic_run native_narrow "mos_nnvt_narrow $native 0.415 0.50 2 1"
expect_fail no_generator "no sky130::nokit_fet_defaults" magic_run no_generator "mos_nokit nokit_fet 0.42 0.50 2 1"
expect_fail garbled_line "garbled line" magic_run garbled_line "mos_short_line $native 0.42"
expect_fail not_a_number "not a number" magic_run not_a_number "mos_bad_number $native wide 0.50 2 1"
expect_fail no_cells "holds no cells" magic_run no_cells

if [ "$failures" -ne 0 ]; then
    echo "bench tests: $failures failed"
    exit 1
fi
echo "bench tests: all passed"
