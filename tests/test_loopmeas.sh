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

# Output edges on the reference edges, 3 ps early and late by turns. The
# delay switches at a crest of the output in the middle of each reference
# cycle, where the step makes no crossing of its own.
wander=$(mktemp)
trap 'rm -f "$table" "$wander"' EXIT
awk 'BEGIN {
    print "time v(ref) v(out)";
    for (k = 0; k <= 120000; k++) {
        t = k * 1e-12;
        cycle = int((t + 4e-9 - 62.5e-12) / 8e-9);
        d = (cycle % 2 ? 3e-12 : -3e-12);
        printf "%.12e %g %g\n", t, 0.9 + 0.9 * sin(2 * 3.14159265358979 * 125e6 * t), 0.9 + 0.9 * sin(2 * 3.14159265358979 * 4e9 * (t - d));
    }
}' > "$wander"
expect "edge wandering on the reference edge, fewest" 0 "count_min = 32" --table "$wander" --ref "v(ref)" --out "v(out)" --level 0.9
expect "edge wandering on the reference edge, most" 0 "count_max = 32" --table "$wander" --ref "v(ref)" --out "v(out)" --level 0.9

# A step of 80 ps decaying with 20 ns onto 60 ps, read from 8 ns on, and the
# model's response to it: the same trajectory, one with a bump of a fifth of the
# first error, and one settling twice as fast.
step=$(mktemp)
steps=$(mktemp)
trap 'rm -f "$table" "$wander" "$step" "$steps" "$steps".*' EXIT
awk 'BEGIN {
    print "time v(ref) v(out)";
    for (k = 0; k <= 156000; k++) {
        t = k * 1e-12;
        d = 60e-12 + 80e-12 * exp(-t / 20e-9);
        printf "%.12e %g %g\n", t, 0.9 + 0.9 * sin(2 * 3.14159265358979 * 125e6 * t), 0.9 + 0.9 * sin(2 * 3.14159265358979 * 4e9 * (t - d));
    }
}' > "$step"
model_steps() {
    awk -v tau="$1" -v share="$2" 'BEGIN {
        for (k = 8; k <= 18; k++) settled += 80 * exp(-(8 + 8 * k) / 20) / 11;
        bump = share * (80 * exp(-8 / 20) - settled);
        print "note: phase step from the settling run";
        for (k = 0; k <= 24; k++) printf "step %d %.6f\n", k, 80 * exp(-(8 + 8 * k) / tau) - settled + (k == 6 ? bump : 0);
    }'
}
model_steps 20 0 > "$steps".same
model_steps 20 0.2 > "$steps".bump
model_steps 10 0 > "$steps".fast
model_steps 20 0 | head -12 > "$steps".short
expect "model equal to the run" 0 "agreement_pct = 0\.[0-9]+$" --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model "$steps".same
expect "model off by a fifth of the step in one cycle" 0 "agreement_pct = (19\.[5-9]|20\.[0-4])" --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model "$steps".bump
expect "model settling twice as fast" 0 "agreement_pct = (2[5-9]|[3-9][0-9])\." --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model "$steps".fast
expect "cycles compared" 0 "agreement_cycles = 19" --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model "$steps".same
expect "model shorter than the run" 1 "cycles of the step response" --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model "$steps".short
expect "garbled model output" 1 "not a line" --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model tests/cases/garbled.steps
expect "missing model output" 1 "can't open" --table "$step" --ref "v(ref)" --out "v(out)" --level 0.9 --model tests/cases/no_such_file.steps
expect "run with no step" 1 "no phase step" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --model "$steps".same

# The 60 ps table against a 30 ps target, with a QVCO said to run 2 ps a cycle
# slow: the drift alone would end ten cycles at 50 ps, the run ends at 30 ps,
# so the loop took 20 ps, half of the model's 30 to -10 ps.
share=$(mktemp)
trap 'rm -f "$table" "$wander" "$step" "$steps" "$steps".* "$share" "$share".*' EXIT
awk 'BEGIN { for (k = 0; k <= 10; k++) printf "step %d %.4f\n", k, 30 - 4 * k }' > "$share"
awk 'BEGIN { for (k = 0; k <= 10; k++) printf "step %d %.4f\n", k, -30 + 4 * k }' > "$share".flipped
slow=$(awk 'BEGIN { printf "%.9e", 32 / (8e-9 + 2e-12) }')
expect "loop share, half of the model" 0 "loop_share = 0\.(49[5-9][0-9]*|5|50[0-4][0-9]*)$" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --free "$slow" --ratio 32 --share "$share"
expect "loop share, drift" 0 "drift_ps = (2|2\.00[0-9]*|1\.99[5-9][0-9]*)$" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --free "$slow" --ratio 32 --share "$share"
expect "loop share, model from the opposite error" 1 "starts at" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --free "$slow" --ratio 32 --share "$share".flipped
expect "loop share without the free-running frequency" 1 "needs --free" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --ratio 32 --share "$share"
expect "loop share, garbled frequency" 1 "takes a number" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --free 4.0GHz --ratio 32 --share "$share"
expect "loop share, garbled model output" 1 "not a line" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --free "$slow" --ratio 32 --share tests/cases/garbled.steps
expect "loop share, missing model output" 1 "can't open" --table "$table" --ref "v(ref)" --out "v(out)" --level 0.9 --target 30 --free "$slow" --ratio 32 --share tests/cases/no_such_file.steps

echo "loopmeas: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
