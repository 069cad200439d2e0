#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/drain_capacitance
block=ota_ln
cell=cells/$block.toml
extracted=${EXTRACTED:-build/extracted}
generated=${GENERATED:-build/spice/$block.spice}
gds=${GDS:-build/gds/$block.gds}
wairn=${WAIRN:-target/release/wairn}
python=${PYTHON_EXE:-}
tech=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.tech
factors=$root/factors.txt

rm -rf "$root"
mkdir -p "$root"

# pass, miss, expect_fail and near of the bench tests, and the models, counts and readers
# of the hand values
source benches/common.sh
source tests/hand_estimate.sh

# cases known to miss their hand value, each with its reason, and none is at present
declare -A listed=()

# labels that start the trace of each drain's wiring, as CELL:LABEL
declare -A labels=(
    [x]="${block}_pair:da ${block}_load:in"
    [out]="$block:out ${block}_pair:db ${block}_load:out"
)

# Relative to the hand value, as in the other hand tests. A reading of twice or half
# the hand value lies 100% or 50% off.
tolerance=0.3

# measure WAIRN EXTRACTED LOG: wairn balance of the block into LOG, in folders of this
# test's own, because make check runs make balance beside it
measure() {
    local program=$1 folder=$2 log=$3
    [ -x "$program" ] || { echo "$program: no such wairn; make $program builds it" >&2; return 1; }
    command -v ngspice >/dev/null || { echo "ngspice is not on PATH, and wairn balance runs it" >&2; return 1; }
    [ -f "$folder/$block.spice" ] ||
        { echo "$folder/$block.spice: no such extracted netlist; signoff extract signoff/$block.toml $block writes it" >&2; return 1; }
    : >"$root/pending"
    if ! "$program" balance --extracted "$folder" --out "$root/balance_$(basename "$folder")" --pending "$root/pending" --jobs 2 "$cell" >"$log" 2>&1; then
        echo "$log: wairn balance failed: $(tail -n 3 "$log")" >&2
        return 1
    fi
}

# without_wiring NETLIST FOLDER: a copy of the generated netlist in FOLDER/$block.spice
# that wairn balance can read. Its block line holds no junction and no wiring, so the
# extracted reading less this one is what the layout adds on each drain. The balance
# reader refuses a block without a capacitor from inp to x and from inn to out, so the
# copy gets 1 zF on each, which moves no printed figure.
without_wiring() {
    [ -f "$1" ] || { echo "$1: no such generated netlist; make $1 writes it" >&2; return 1; }
    mkdir -p "$2"
    awk -v block="$block" '
        $1 == ".subckt" && $2 == block { inside = 1; found = 1 }
        inside && $1 == ".ends" { print "Cnone_x inp x 1e-21"; print "Cnone_out inn out 1e-21"; inside = 0; closed = 1 }
        { print }
        END {
            if (!found) { printf "%s: no subcircuit %s\n", FILENAME, block > "/dev/stderr"; exit 1 }
            if (!closed) { printf "%s: subcircuit %s has no .ends\n", FILENAME, block > "/dev/stderr"; exit 1 }
        }' "$1" >"$2/$block.spice"
}

# magic_wiring NETLIST NET: the sum in fF of the extracted Cw capacitors with a node on
# NET, the net being the part of a node's name before __
magic_wiring() {
    [ -f "$1" ] || { echo "$1: no such extracted netlist" >&2; return 1; }
    awk -v net="$2" '
        function net_of(node) { node = tolower(node); return match(node, /__/) > 1 ? substr(node, 1, RSTART - 1) : node }
        tolower($1) ~ /^cw/ && (net_of($2) == net || net_of($3) == net) {
            if (NF != 4 || $4 !~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) {
                printf "%s: line %d: capacitor %s of net %s has no plain value: %s\n", FILENAME, FNR, $1, net, $0 > "/dev/stderr"
                bad = 1
                exit
            }
            sum += $4
            count++
        }
        END {
            if (bad) exit 1
            if (count == 0) { printf "%s: no Cw capacitor touches net %s\n", FILENAME, net > "/dev/stderr"; exit 1 }
            printf "%.3f\n", sum * 1e15
        }' "$1"
}

# wiring NET LABEL...: the hand wiring capacitance of NET in fF, traced in the layout
wiring() {
    local net=$1 log=$root/wiring_$1.log
    shift
    [ -n "$python" ] || { echo "PYTHON_EXE is not set, and tests/net_wiring.py needs the Python that has KLayout's module" >&2; return 1; }
    if ! "$python" tests/net_wiring.py "$gds" "$tech" "$net" "$@" >"$log" 2>&1; then
        cat "$log" >&2
        return 1
    fi
    cat "$log" >&2
    awk -v net="$net" '$1 == "wiring" && $2 == net && $4 == "fF" { print $3; found = 1 }
        END { if (!found) { printf "%s: no wiring line of net %s\n", FILENAME, net > "/dev/stderr"; exit 1 } }' "$log"
}

# estimate CELL FACTORS: the device terms of x and out in fF, one "TERM X OUT" line each
#
# The deck holds inp, inn, x and out at 0.6 V, the tail and vss at 0 V and vdd at
# 1.2 V. Each pair device then has VGS = VDS = 0.6 V, and each load device VSG = VSD =
# 0.6 V, all above threshold (0.434 V and 0.471 V in a one-device ngspice run of a pair
# finger and of the load's output device at that bias on the tt models), with VDS above
# vdsat (0.156 V and 0.147 V in the same run). Every device is therefore taken as
# saturated, and the diode is saturated at any current. A saturated channel takes its
# charge from the source side, so a gate reaches its drain through the overlap alone
# (cgdo and the outer fringe cf, which BSIM4 adds to it). The diode's gate-drain
# overlap joins x to itself and drops out, while the output device's joins x to out and
# counts on both.
#
# The load's gates are on x and are taken as Meyer's saturated 2/3 Cox W L at the drawn
# W and L, with Cox = epsrox e0 / toxe of the bin, plus each device's source overlap.
# That holds in strong inversion, while the load at VSG = 0.6 V sits about 0.13 V over
# its threshold, and the same run gave cgg = 64.0 fF for the output device against the
# 98.0 fF of the formula.
#
# The drain junctions are reverse biased by 0.6 V, the pair's drains against the
# grounded body and the load's against its well on vdd. Each of the area, sidewall and
# gate-edge capacitances is graded as cj / (1 + V/pb)^mj with its own pb and mj. The
# pair runs in twos (AABB), so each drain has fingers / 2 inner strips a row in two
# rows, each with two gate edges. The load of one finger a unit ends on its drains, so
# each drain is one end strip with one gate edge and its outer edge on the sidewall.
#
# Left out are the bias-dependent overlap cgdl (at most 0.23 fF a pair finger), the
# intrinsic drain charge of the saturated pair (cdd of 0.43 fF a finger in that run),
# the narrowing of W by dwc and the 3 K between the models' tnom and the deck.
estimate() {
    local file=$1 factor_file=$2 device w l fingers load_device load_w load_l load_fingers ratio pair_values load_values
    device=$(field "$file" ota.pair device) || return 1
    w=$(field "$file" ota.pair w) || return 1
    l=$(field "$file" ota.pair l) || return 1
    fingers=$(field "$file" ota.pair fingers) || return 1
    load_device=$(field "$file" ota.load device) || return 1
    load_w=$(field "$file" ota.load w) || return 1
    load_l=$(field "$file" ota.load l) || return 1
    load_fingers=$(field "$file" ota.load fingers) || return 1
    ratio=$(field "$file" ota.load ratio) || return 1
    if [ "$device" != sky130_fd_pr__nfet_01v8_lvt ] || [ $((fingers % 2)) -ne 0 ]; then
        echo "$file: ota.pair: the estimate covers an NMOS LVT pair of an even finger count, not $device with $fingers fingers" >&2
        return 1
    fi
    if [ "$load_device" != sky130_fd_pr__pfet_01v8_lvt ] || [ "$load_fingers" -ne 1 ] || [ "$ratio" != "[1, 1]" ]; then
        echo "$file: ota.load: the estimate covers a PMOS LVT mirror of 1:1 with one finger a unit, not $load_device $ratio with $load_fingers" >&2
        return 1
    fi
    local names="cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs cgdo cf"
    pair_values=$(parameters "$models" "$factor_file" "$device" "$(awk -v v="$w" 'BEGIN { print v * 1e-6 }')" \
        "$(awk -v v="$l" 'BEGIN { print v * 1e-6 }')" $names) || return 1
    load_values=$(parameters "$models" "$factor_file" "$load_device" "$(awk -v v="$load_w" 'BEGIN { print v * 1e-6 }')" \
        "$(awk -v v="$load_l" 'BEGIN { print v * 1e-6 }')" $names cgso toxe epsrox) || return 1
    echo "pair bin $(awk '$1 == "bin" { print $2 }' <<<"$pair_values"), load bin $(awk '$1 == "bin" { print $2 }' <<<"$load_values")" >&2
    awk -v w="$w" -v fingers="$fingers" -v load_w="$load_w" -v load_l="$load_l" \
        -v pair_values="$pair_values" -v load_values="$load_values" -v strip="$inner_strip" -v end="$end_strip" '
        function read(values, into,    n, k, line, part) {
            n = split(values, line, "\n")
            for (k = 1; k <= n; k++) { split(line[k], part, " "); into[part[1]] = part[2] }
        }
        # area (um2), sidewall and gate edge (um) at a reverse bias, in fF
        function junction(p, bias, area, side, edge) {
            return p["cjs"] * 1e3 * area / (1 + bias / p["pbs"]) ^ p["mjs"] \
                + p["cjsws"] * 1e9 * side / (1 + bias / p["pbsws"]) ^ p["mjsws"] \
                + p["cjswgs"] * 1e9 * edge / (1 + bias / p["pbswgs"]) ^ p["mjswgs"]
        }
        BEGIN {
            read(pair_values, pair)
            read(load_values, load)
            # every drain sits 0.6 V from its body, the pair over vss and the load under vdd
            bias = 0.6

            # pair, the same on both drains, with fingers / 2 strips a row in two rows
            strips = fingers
            pair_area = junction(pair, bias, strips * strip * w, 0, 0)
            pair_side = junction(pair, bias, 0, strips * 2 * strip, 0)
            pair_edge = junction(pair, bias, 0, 0, 2 * fingers * w)
            pair_overlap = (pair["cgdo"] + pair["cf"]) * 1e9 * 2 * fingers * w

            # load, one end strip on each drain
            load_area = junction(load, bias, end * load_w, 0, 0)
            load_side = junction(load, bias, 0, 2 * end + load_w, 0)
            load_edge = junction(load, bias, 0, 0, load_w)
            load_overlap = (load["cgdo"] + load["cf"]) * 1e9 * load_w
            cox = load["epsrox"] * 8.854187e-12 / load["toxe"] * 1e3
            load_gates = 2 * (2 / 3 * cox * load_w * load_l + (load["cgso"] + load["cf"]) * 1e9 * load_w)

            printf "pair_junction_area %.3f %.3f\n", pair_area, pair_area
            printf "pair_junction_sidewall %.3f %.3f\n", pair_side, pair_side
            printf "pair_junction_gate_edge %.3f %.3f\n", pair_edge, pair_edge
            printf "pair_gate_drain_overlap %.3f %.3f\n", pair_overlap, pair_overlap
            printf "load_junction_area %.3f %.3f\n", load_area, load_area
            printf "load_junction_sidewall %.3f %.3f\n", load_side, load_side
            printf "load_junction_gate_edge %.3f %.3f\n", load_edge, load_edge
            printf "load_gate_drain_overlap %.3f %.3f\n", load_overlap, load_overlap
            printf "load_gates_meyer %.3f 0\n", load_gates
        }'
}

# tools and inputs
if [ ! -x "$wairn" ]; then
    miss tools "$wairn is not built"
elif ! command -v ngspice >/dev/null; then
    miss tools "ngspice is not on PATH"
elif [ ! -f "$models" ] || [ ! -f "$library" ]; then
    miss tools "no combined models at $models and $library (PDK_ROOT is ${PDK_ROOT:-unset})"
elif [ ! -f "$tech" ]; then
    miss tools "no Magic technology file at $tech"
elif [ -z "$python" ] || ! "$python" -c 'import klayout.db' 2>/dev/null; then
    miss tools "PYTHON_EXE (${python:-unset}) cannot import klayout.db"
elif [ ! -f "$gds" ]; then
    miss tools "no layout $gds; make $gds builds it"
else
    pass tools
fi

# the tt values of the factors that the kit writes into the LVT bins
if tt_factors "$library" "$root/factors" sw_func_nsd_pw_cj sw_func_psd_nw_cj sw_func_tox_lv_ratio >"$factors" 2>"$root/factors.err"; then
    pass "factors: $(tr '\n' ' ' <"$factors")"
else
    miss factors "$(cat "$root/factors.err")"
fi

# failing inputs of the balance reader
printf 'balance %s: x 193.719 fF, out 76.766 fF, inp to x 9.461 fF, inn to out 8.166 fF, coupling difference 15.86%%\n' "$block" >"$root/good.log"
if [ "$(reading "$root/good.log" "$block" x out)" = "193.719 76.766" ]; then
    pass reading_good
else
    miss reading_good "no x 193.719 out 76.766 from $root/good.log"
fi
sed 's/x 193.719 fF/x 193.7.19 fF/' "$root/good.log" >"$root/garbled.log"
expect_fail reading_garbled "$root/garbled.log: line 1: garbled balance line of $block" reading "$root/garbled.log" "$block" x out
sed 's/inn to out 8.166 fF/inn to out fF/' "$root/good.log" >"$root/garbled_coupling.log"
expect_fail reading_garbled_coupling "$root/garbled_coupling.log: line 1: garbled" reading "$root/garbled_coupling.log" "$block" x out
sed 's/ x 193/ da 193/' "$root/good.log" >"$root/wrong_node.log"
expect_fail reading_wrong_node "$root/wrong_node.log: line 1: garbled" reading "$root/wrong_node.log" "$block" x out
expect_fail reading_absent "0 balance lines of ota_other" reading "$root/good.log" ota_other x out
cat "$root/good.log" "$root/good.log" >"$root/twice.log"
expect_fail reading_twice "2 balance lines of $block" reading "$root/twice.log" "$block" x out
sed 's/out 76.766 fF/out 0.000 fF/' "$root/good.log" >"$root/zero.log"
expect_fail reading_zero "$block reads x 193.719 fF, out 0.000 fF" reading "$root/zero.log" "$block" x out
expect_fail reading_no_log "$root/nothing.log: no such balance log" reading "$root/nothing.log" "$block" x out

# failing inputs of the cell, model and factor readers
expect_fail cell_missing "$root/none.toml: no such cell file" field "$root/none.toml" ota.load w
sed '/^\[ota.load\]/,/^\[/{/^w =/d}' "$cell" >"$root/no_load_w.toml"
expect_fail cell_no_load_w "$root/no_load_w.toml: ota.load.w: 0 values" field "$root/no_load_w.toml" ota.load w
sed '/^\[ota.pair\]/,/^\[/s/^fingers = .*/fingers = 3/' "$cell" >"$root/odd_pair.toml"
expect_fail cell_odd_pair "$root/odd_pair.toml: ota.pair: the estimate covers" estimate "$root/odd_pair.toml" "$factors"
sed '/^\[ota.load\]/,/^\[/s/^fingers = .*/fingers = 2/' "$cell" >"$root/two_finger_load.toml"
expect_fail cell_two_finger_load "$root/two_finger_load.toml: ota.load: the estimate covers" estimate "$root/two_finger_load.toml" "$factors"
expect_fail model_missing "$root/none.spice: no such model file" \
    parameters "$root/none.spice" "$factors" sky130_fd_pr__pfet_01v8_lvt 9e-06 2e-06 cgdo
expect_fail factors_missing "$root/none.txt: no such factor file" \
    parameters "$models" "$root/none.txt" sky130_fd_pr__pfet_01v8_lvt 9e-06 2e-06 cgdo
if [ -f "$models" ]; then
    sed '/^\.subckt  *sky130_fd_pr__pfet_01v8_lvt /,/^\.ends/s/ cgdo = [^ ]*//' "$models" >"$root/no_cgdo.spice"
    expect_fail model_no_cgdo "$root/no_cgdo.spice: plowvt_model.3: no cgdo" \
        parameters "$root/no_cgdo.spice" "$factors" sky130_fd_pr__pfet_01v8_lvt 9e-06 2e-06 cgdo
    grep -v '^sw_func_psd_nw_cj ' "$factors" >"$root/no_psd.txt" || true
    expect_fail factors_no_psd "$root/no_psd.txt gives no sw_func_psd_nw_cj" \
        parameters "$models" "$root/no_psd.txt" sky130_fd_pr__pfet_01v8_lvt 9e-06 2e-06 cjs
fi
expect_fail factors_no_library "$root/none.lib.spice: no such model library" tt_factors "$root/none.lib.spice" "$root/no_library" sw_func_psd_nw_cj
mkdir -p "$root/no_tools"
without_ngspice() {
    local PATH=$root/no_tools
    "$@"
}
mkdir -p "$root/no_ngspice"
expect_fail factors_no_ngspice "ngspice is not on PATH" without_ngspice tt_factors "$library" "$root/no_ngspice" sw_func_psd_nw_cj

# failing inputs of the measurement
expect_fail measure_no_wairn "$root/no_wairn: no such wairn" measure "$root/no_wairn" "$extracted" "$root/no_wairn.log"
expect_fail measure_no_ngspice "ngspice is not on PATH" without_ngspice measure "$wairn" "$extracted" "$root/no_ngspice.log"
expect_fail measure_no_netlist "$root/no_extracted/$block.spice: no such extracted netlist" \
    measure "$wairn" "$root/no_extracted" "$root/no_netlist.log"
expect_fail magic_no_netlist "$root/none.spice: no such extracted netlist" magic_wiring "$root/none.spice" out
if [ -f "$extracted/$block.spice" ]; then
    expect_fail magic_no_net "no Cw capacitor touches net nothing" magic_wiring "$extracted/$block.spice" nothing
    sed '0,/^Cw[0-9]* out__/s/^\(Cw[0-9]* out__[^ ]* [^ ]*\) .*/\1 2.5ff/' "$extracted/$block.spice" >"$root/cw_suffix.spice"
    expect_fail magic_garbled "$root/cw_suffix.spice: line [0-9]*: capacitor Cw[0-9]* of net out has no plain value" \
        magic_wiring "$root/cw_suffix.spice" out
fi

# failing inputs of the wiring trace
if [ -n "$python" ]; then
    expect_fail wiring_no_layout "$root/none.gds: no such layout" \
        "$python" tests/net_wiring.py "$root/none.gds" "$tech" out "$block:out"
    echo "not a layout" >"$root/garbled.gds"
    expect_fail wiring_garbled_layout "$root/garbled.gds: cannot read" \
        "$python" tests/net_wiring.py "$root/garbled.gds" "$tech" out "$block:out"
    expect_fail wiring_no_label "$gds: no label nothing in cell $block" \
        "$python" tests/net_wiring.py "$gds" "$tech" nothing "$block:nothing"
    expect_fail wiring_two_nets "labels $block:out and ${block}_pair:da of net out are not joined" \
        "$python" tests/net_wiring.py "$gds" "$tech" out "$block:out" "${block}_pair:da"
    expect_fail wiring_no_tech "$root/none.tech: cannot read" \
        "$python" tests/net_wiring.py "$gds" "$root/none.tech" out "$block:out"
    if [ -f "$tech" ]; then
        sed 's/\(defaultperimeter *allm1 *metal1 *\)40.57/\1forty/' "$tech" >"$root/garbled_metal1.tech"
        expect_fail wiring_garbled_metal1 "$root/garbled_metal1.tech: line [0-9]*: defaultperimeter allm1: forty is not a number" \
            "$python" tests/net_wiring.py "$gds" "$root/garbled_metal1.tech" out "$block:out"
        sed '/defaultareacap *allm2 /d' "$tech" >"$root/no_metal2.tech"
        expect_fail wiring_no_metal2 "$root/no_metal2.tech: extract: no nominal defaultareacap of allm2 (met2)" \
            "$python" tests/net_wiring.py "$gds" "$root/no_metal2.tech" out "$block:out"
    fi
fi

# failing inputs of the generated copy
expect_fail generated_missing "$root/none.spice: no such generated netlist" without_wiring "$root/none.spice" "$root/none_copy"
printf '.subckt other a b\n.ends other\n' >"$root/other.spice"
expect_fail generated_no_block "$root/other.spice: no subcircuit $block" without_wiring "$root/other.spice" "$root/other_copy"
printf '.subckt %s inp inn out vdd vss nb\n' "$block" >"$root/open.spice"
expect_fail generated_no_ends "$root/open.spice: subcircuit $block has no .ends" without_wiring "$root/open.spice" "$root/open_copy"

# the tolerance, just inside and just past it on each side
tolerance_cases

# the reading of the block
if measure "$wairn" "$extracted" "$root/balance.log" 2>"$root/measure.err"; then
    cat "$root/balance.log"
else
    miss measure "$(cat "$root/measure.err")"
fi
if ! read_values=$(reading "$root/balance.log" "$block" x out 2>"$root/reading.err"); then
    miss reading "$(cat "$root/reading.err")"
fi
if without_wiring "$generated" "$root/generated" 2>"$root/generated.err" &&
    measure "$wairn" "$root/generated" "$root/generated.log" 2>>"$root/generated.err"; then
    cat "$root/generated.log"
else
    miss generated "$(cat "$root/generated.err")"
fi
if ! generated_values=$(reading "$root/generated.log" "$block" x out 2>"$root/generated_reading.err"); then
    miss generated_reading "$(cat "$root/generated_reading.err")"
fi

# the hand terms
if terms=$(estimate "$cell" "$factors" 2>"$root/estimate.err"); then
    cat "$root/estimate.err"
else
    miss estimate "$(cat "$root/estimate.err")"
    terms=
fi
declare -A hand_wiring=() magic=()
for net in x out; do
    if ! hand_wiring[$net]=$(wiring "$net" ${labels[$net]} 2>"$root/wiring_$net.err"); then
        miss "wiring $net" "$(cat "$root/wiring_$net.err")"
    fi
    if ! magic[$net]=$(magic_wiring "$extracted/$block.spice" "$net" 2>"$root/magic_$net.err"); then
        miss "magic wiring $net" "$(cat "$root/magic_$net.err")"
    fi
done
cat "$root/wiring_x.err" "$root/wiring_out.err"

if [ -n "$terms" ] && [ -n "${hand_wiring[x]:-}" ] && [ -n "${hand_wiring[out]:-}" ] &&
    [ -n "${read_values:-}" ] && [ -n "${generated_values:-}" ]; then
    read -r read_x read_out <<<"$read_values"
    read -r generated_x generated_out <<<"$generated_values"
    table=$(awk -v wiring_x="${hand_wiring[x]}" -v wiring_out="${hand_wiring[out]}" \
        -v magic_x="${magic[x]:-}" -v magic_out="${magic[out]:-}" -v read_x="$read_x" -v read_out="$read_out" \
        -v generated_x="$generated_x" -v generated_out="$generated_out" '
        { printf "%-28s %9.3f %9.3f\n", $1, $2, $3; x += $2; out += $3 }
        $1 ~ /_junction_/ { added_x += $2; added_out += $3 }
        END {
            printf "%-28s %9.3f %9.3f\n", "wiring_to_substrate", wiring_x, wiring_out
            x += wiring_x; out += wiring_out
            added_x += wiring_x; added_out += wiring_out
            printf "%-28s %9.3f %9.3f\n", "hand_total", x, out
            printf "%-28s %9s %9s\n", "magic_wiring_cw", magic_x, magic_out
            printf "%-28s %9.3f %9.3f\n", "wairn_balance", read_x, read_out
            printf "%-28s %9.3f %9.3f\n", "hand_junctions_and_wiring", added_x, added_out
            printf "%-28s %9.3f %9.3f\n", "wairn_balance_generated", generated_x, generated_out
            printf "%-28s %9.3f %9.3f\n", "layout_added", read_x - generated_x, read_out - generated_out
        }' <<<"$terms")
    printf '%-28s %9s %9s\n' "term (fF)" x out
    echo "$table"

    # each drain whole, and what the layout adds to it
    for entry in x:hand_total:wairn_balance out:hand_total:wairn_balance \
        "x added:hand_junctions_and_wiring:layout_added" "out added:hand_junctions_and_wiring:layout_added"; do
        IFS=: read -r name hand_line read_line <<<"$entry"
        column=2
        [ "${name%% *}" = out ] && column=3
        hand=$(awk -v line="$hand_line" -v c="$column" '$1 == line { print $c }' <<<"$table")
        value=$(awk -v line="$read_line" -v c="$column" '$1 == line { print $c }' <<<"$table")
        detail=$(awk -v h="$hand" -v r="$value" 'BEGIN { printf "reads %.3f fF, hand %.3f fF, %+.1f%% of the hand value", r, h, 100 * (r / h - 1) }')
        weighed "$name" "$value" "$hand" "$detail"
    done
else
    miss judgement "no hand value or reading to compare"
fi

if [ "$listed_count" -gt 0 ]; then
    echo "$listed_count listed misses"
fi
echo "drain capacitance: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
