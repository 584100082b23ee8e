#!/usr/bin/env bash
# Command-line cases of loopmeas: a good table, and inputs that must fail with a clear message.
set -u
cd "$(dirname "$0")/.."
tool=build/loopmeas
passed=0
failed=0

expect() {
    local name=$1 want_status=$2 want_text=$3
    shift 3
    local output status
    output=$("$tool" "$@" 2>&1)
    status=$?
    if [ "$status" -eq "$want_status" ] && grep -Eq -- "$want_text" <<<"$output"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $name (status $status): $output"
    fi
}

table=$(mktemp)
trap 'rm -f "$table"' EXIT
# 125 MHz and 4 GHz sines, the output delayed 60 ps, 1.8 V supply drawing 10 mA
awk 'BEGIN {
    print "time v(ref) v(out) v(vdd) i(vdd)";
    for (k = 0; k <= 120000; k++) {
        t = k * 1e-12;
        r = 0.9 + 0.9 * sin(2 * 3.14159265358979 * 125e6 * t);
        o = 0.9 + 0.9 * sin(2 * 3.14159265358979 * 4e9 * (t - 60e-12));
        printf "%.12e %g %g 1.8 -0.01\n", t, r, o;
    }
}' > "$table"

expect "good table holds still" 0 "hold_ps = ([0-9.]+e-(0[3-9]|[1-9][0-9])|0)$" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --supply "v(vdd),i(vdd)"
expect "power of 10 mA at 1.8 V" 0 "power_mw = 18" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --supply "v(vdd),i(vdd)"
expect "32 edges a cycle" 0 "count_min = 32" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9
expect "settled delay" 0 "settled_ps = 60" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9
expect "swapped current sign" 1 "no power" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --supply "v(vdd),v(ref)"
expect "missing option" 1 "level is missing" --table "$table" --ref "v(ref)" --out "v(out)"
expect "missing column" 1 "no column" --table "$table" --ref "v(ref)" --out "v(nothing)" --level 0.9
expect "missing file" 1 "can't open" --table tests/cases/no_such_file.table --ref "v(ref)" --out "v(out)" --level 0.9
expect "garbled file" 1 "not a number" --table tests/cases/garbled.table --ref "v(ref)" --out "v(out)" --level 0.9
expect "garbled number option" 1 "takes a number" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9V
expect "too short a run" 1 "reference edges" --table tests/cases/two_edges.table --ref "v(ref)" --out "v(out)" --level 0.9

echo "loopmeas: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
