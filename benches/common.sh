pass() {
    echo "ok   $1"
    passed=$((passed + 1))
}

miss() {
    echo "FAIL $1: $2"
    failed=$((failed + 1))
}

# expect_fail NAME PATTERN COMMAND...: the command must fail and say PATTERN
expect_fail() {
    local name=$1 pattern=$2
    shift 2
    if "$@" >"$root/$name.out" 2>&1; then
        miss "$name" "exited 0, see $root/$name.out"
    elif ! grep -q -- "$pattern" "$root/$name.out"; then
        miss "$name" "no \"$pattern\" in $root/$name.out"
    else
        pass "$name"
    fi
}

# limit_bound FILE ROW KEY: the max or min of a [[spec]] row
limit_bound() {
    awk -v row="$2" -v key="$3" '
        /^\[\[/ { inside = 0 }
        /^name[ \t]*=/ { inside = ($0 ~ "\"" row "\"") }
        inside && $0 ~ "^" key "[ \t]*=" { value = $0; sub("^" key "[ \t]*=[ \t]*", "", value); sub(/[ \t]*(#.*)?$/, "", value) }
        END {
            if (value !~ /^[0-9]+(\.[0-9]+)?$/) {
                printf "%s: %s: no numeric %s\n", FILENAME, row, key > "/dev/stderr"
                exit 1
            }
            print value
        }' "$1"
}

# limit_max FILE ROW and limit_min FILE ROW: the bounds of a [[spec]] row
limit_max() { limit_bound "$1" "$2" max; }
limit_min() { limit_bound "$1" "$2" min; }

# printed LOG NAME: the one value that LOG prints as `NAME = number`
printed() {
    [ -f "$1" ] || { echo "printed: $1: no such log" >&2; return 1; }
    awk -v name="$2" '
        $1 == name { count++; value = (NF == 3 && $2 == "=") ? $3 : $0 }
        END {
            if (count != 1) { printf "%s: %d values of %s, expected one\n", FILENAME, count, name > "/dev/stderr"; exit 1 }
            if (value !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) {
                printf "%s: %s is not a number: %s\n", FILENAME, name, value > "/dev/stderr"
                exit 1
            }
            print value
        }' "$1"
}

# near VALUE HAND TOLERANCE: "near" when VALUE lies within TOLERANCE of HAND, relative to HAND, else "far"
near() {
    awk -v value="$1" -v hand="$2" -v tolerance="$3" 'BEGIN {
        difference = value - hand
        print (difference < 0 ? -difference : difference) <= tolerance * (hand < 0 ? -hand : hand) ? "near" : "far"
    }'
}

# run_deck DECK LOG: ngspice in batch, failing on any error it reports
run_deck() {
    command -v ngspice >/dev/null || { echo "run_deck: ngspice is not on PATH" >&2; return 1; }
    # ngspice runs in the folder of the deck so that it reads the .spiceinit placed there
    if ! (cd "$(dirname "$1")" && ngspice -b "$(basename "$1")") >"$2" 2>&1; then
        echo "run_deck: the simulation of $1 failed, see $2" >&2
        return 1
    fi
    if grep -Eiq '(^|[^_[:alnum:]])(error|aborted|singular)([^_[:alnum:]]|$)|no such vector|could not find|unknown subckt' "$2"; then
        echo "run_deck: the simulation of $1 reported an error, see $2" >&2
        return 1
    fi
}

# start_tests TITLE ROW: ngspice on PATH and the max of ROW in $limits as $max, or the run ends here
start_tests() {
    local title=$1 row=$2
    if ! command -v ngspice >/dev/null; then
        echo "FAIL tools: ngspice is not on PATH"
        echo "$title: 0 passed, 1 failed"
        exit 1
    fi
    ngspice --version | grep -o 'ngspice-[0-9][^ ]*' | head -n 1 | sed 's/^/ngspice: /'
    if ! max=$(limit_max "$limits" "$row"); then
        echo "FAIL limit: no $row max in $limits"
        echo "$title: $passed passed, $((failed + 1)) failed"
        exit 1
    fi
    echo "$row max: $max %"
}

# bench_deck DECK NETLIST VDD [SECTION [TEMP]]: DECK around the subcircuits of NETLIST at
# supply VDD, in the folder of the deck it writes on stdout, with the kit's models of SECTION
bench_deck() {
    local deck=$1 netlist=$2 vdd=$3 section=${4:-} temp=${5:-27}
    [ -f "$deck" ] || { echo "bench_deck: $deck: no such deck" >&2; return 1; }
    [ -f "$netlist" ] || { echo "bench_deck: $netlist: no such netlist" >&2; return 1; }
    head -n 1 "$deck"
    if [ -n "$section" ]; then
        [ -f "${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice" ] ||
            { echo "bench_deck: PDK_ROOT does not hold the sky130A combined models" >&2; return 1; }
        echo ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" $section"
    fi
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include \"$(realpath "$netlist")\""
    tail -n +2 "$deck"
}

# spiceinit FOLDER: the compatibility mode that the kit's models need, read by run_deck
spiceinit() {
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$1/.spiceinit"
}
