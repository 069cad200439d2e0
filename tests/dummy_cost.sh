#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/dummy_cost
cases=tests/cases/pair
extracted=${EXTRACTED:-build/extracted}
wairn=${WAIRN:-target/release/wairn}
factors=$root/factors.txt

rm -rf "$root"
mkdir -p "$root"

# pass, miss and expect_fail of the bench tests, and the models, counts and readers of
# the hand values
source benches/common.sh
source tests/hand_estimate.sh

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
    device=$(field "$file" pair device) || return 1
    w=$(field "$file" pair w) || return 1
    l=$(field "$file" pair l) || return 1
    fingers=$(field "$file" pair fingers) || return 1
    dummies=$(field "$file" pair dummies) || return 1
    if [ "$device" != sky130_fd_pr__nfet_01v8_lvt ] || [ $((fingers % 2)) -ne 1 ] || [ "$dummies" -ne 1 ]; then
        echo "$file: the estimate covers an odd NMOS LVT row with one dummy at each end, not $device, $fingers fingers, $dummies dummies" >&2
        return 1
    fi
    values=$(parameters "$models" "$factors" "$device" "$(awk -v v="$w" 'BEGIN { print v * 1e-6 }')" \
        "$(awk -v v="$l" 'BEGIN { print v * 1e-6 }')" \
        toxe epsrox k1 lk1 wk1 pk1 vth0 lvth0 wvth0 pvth0 ndep cjs mjs pbs cjswgs mjswgs pbswgs) || return 1
    awk -v w="$w" -v l="$l" -v fingers="$fingers" -v values="$values" -v strip="$inner_strip" -v end="$end_strip" 'BEGIN {
        n = split(values, line, "\n")
        for (k = 1; k <= n; k++) { split(line[k], part, " "); p[part[1]] = part[2] }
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

# the tt values of the factors that the kit writes into the NMOS bins
if tt_factors "$library" "$root/factors" sw_func_nsd_pw_cj sw_func_tox_lv_ratio >"$factors" 2>"$root/factors.err"; then
    pass factors
else
    miss factors "$(cat "$root/factors.err")"
fi

# failing inputs of the readers
printf 'balance pair_t: da 2.1 fF, db 2.2 fF, difference 4.76%%\n' >"$root/good.log"
if [ "$(reading "$root/good.log" pair_t da db)" = "2.1 2.2" ]; then
    pass reading_good
else
    miss reading_good "no da 2.1 db 2.2 from $root/good.log"
fi
sed 's/da 2.1 fF/da 2.1.1 fF/' "$root/good.log" >"$root/garbled.log"
expect_fail reading_garbled "$root/garbled.log: line 1: garbled balance line of pair_t" reading "$root/garbled.log" pair_t da db
sed 's/ fF, db/, db/' "$root/good.log" >"$root/no_unit.log"
expect_fail reading_no_unit "$root/no_unit.log: line 1: garbled" reading "$root/no_unit.log" pair_t da db
expect_fail reading_absent "0 balance lines of pair_u" reading "$root/good.log" pair_u da db
cat "$root/good.log" "$root/good.log" >"$root/twice.log"
expect_fail reading_twice "2 balance lines of pair_t" reading "$root/twice.log" pair_t da db
sed 's/da 2.1 fF/da 0.000 fF/' "$root/good.log" >"$root/zero.log"
expect_fail reading_zero "pair_t reads da 0.000 fF" reading "$root/zero.log" pair_t da db
expect_fail reading_no_log "no such balance log" reading "$root/nothing.log" pair_t da db
expect_fail cell_missing "$root/pair_none.toml: no such cell file" field "$root/pair_none.toml" pair w
printf '[pair]\ndevice = "sky130_fd_pr__nfet_01v8_lvt"\nl = 0.35\n' >"$root/pair_no_w.toml"
expect_fail cell_no_w "$root/pair_no_w.toml: pair.w: 0 values" field "$root/pair_no_w.toml" pair w
if [ -f "$models" ]; then
    sed '/^\.subckt  *sky130_fd_pr__nfet_01v8_lvt /,/^\.ends/s/ cjswgs = [^ ]*//' "$models" >"$root/no_cjswgs.spice"
    expect_fail model_no_cjswgs "$root/no_cjswgs.spice: nlowvt_model.30: no cjswgs" \
        parameters "$root/no_cjswgs.spice" "$factors" sky130_fd_pr__nfet_01v8_lvt 2e-06 3.5e-07 cjswgs
    sed '/^\.subckt  *sky130_fd_pr__nfet_01v8_lvt /,/^\.ends/s/ cjs = {/ cjs = {2*/' "$models" >"$root/cjs_expression.spice"
    expect_fail model_expression "cjs = {2\*1.210E-03\*sw_func_nsd_pw_cj} is not a number" \
        parameters "$root/cjs_expression.spice" "$factors" sky130_fd_pr__nfet_01v8_lvt 2e-06 3.5e-07 cjs
    expect_fail model_no_bin "no bin of nlowvt_model holds W 2e-06 m and L 3e-05 m" \
        parameters "$models" "$factors" sky130_fd_pr__nfet_01v8_lvt 2e-06 3e-05 cjs
fi

# the tolerance, just inside and just past it on each side
tolerance_cases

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
    if ! shared=$(reading "$root/balance.log" "$name" da db 2>"$root/$name.err"); then
        miss "$name" "$(cat "$root/$name.err")"
        continue
    fi
    if ! own=$(reading "$root/balance.log" "${name}_own" da db 2>"$root/${name}_own.err"); then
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
        weighed "$name $drain" "$saved" "$hand" "$detail"
    done
done

if [ "$listed_count" -gt 0 ]; then
    echo "$listed_count listed misses"
fi
echo "dummy cost: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
