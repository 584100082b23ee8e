# Shared by the tests of the benches' measurement blocks: a scratch folder with the .spiceinit that
# signoff gives, and the checks that count passes and failures. Sourced from the project's root.
passed=0
failed=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"

# figure NAME LOG: the last value printed as "NAME = number"
figure() {
    sed -n "s/^$1 *= *\([-0-9.e+]*\).*/\1/p" "$2" | tail -1
}

# within NAME LOG FIGURE LOW HIGH
within() {
    local value
    value=$(figure "$3" "$2")
    if [ -n "$value" ] && awk -v v="$value" -v lo="$4" -v hi="$5" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $1: $3 = '${value}', want $4 to $5"
    fi
}

# status NAME WANT ACTUAL
status() {
    if [ "$3" -eq "$2" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $1: exit status $3, want $2"
    fi
}

# absent NAME LOG FIGURE
absent() {
    if [ -z "$(figure "$3" "$2")" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $1: $3 printed, want none"
    fi
}

# run DECK LOG, in the scratch folder
run() {
    (cd "$work" && SPICE_USERINIT_DIR="$work" timeout 300 ngspice -b "$1" > "$2" 2>&1)
}

# stub_deck OUT NAME=VALUE...: the stub $STUB with each parameter's default replaced, and the bench
# $BENCH's control block
stub_deck() {
    local out=$1
    shift
    local edits=(-e "")
    for p in "$@"; do edits+=(-e "s/\\b${p%%=*}=[^ ]*/$p/"); done
    { sed "${edits[@]}" "$STUB"; sed -n '/^\.control/,/^\.endc/p' "$BENCH"; echo ".end"; } > "$out"
}

# stub_run NAME NAME=VALUE...: runs that deck as NAME.sp into NAME.log and prints the exit status
stub_run() {
    local name=$1
    shift
    stub_deck "$work/$name.sp" "$@"
    run "$name.sp" "$name.log"
    echo $?
}
