#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/corner_table
cases=tests/cases/corner_table
python=${PYTHON:-python3}
passed=0
failed=0

rm -rf "$root"
mkdir -p "$root"

# pass, miss and expect_fail of the bench tests
source benches/common.sh

table() { "$python" doc/corner_table.py "$@"; }

# the known table, with a case 1% inside and 1% past each limit
if table "$cases/schematic.csv" "$cases/extracted.csv" "$cases/limits.toml" >"$root/table.md" 2>"$root/table.err"; then
    if diff -u "$cases/expected.md" "$root/table.md" >"$root/table.diff"; then
        pass table
    else
        miss table "differs from $cases/expected.md, see $root/table.diff"
    fi
else
    miss table "$(cat "$root/table.err")"
fi
grep -q '^| ss_1v14 | 24.75 | 25.25 | -1.0%, missed |$' "$root/table.md" && pass past_max || miss past_max "25.25 against at most 25 is not missed by 1.0%"
grep -q '^| ss_1v14 | 40.40 | 39.60 | -1.0%, missed |$' "$root/table.md" && pass past_min || miss past_min "39.60 against at least 40 is not missed by 1.0%"

# the other sense of each bound
sed 's/^max = 25$/min = 25/' "$cases/limits.toml" >"$root/min.toml"
table "$cases/schematic.csv" "$cases/extracted.csv" "$root/min.toml" >"$root/min.md"
grep -q '^| ss_1v14 | 24.75 | 25.25 | 1.0% |$' "$root/min.md" && pass inside_min || miss inside_min "25.25 against at least 25 does not clear it by 1.0%"
sed 's/^min = 40$/max = 40/' "$cases/limits.toml" >"$root/max.toml"
table "$cases/schematic.csv" "$cases/extracted.csv" "$root/max.toml" >"$root/max.md"
grep -q '^| ss_1v14 | 40.40 | 39.60 | 1.0% |$' "$root/max.md" && pass inside_max || miss inside_max "39.60 against at most 40 does not clear it by 1.0%"

# inputs that must be refused
expect_fail no_schematic "$root/none.csv: No such file" table "$root/none.csv" "$cases/extracted.csv" "$cases/limits.toml"
expect_fail no_limits "$root/none.toml: No such file" table "$cases/schematic.csv" "$cases/extracted.csv" "$root/none.toml"
printf 'kind = "analog\n' >"$root/garbled.toml"
expect_fail garbled_limits "$root/garbled.toml: not TOML" table "$cases/schematic.csv" "$cases/extracted.csv" "$root/garbled.toml"
sed '/^max = 25$/d' "$cases/limits.toml" >"$root/unbounded.toml"
expect_fail unbounded_row "spec noise_1m: needs exactly one numeric min or max" table "$cases/schematic.csv" "$cases/extracted.csv" "$root/unbounded.toml"
sed '/^gain,ss_1v14/d' "$cases/extracted.csv" >"$root/missing.csv"
expect_fail missing_corner "$root/missing.csv: no value of gain at ss_1v14" table "$cases/schematic.csv" "$root/missing.csv" "$cases/limits.toml"
sed 's/^gain,tt_1v20,40.8,/gain,tt_1v20,40.8.1,/' "$cases/extracted.csv" >"$root/garbled.csv"
expect_fail garbled_value "$root/garbled.csv: line 4: value of gain at tt_1v20 is not a number: 40.8.1" table "$cases/schematic.csv" "$root/garbled.csv" "$cases/limits.toml"
sed 's/^gain,tt_1v20,40.8,/gain,tt_1v20,nan,/' "$cases/extracted.csv" >"$root/nan.csv"
expect_fail nan_value "$root/nan.csv: line 4: value of gain at tt_1v20 is nan" table "$cases/schematic.csv" "$root/nan.csv" "$cases/limits.toml"
{ cat "$cases/extracted.csv"; tail -n 1 "$cases/extracted.csv"; } >"$root/twice.csv"
expect_fail repeated_value "$root/twice.csv: line 8: a second value of gate_area at ss_1v14" table "$cases/schematic.csv" "$root/twice.csv" "$cases/limits.toml"
sed 's/,dB,layout$/,V,layout/' "$cases/extracted.csv" >"$root/unit.csv"
expect_fail wrong_unit "gain at tt_1v20 is in V, the limits give dB" table "$cases/schematic.csv" "$root/unit.csv" "$cases/limits.toml"
expect_fail swapped_netlists "line 2: netlist is layout, expected schematic" table "$cases/extracted.csv" "$cases/schematic.csv" "$cases/limits.toml"
sed '1s/^row,/name,/' "$cases/extracted.csv" >"$root/header.csv"
expect_fail bad_header "$root/header.csv: line 1: not the header" table "$cases/schematic.csv" "$root/header.csv" "$cases/limits.toml"
sed 's/^gate_area,ss_1v14,505,/gate_area,ss_1v14,506,/' "$cases/extracted.csv" >"$root/uneven.csv"
expect_fail uneven_stretch "stretch row gate_area differs between corners" table "$cases/schematic.csv" "$root/uneven.csv" "$cases/limits.toml"
expect_fail no_arguments "usage: corner_table.py" table "$cases/schematic.csv"

echo "corner table: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
