#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=build/benches/noise
cases=tests/cases/benches
limits=signoff/ota_ln.limits.toml
fixture=tests/fixtures/ota_a_published.toml
bench=benches/noise.sp
known=$cases/noise_known.spice
passed=0
failed=0

rm -rf "$root"
mkdir -p "$root"

# shared by the bench tests
source benches/common.sh

# figures LOG: vin_1k_nv, vin_1m_nv and vin_rms_uv of LOG on one line
figures() {
    local k m rms
    k=$(printed "$1" vin_1k_nv) && m=$(printed "$1" vin_1m_nv) && rms=$(printed "$1" vin_rms_uv) || return 1
    echo "$k $m $rms"
}

# reading NAME DECK NETLIST VDD [SECTION]: the figures of DECK around NETLIST, run in $root/NAME
reading() {
    local folder=$root/$1
    mkdir -p "$folder"
    spiceinit "$folder"
    bench_deck "$2" "$3" "$4" "${5:-}" >"$folder/noise.sp" && run_deck "$folder/noise.sp" "$folder/noise.log" &&
        figures "$folder/noise.log"
}

# run NAME DECK NETLIST VDD [SECTION]: the figures in $got, or a miss
run() {
    got=$(reading "$@" 2>"$root/$1.err") && return 0
    miss "$1" "no reading: $(head -n 1 "$root/$1.err")"
    return 1
}

# hand NETLIST: the hand figures of a stand-in, nV/rtHz at 1 kHz and 1 MHz and uV rms from 10 Hz to 100 kHz.
# with G the gain of e1 and fp = 1/(2 pi rp cp), rp being noisy=0, at the input
#   vin^2(f) = 4kT [rin + ro (1 + (f/fp)^2) / G^2],  rms^2 = integral of vin^2 from 10 Hz to 100 kHz.
# the bench's cl = 1 pF loads ro, but the signal reaches out as G vin / D and ro's noise e as e (1 + s rp cp) / D
# with the same D = (1 + s rp cp)(1 + s ro cl) + s rp cl, so D cancels. The 1 TOhm rf adds below 1e-6 of the power.
hand() {
    awk '
        $1 == "rin" { rin = $4 } $1 == "e1" { gain = $6 } $1 == "ro" { ro = $4 } $1 == "cp" { cp = $4 }
        $1 == "rp" { rp = $4; quiet = $5 == "noisy=0" }
        END {
            number = "^-?[0-9]+(\\.[0-9]+)?([eE][-+]?[0-9]+)?$"
            if (rin !~ number || gain !~ number || ro !~ number || rp !~ number || cp !~ number || !quiet) {
                print FILENAME ": not a noise stand-in" > "/dev/stderr"
                exit 1
            }
            k = 1.380649e-23; t = 300.15; pi = atan2(0, -1)
            flat = rin + ro / gain^2; rise = ro / gain^2 * (2 * pi * rp * cp)^2
            printf "%.7g %.7g %.7g\n", sqrt(4 * k * t * (flat + rise * 1e6)) * 1e9, sqrt(4 * k * t * (flat + rise * 1e12)) * 1e9,
                sqrt(4 * k * t * (flat * (1e5 - 10) + rise * (1e15 - 1e3) / 3)) * 1e6
        }' "$1"
}

# compare NAME READINGS HANDS WANT...: each reading within 1 % of its hand value (in), outside it (off) or either (-)
compare() {
    local name=$1 i verdict want
    local -a readings hands wants
    read -ra readings <<<"$2"
    read -ra hands <<<"$3"
    shift 3
    wants=("$@")
    for i in 0 1 2; do
        want=${wants[i]}
        [ "$want" = - ] && continue
        verdict=$([ "$(near "${readings[i]}" "${hands[i]}" 0.01)" = near ] && echo in || echo off)
        if [ "$verdict" = "$want" ]; then
            pass "$name ${labels[i]} reads ${readings[i]} against ${hands[i]}, $want 1 %"
        else
            miss "$name ${labels[i]}" "reads ${readings[i]} against ${hands[i]}, expected $want 1 %"
        fi
    done
}
labels=(vin_1k_nv vin_1m_nv vin_rms_uv)

# tools and limits
if ! command -v ngspice >/dev/null; then
    echo "FAIL tools: ngspice is not on PATH"
    echo "noise bench tests: 0 passed, 1 failed"
    exit 1
fi
ngspice --version | grep -o 'ngspice-[0-9][^ ]*' | head -n 1 | sed 's/^/ngspice: /'
maxima=()
for row in noise_1k noise_1m noise_rms; do
    if ! maxima+=("$(limit_max "$limits" $row)"); then
        echo "FAIL limit: no $row max in $limits"
        echo "noise bench tests: 0 passed, 1 failed"
        exit 1
    fi
done
echo "noise_1k, noise_1m, noise_rms max: ${maxima[*]}"

# the known answer, and which reading catches which fault
#   gain doubled (a factor of two): every reading, 1 kHz -22 %, 1 MHz and rms -50 %
#   the 1 MHz run at 1 kHz (a wrong frequency): vin_1m_nv, 0.59 against 135.6
#   figures of swapped sign: every reading. An inverted stand-in must read the same, as noise is a magnitude.
hands=$(hand "$known") || miss known "no hand value"
run known $bench "$known" 1.8 && compare known "$got" "$hands" in in in
sed 's/^\(e1 .*\) 100$/\1 -100/' "$known" >"$root/inverted.spice"
run inverted $bench "$root/inverted.spice" 1.8 && compare inverted "$got" "$hands" in in in
sed 's/^\(e1 .*\) 100$/\1 200/' "$known" >"$root/gain_doubled.spice"
run gain_doubled $bench "$root/gain_doubled.spice" 1.8 && compare gain_doubled "$got" "$hands" off off off
sed 's/lin 1 1meg 1meg/lin 1 1k 1k/' $bench >"$root/at_1k.sp"
run bench_1m_at_1k "$root/at_1k.sp" "$known" 1.8 && compare bench_1m_at_1k "$got" "$hands" in off in
sed 's/\* 1e\([69]\)$/* -1e\1/' $bench >"$root/negated.sp"
run bench_negated "$root/negated.sp" "$known" 1.8 && compare bench_negated "$got" "$hands" off off off

# just past and just inside each row's limit
column=0
for row in 1k 1m rms; do
    max=${maxima[column]}
    for side in past inside; do
        name=noise_${row}_$side
        hands=$(hand "$cases/$name.spice") || { miss "$name" "no hand value"; continue; }
        run "$name" $bench "$cases/$name.spice" 1.8 || continue
        want=(- - -)
        want[column]=in
        compare "$name" "$got" "$hands" "${want[@]}"
        read -ra readings <<<"$got"
        read -ra values <<<"$hands"
        verdict=$(awk -v r="${readings[column]}" -v h="${values[column]}" -v max="$max" -v side=$side 'BEGIN {
                ratio = h / max
                if (side == "past" ? (ratio < 1.005 || ratio > 1.015) : (ratio < 0.985 || ratio > 0.995)) { print "hand " ratio; exit }
                print ((r > max) == (side == "past")) ? "ok" : "limit"
            }')
        case $verdict in
            ok) pass "$name reads ${side} the $max limit" ;;
            hand*) miss "$name" "hand value is ${verdict#hand } of the $max limit, not about 1 % $side" ;;
            *) miss "$name" "reads ${readings[column]}, not $side the $max limit" ;;
        esac
    done
    column=$((column + 1))
done

# OTA-A of the lesson, against its published figures
published=$(awk '/^\[/ { section = $0 } section == "[a]" && $2 == "=" { v[$1] = $3 }
    END {
        if (!("noise_1k" in v && "noise_1meg" in v && "band" in v)) exit 1
        printf "%.7g %.7g %.7g\n", v["noise_1k"] * 1e9, v["noise_1meg"] * 1e9, v["band"] * 1e6
    }' "$fixture") || miss ota_a_fixture "no [a] noise_1k, noise_1meg and band in $fixture"
if [ -n "$published" ] && run ota_a $bench "$cases/noise_ota_a.spice" 1.8 tt; then
    compare ota_a "$got" "$published" in in in
fi

# failing inputs
mkdir -p "$root/bin"
for tool in awk grep head tail realpath dirname basename mkdir; do
    ln -s "$(command -v $tool)" "$root/bin/$tool"
done
without_ngspice() { PATH=$PWD/$root/bin reading "$@"; }
expect_fail no_ngspice "ngspice is not on PATH" without_ngspice no_ngspice $bench "$known" 1.8
expect_fail no_subcircuit "the simulation of $root/no_subcircuit/noise.sp failed" \
    reading no_subcircuit $bench "$cases/noise_nosubckt.spice" 1.8
expect_fail no_netlist "no such netlist" reading no_netlist $bench "$cases/noise_nothing.spice" 1.8

# figures read by their exact names
log=$root/known/noise.log
sed '/^vin_1m_nv = /d' "$log" >"$root/missing.log"
expect_fail figure_missing "0 values of vin_1m_nv" figures "$root/missing.log"
sed 's/^vin_1k_nv = /vin_1k_nv_x = /' "$log" >"$root/renamed.log"
expect_fail figure_renamed "0 values of vin_1k_nv" figures "$root/renamed.log"
sed '/^vin_1k_nv = /p' "$log" >"$root/twice.log"
expect_fail figure_twice "2 values of vin_1k_nv" figures "$root/twice.log"
sed 's/^vin_rms_uv = .*/vin_rms_uv = nan/' "$log" >"$root/nan.log"
expect_fail figure_nan "vin_rms_uv is not a number: nan" figures "$root/nan.log"
sed 's/^max = \([0-9.]*\)$/max = \1 nV/' "$limits" >"$root/garbled.limits.toml"
for row in noise_1k noise_1m noise_rms; do
    expect_fail "limit_garbled_$row" "no numeric max" limit_max "$root/garbled.limits.toml" $row
done

echo "noise bench tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
