# sourced after benches/common.sh, whose pass, miss, near, spiceinit and run_deck it uses

# drawn strip widths in um: a strip between two gates is a licon of 0.17 and its 0.055
# to each gate, and an end strip a licon, its 0.055 to the gate and 0.06 of diffusion
# past it
inner_strip=0.28
end_strip=0.285

# the kit's models and the counts of the tests
models=${PDK_ROOT:-}/sky130A/libs.tech/combined/continuous/models_fet.spice
library=${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice
passed=0
failed=0
listed_count=0

# tolerance_cases: readings 0.001 inside and past $tolerance of a hand value of 5 on
# each side, which near must judge near and far
tolerance_cases() {
    local entry ratio expected
    for entry in $(awk -v t="$tolerance" 'BEGIN { printf "%g:near %g:far %g:near %g:far", 1 + t - 0.001, 1 + t + 0.001, 1 - t + 0.001, 1 - t - 0.001 }'); do
        ratio=${entry%%:*}
        expected=${entry##*:}
        if [ "$(near "$(awk -v r="$ratio" 'BEGIN { print 5 * r }')" 5 "$tolerance")" = "$expected" ]; then
            pass "tolerance_$ratio is $expected"
        else
            miss "tolerance_$ratio" "not $expected"
        fi
    done
}

# judged NAME NEAR DETAIL: a pass, a listed miss or a miss, by $listed and $tolerance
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

# weighed NAME VALUE HAND DETAIL: judged by $tolerance, a reading of zero or less being far
weighed() {
    if awk -v v="$2" 'BEGIN { exit !(v <= 0) }'; then
        judged "$1" far "$4"
    else
        judged "$1" "$(near "$2" "$3" "$tolerance")" "$4"
    fi
}

# field FILE TABLE KEY: the value of KEY in [TABLE] of a cell file, quotes removed
field() {
    [ -f "$1" ] || { echo "$1: no such cell file" >&2; return 1; }
    awk -v table="$2" -v key="$3" '
        /^\[/ { line = $0; sub(/[ \t]*$/, "", line); inside = (line == "[" table "]") }
        inside && $1 == key && $2 == "=" {
            value = $0
            sub(/^[^=]*=[ \t]*/, "", value)
            sub(/[ \t]*(#.*)?$/, "", value)
            gsub(/"/, "", value)
            found++
        }
        END {
            if (found != 1) { printf "%s: %s.%s: %d values, expected one\n", FILENAME, table, key, found > "/dev/stderr"; exit 1 }
            print value
        }' "$1"
}

# reading LOG NAME FIRST SECOND: the two capacitances in fF of the balance line of NAME,
# a pair's (da, db) or a block's (x, out)
reading() {
    [ -f "$1" ] || { echo "$1: no such balance log" >&2; return 1; }
    awk -v name="$2" -v first="$3" -v second="$4" '
        BEGIN {
            number = "[0-9]+(\\.[0-9]+)?"
            head = "^balance [a-z0-9_]+: " first " " number " fF, " second " " number " fF, "
            block = "inp to x " number " fF, inn to out " number " fF, coupling "
        }
        $1 == "balance" && $2 == name ":" {
            count++
            if (!match($0, head "(" block ")?difference " number "%")) {
                printf "%s: line %d: garbled balance line of %s: %s\n", FILENAME, FNR, name, $0 > "/dev/stderr"
                bad = 1
                exit
            }
            a = $4; b = $7
        }
        END {
            if (bad) exit 1
            if (count != 1) { printf "%s: %d balance lines of %s, expected one\n", FILENAME, count, name > "/dev/stderr"; exit 1 }
            if (a <= 0 || b <= 0) { printf "%s: %s reads %s %s fF, %s %s fF\n", FILENAME, name, first, a, second, b > "/dev/stderr"; exit 1 }
            print a, b
        }' "$1"
}

# tt_factors LIBRARY FOLDER NAME...: "NAME value" for each sw_func_ factor of the tt
# section of the kit's combined library, as ngspice evaluates it
tt_factors() {
    local library=$1 folder=$2 name
    shift 2
    [ -f "$library" ] || { echo "$library: no such model library" >&2; return 1; }
    [ -d "$folder" ] || mkdir -p "$folder"
    spiceinit "$folder"
    {
        echo "* sw_func factors of the tt section, written by tt_factors in tests/hand_estimate.sh"
        echo ".lib \"$library\" tt"
        for name in "$@"; do
            echo "v_$name n_$name 0 dc {$name}"
        done
        printf '.control\nop\n'
        for name in "$@"; do
            echo "print v(n_$name)"
        done
        printf 'quit\n.endc\n.end\n'
    } >"$folder/factors.sp"
    run_deck "$folder/factors.sp" "$folder/factors.log" || return 1
    awk -v names="$*" '
        $1 ~ /^v\(n_/ && $2 == "=" { name = substr($1, 5, length($1) - 5); value[name] = $3 }
        END {
            n = split(names, wanted, " ")
            for (k = 1; k <= n; k++) {
                v = value[wanted[k]]
                if (v !~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ || v + 0 <= 0) {
                    printf "%s: no positive value of %s\n", FILENAME, wanted[k] > "/dev/stderr"
                    exit 1
                }
                printf "%s %s\n", wanted[k], v
            }
        }' "$folder/factors.log"
}

# parameters MODELS FACTORS SUBCKT W L NAME...: the values of NAME... (lower case) in the
# bin of SUBCKT that holds W and L, in metres. The kit writes some of them as
# {number*sw_func_...} or {number/sw_func_...}, and each such factor is taken from
# FACTORS, lines of "name value" that tt_factors writes. The factors are not all 1 in the
# tt section (sw_func_psd_nw_cj is 0.0007408 / 7.3802e-4 there).
parameters() {
    local file=$1 factors=$2 subckt=$3 width=$4 length=$5
    shift 5
    [ -f "$file" ] || { echo "$file: no such model file" >&2; return 1; }
    [ -f "$factors" ] || { echo "$factors: no such factor file" >&2; return 1; }
    awk -v factors="$factors" -v subckt="$subckt" -v wide="$width" -v long="$length" -v names="$*" '
        FILENAME == factors { factor[$1] = $2; next }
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
                if (v ~ /^\{[-+0-9.eE]+[*\/]sw_func_[a-z_]+\}$/) {
                    name = v
                    sub(/^[^*\/]*[*\/]/, "", name)
                    sub(/\}$/, "", name)
                    if (!(name in factor)) { printf "%s: %s: %s = %s, and %s gives no %s\n", FILENAME, chosen, wanted[k], v, factors, name > "/dev/stderr"; exit 1 }
                    number = substr(v, 2) + 0
                    v = sprintf("%.10g", index(v, "/") ? number / factor[name] : number * factor[name])
                }
                if (v !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) { printf "%s: %s: %s = %s is not a number\n", FILENAME, chosen, wanted[k], v > "/dev/stderr"; exit 1 }
                printf "%s %s\n", wanted[k], v
            }
            printf "bin %s\n", chosen
        }' "$factors" "$file"
}
