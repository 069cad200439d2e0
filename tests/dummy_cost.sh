#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/dummy_cost
cases=tests/cases/pair
extracted=${EXTRACTED:-build/extracted}
wairn=${WAIRN:-target/release/wairn}
models=${PDK_ROOT:-}/sky130A/libs.tech/combined/continuous/models_fet.spice
passed=0
failed=0
listed_count=0

rm -rf "$root"
mkdir -p "$root"

# pass, miss and expect_fail of the bench tests
source benches/common.sh

# cases known to miss their hand value, each with its reason
wiring="the hand value leaves out the wiring, and the Cw lines of the two netlists put 0.73 fF more on da in the shared cell, 38% of the difference at W 0.42 um"
declare -A listed=(
    ["pair_nlvt_w0p42_f1 da"]=$wiring
    ["pair_nlvt_w0p42_f1 db"]=$wiring
)

# the shared-strip cells whose own-diffusion copies are read, each an odd NMOS LVT row
# with one dummy at each end
pairs=(pair_nlvt_w2p00_f3 pair_nlvt_w0p42_f1)

# The hand value runs low by the terms it leaves out (a sixth at W 2 um) and by the
# depletion formula, which gives 1.16 fF for one dummy of W 2 um and L 0.35 um where a
# one-device ngspice run on the tt models gave 1.36 fF. A factor of 2 either way moves
# the reading by 50% or more.
tolerance=0.3

# judged NAME NEAR DETAIL: a pass, a listed miss or a miss
judged() {
    local name=$1 verdict=$2 detail=$3
    if [ "$verdict" = near ]; then
        pass "$name: $detail"
        if [ -n "${listed[$name]:-}" ]; then
            echo "note: $name is listed as a miss but now lies within $tolerance of its hand value"
        fi
    elif [ -n "${listed[$name]:-}" ]; then
        echo "LISTED $name: $detail (${listed[$name]})"
        listed_count=$((listed_count + 1))
    else
        miss "$name" "$detail"
    fi
}

# field FILE KEY: the value of KEY in the [pair] table of a cell file
field() {
    [ -f "$1" ] || { echo "$1: no such cell file" >&2; return 1; }
    awk -v key="$2" '
        /^\[/ { inside = ($0 ~ /^\[pair\][ \t]*$/) }
        inside && $1 == key && $2 == "=" { value = $3; gsub(/"/, "", value); found++ }
        END {
            if (found != 1) { printf "%s: pair.%s: %d values, expected one\n", FILENAME, key, found > "/dev/stderr"; exit 1 }
            print value
        }' "$1"
}

# reading LOG NAME: "da db" in fF from the balance line of NAME
reading() {
    [ -f "$1" ] || { echo "$1: no such balance log" >&2; return 1; }
    awk -v name="$2" '
        $1 == "balance" && $2 == name ":" {
            count++
            if (!match($0, /^balance [a-z0-9_]+: da [0-9]+(\.[0-9]+)? fF, db [0-9]+(\.[0-9]+)? fF, difference [0-9]+(\.[0-9]+)?%/)) {
                printf "%s: line %d: garbled balance line of %s: %s\n", FILENAME, FNR, name, $0 > "/dev/stderr"
                bad = 1
                exit
            }
            da = $4; db = $7
        }
        END {
            if (bad) exit 1
            if (count != 1) { printf "%s: %d balance lines of %s, expected one\n", FILENAME, count, name > "/dev/stderr"; exit 1 }
            if (da <= 0 || db <= 0) { printf "%s: %s reads da %s fF, db %s fF\n", FILENAME, name, da, db > "/dev/stderr"; exit 1 }
            print da, db
        }' "$1"
}

# parameters MODELS SUBCKT W L NAME...: the values of NAME... (lower case) in the bin of
# SUBCKT that holds W and L, in metres. A value given as {number*sw_func_...} is taken as
# the number, because the tt section of the combined library sets every sw_func_ factor
# to 1 (sw_nsd_pw_cj = 0.00135, the 1.35E-03 that it is divided by).
parameters() {
    local file=$1 subckt=$2 width=$3 length=$4
    shift 4
    [ -f "$file" ] || { echo "$file: no such model file" >&2; return 1; }
    awk -v subckt="$subckt" -v wide="$width" -v long="$length" -v names="$*" '
        $1 == ".subckt" && $2 == subckt { inside = 1; next }
        !inside { next }
        $1 == ".ends" { exit }
        tolower($1) ~ /^m/ && model == "" { model = $6 }
        $1 == ".model" { bin = (index($2, model ".") == 1) ? $2 : ""; if (bin != "") bins[++count] = bin; next }
        bin != "" && $1 == "+" {
            for (i = 2; i + 2 <= NF; i++) {
                if ($(i + 1) == "=") { value[bin, tolower($i)] = $(i + 2); i += 2 }
            }
        }
        END {
            if (model == "") { printf "%s: no subcircuit %s with a MOS line\n", FILENAME, subckt > "/dev/stderr"; exit 1 }
            for (k = 1; k <= count; k++) {
                b = bins[k]
                if (value[b, "lmin"] <= long && long < value[b, "lmax"] && value[b, "wmin"] <= wide && wide < value[b, "wmax"]) { chosen = b; break }
            }
            if (chosen == "") { printf "%s: no bin of %s holds W %s m and L %s m\n", FILENAME, model, wide, long > "/dev/stderr"; exit 1 }
            n = split(names, wanted, " ")
            for (k = 1; k <= n; k++) {
                v = value[chosen, wanted[k]]
                if (v == "") { printf "%s: %s: no %s\n", FILENAME, chosen, wanted[k] > "/dev/stderr"; exit 1 }
                if (v ~ /^\{[-+0-9.eE]+\*sw_func_[a-z_]+\}$/) { v = substr(v, 2); sub(/\*.*/, "", v) }
                if (v !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) { printf "%s: %s: %s = %s is not a number\n", FILENAME, chosen, wanted[k], v > "/dev/stderr"; exit 1 }
                printf "%s %s\n", wanted[k], v
            }
            printf "bin %s\n", chosen
        }' "$file"
}

# estimate NAME: the terms of the hand value of C(shared) - C(own) on each drain, fF
#
# An end dummy of the shared cell has its gate, source and drain on the drain, so its
# overlap capacitances (cgso, cgdo) join the drain to itself and drop out. Its channel
# is off (Vgs = 0), and the gate sees the body through the depletion layer alone. The
# BSIM4 depletion charge (BSIM4.5.0 MOSFET Model User's Manual, the C-V model of
# capMod 2) gives Cgb = Cox W L K1 / sqrt(K1^2 + 4 (Vgb - Vfbzb)), with Vfbzb = Vth0 -
# phis - K1 sqrt(phis) and phis = 0.4 + Vt ln(ndep / ni). K1 and Vth0 take the bin's
# length and width terms at the drawn L and W, and Cox is epsrox e0 / toxe, all read
# from the bin in the kit's combined library (libs.tech/combined/continuous/models_fet.spice).
# Each dummy also brings the junction sidewall of its two gate edges (cjswgs) and one
# strip of junction area (cjs), at the 0.6 V drain bias of wairn balance.
#
# Magic's netlist of the shared cell puts the drain's whole diffusion on the source of
# one of the drain's two shorted dummies and nothing on the other's (X7 and X15 of
# build/extracted/pair_nlvt_w2p00_f3.spice in the extraction this estimate was set
# against: as=3.38 and as=0, for a drawn 2 x 1.69 um2). The drain thus carries its diffusion once more, less the
# two source shares replaced, which are the end strip and half the strip beside the
# active finger. The wiring and the sidewall along the outer edges (cjsws, 0.032 fF/um)
# are left out. Of the 7.45 fF that pair_nlvt_w2p00_f3 saves in that run, the Cw lines
# of the two netlists differ by 0.52 fF on da, and the repeated perimeter (ps=27.38)
# comes to about 0.7 fF at cjsws.
estimate() {
    local name=$1 file=$cases/$1.toml device w l fingers dummies values
    device=$(field "$file" device) || return 1
    w=$(field "$file" w) || return 1
    l=$(field "$file" l) || return 1
    fingers=$(field "$file" fingers) || return 1
    dummies=$(field "$file" dummies) || return 1
    if [ "$device" != sky130_fd_pr__nfet_01v8_lvt ] || [ $((fingers % 2)) -ne 1 ] || [ "$dummies" -ne 1 ]; then
        echo "$file: the estimate covers an odd NMOS LVT row with one dummy at each end, not $device, $fingers fingers, $dummies dummies" >&2
        return 1
    fi
    values=$(parameters "$models" "$device" "$(awk -v v="$w" 'BEGIN { print v * 1e-6 }')" \
        "$(awk -v v="$l" 'BEGIN { print v * 1e-6 }')" \
        toxe epsrox k1 lk1 wk1 pk1 vth0 lvth0 wvth0 pvth0 ndep cjs mjs pbs cjswgs mjswgs pbswgs) || return 1
    awk -v w="$w" -v l="$l" -v fingers="$fingers" -v values="$values" 'BEGIN {
        n = split(values, line, "\n")
        for (k = 1; k <= n; k++) { split(line[k], part, " "); p[part[1]] = part[2] }
        # drawn sizes in um, from the licon and its spaces to the gate and to the diffusion end
        strip = 0.17 + 2 * 0.055
        end = 0.055 + 0.17 + 0.06
        bias = 0.6
        vt = 8.617333e-5 * 300.15
        ni = 1.45e10

        lm = l * 1e-6; wm = w * 1e-6
        k1 = p["k1"] + p["lk1"] / lm + p["wk1"] / wm + p["pk1"] / (lm * wm)
        vth0 = p["vth0"] + p["lvth0"] / lm + p["wvth0"] / wm + p["pvth0"] / (lm * wm)
        phis = 0.4 + vt * log(p["ndep"] / ni)
        vfb = vth0 - phis - k1 * sqrt(phis)
        cox = p["epsrox"] * 8.854187e-12 / p["toxe"] * 1e3
        # one shorted dummy on each drain in each row
        shorted = 2

        gate = shorted * cox * w * l * k1 / sqrt(k1 * k1 + 4 * (bias - vfb))
        area = p["cjs"] * 1e3 / (1 + bias / p["pbs"]) ^ p["mjs"]
        edge = p["cjswgs"] * 1e9 / (1 + bias / p["pbswgs"]) ^ p["mjswgs"]
        edges = shorted * 2 * w * edge
        strips = shorted * strip * w * area
        node = 2 * (end + strip + (fingers - 1) / 2 * strip) * w
        repeat = (node - (end + strip / 2) * w) * area
        printf "gate %.4f\nedges %.4f\nstrips %.4f\nrepeat %.4f\ntotal %.4f\n", gate, edges, strips, repeat, gate + edges + strips + repeat
    }'
}

# tools and inputs
if [ ! -x "$wairn" ]; then
    miss tools "$wairn is not built"
elif ! command -v ngspice >/dev/null; then
    miss tools "ngspice is not on PATH"
elif [ ! -f "$models" ]; then
    miss tools "no combined models at $models (PDK_ROOT is ${PDK_ROOT:-unset})"
else
    pass tools
fi

# failing inputs of the readers
printf 'balance pair_t: da 2.1 fF, db 2.2 fF, difference 4.76%%\n' >"$root/good.log"
if [ "$(reading "$root/good.log" pair_t)" = "2.1 2.2" ]; then
    pass reading_good
else
    miss reading_good "no da 2.1 db 2.2 from $root/good.log"
fi
sed 's/da 2.1 fF/da 2.1.1 fF/' "$root/good.log" >"$root/garbled.log"
expect_fail reading_garbled "$root/garbled.log: line 1: garbled balance line of pair_t" reading "$root/garbled.log" pair_t
sed 's/ fF, db/, db/' "$root/good.log" >"$root/no_unit.log"
expect_fail reading_no_unit "$root/no_unit.log: line 1: garbled" reading "$root/no_unit.log" pair_t
expect_fail reading_absent "0 balance lines of pair_u" reading "$root/good.log" pair_u
cat "$root/good.log" "$root/good.log" >"$root/twice.log"
expect_fail reading_twice "2 balance lines of pair_t" reading "$root/twice.log" pair_t
sed 's/da 2.1 fF/da 0.000 fF/' "$root/good.log" >"$root/zero.log"
expect_fail reading_zero "pair_t reads da 0.000 fF" reading "$root/zero.log" pair_t
expect_fail reading_no_log "no such balance log" reading "$root/nothing.log" pair_t
expect_fail cell_missing "$root/pair_none.toml: no such cell file" field "$root/pair_none.toml" w
printf '[pair]\ndevice = "sky130_fd_pr__nfet_01v8_lvt"\nl = 0.35\n' >"$root/pair_no_w.toml"
expect_fail cell_no_w "$root/pair_no_w.toml: pair.w: 0 values" field "$root/pair_no_w.toml" w
if [ -f "$models" ]; then
    sed '/^\.subckt  *sky130_fd_pr__nfet_01v8_lvt /,/^\.ends/s/ cjswgs = [^ ]*//' "$models" >"$root/no_cjswgs.spice"
    expect_fail model_no_cjswgs "$root/no_cjswgs.spice: nlowvt_model.30: no cjswgs" \
        parameters "$root/no_cjswgs.spice" sky130_fd_pr__nfet_01v8_lvt 2e-06 3.5e-07 cjswgs
    sed '/^\.subckt  *sky130_fd_pr__nfet_01v8_lvt /,/^\.ends/s/ cjs = {/ cjs = {2*/' "$models" >"$root/cjs_expression.spice"
    expect_fail model_expression "cjs = {2\*1.210E-03\*sw_func_nsd_pw_cj} is not a number" \
        parameters "$root/cjs_expression.spice" sky130_fd_pr__nfet_01v8_lvt 2e-06 3.5e-07 cjs
    expect_fail model_no_bin "no bin of nlowvt_model holds W 2e-06 m and L 3e-05 m" \
        parameters "$models" sky130_fd_pr__nfet_01v8_lvt 2e-06 3e-05 cjs
fi

# the tolerance, just inside and just past it on each side
for entry in 1.299:near 1.301:far 0.701:near 0.699:far; do
    ratio=${entry%%:*}
    expected=${entry##*:}
    if [ "$(near "$(awk -v r="$ratio" 'BEGIN { print 5 * r }')" 5 "$tolerance")" = "$expected" ]; then
        pass "tolerance_$ratio is $expected"
    else
        miss "tolerance_$ratio" "not $expected"
    fi
done

# the balance of each shared cell and its own-diffusion copy
files=()
for name in "${pairs[@]}"; do
    for cell in "$name" "${name}_own"; do
        if [ ! -f "$cases/$cell.toml" ]; then
            miss "$cell" "no cell file $cases/$cell.toml"
        elif [ ! -f "$extracted/$cell.spice" ]; then
            miss "$cell" "no $extracted/$cell.spice; run signoff extract signoff/primitives.toml $cell"
        else
            files+=("$cases/$cell.toml")
        fi
    done
done
: >"$root/pending"
if [ "${#files[@]}" -gt 0 ]; then
    "$wairn" balance --extracted "$extracted" --out "$root/balance" --pending "$root/pending" --jobs 2 \
        "${files[@]}" >"$root/balance.log" 2>&1 || true
    cat "$root/balance.log"
fi

for name in "${pairs[@]}"; do
    if ! shared=$(reading "$root/balance.log" "$name" 2>"$root/$name.err"); then
        miss "$name" "$(cat "$root/$name.err")"
        continue
    fi
    if ! own=$(reading "$root/balance.log" "${name}_own" 2>"$root/${name}_own.err"); then
        miss "${name}_own" "$(cat "$root/${name}_own.err")"
        continue
    fi
    if ! terms=$(estimate "$name" 2>"$root/$name.estimate.err"); then
        miss "$name estimate" "$(cat "$root/$name.estimate.err")"
        continue
    fi
    hand=$(awk '$1 == "total" { print $2 }' <<<"$terms")
    echo "$name hand terms (fF): $(tr '\n' ' ' <<<"$terms")"
    read -r shared_da shared_db <<<"$shared"
    read -r own_da own_db <<<"$own"
    for drain in da db; do
        if [ "$drain" = da ]; then
            before=$shared_da after=$own_da
        else
            before=$shared_db after=$own_db
        fi
        saved=$(awk -v a="$before" -v b="$after" 'BEGIN { printf "%.3f", a - b }')
        detail="$drain $before fF shared, $after fF own, $saved fF less, hand $hand fF"
        if awk -v s="$saved" 'BEGIN { exit !(s <= 0) }'; then
            judged "$name $drain" far "$detail"
        else
            judged "$name $drain" "$(near "$saved" "$hand" "$tolerance")" "$detail"
        fi
    done
done

if [ "$listed_count" -gt 0 ]; then
    echo "$listed_count listed misses"
fi
echo "dummy cost: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
