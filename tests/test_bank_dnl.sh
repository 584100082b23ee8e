#!/usr/bin/env bash
# Cases of tools/bank_dnl.py: known answers from made-up tables, and inputs that must fail.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

expect() {
    local name=$1 want_status=$2 want_text=$3 table=$4
    local output status
    output=$(python3 tools/bank_dnl.py "$table" 2>&1)
    status=$?
    if [ "$status" -eq "$want_status" ] && grep -Eq -- "$want_text" <<<"$output"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $name (status $status): $output"
    fi
}

# A table as ngspice prints it: 8 fF steps from 150 fF, with the steps given as "index:fF" made
# longer or shorter.
table() {
    local file=$work/$1
    shift
    awk -v changes="$*" 'BEGIN {
        n = split(changes, list, " ");
        for (k = 1; k <= n; k++) { split(list[k], pair, ":"); step[pair[1]] = pair[2] }
        print "\tbank_steps";
        print "\tac  Mon Dec 21 12:00:00  2026";
        print "-------------------------------";
        print "Index   c_diff_ff";
        print "-------------------------------";
        c = 150;
        for (code = 0; code < 64; code++) {
            printf "%d\t%.6e\t\n", code, c;
            c += (code in step) ? step[code] : 8;
        }
    }' > "$file"
    echo "$file"
}

expect "even steps" 0 "dnl_lsb = 0.0000" "$(table even)"
expect "MSB step 1.6 LSB" 0 "dnl_lsb = 0.5849" "$(table msb 31:12.8)"
expect "MSB step is step 32" 0 "worst_step = 32" "$(table msb_index 31:12.8)"
expect "mean step" 0 "step_mean_ff = 8.0762" "$(table msb_mean 31:12.8)"
expect "short first step counts by its size" 0 "dnl_lsb = 0.5962" "$(table short 0:3.2)"
expect "worst first" 0 "dnl_lsb = 0.5775" "$(table first 0:12.8 62:10.4)"
expect "worst first is step 1" 0 "worst_step = 1$" "$(table first_index 0:12.8 62:10.4)"
expect "worst last" 0 "dnl_lsb = 0.5775" "$(table last 0:10.4 62:12.8)"
expect "worst last is step 63" 0 "worst_step = 63" "$(table last_index 0:10.4 62:12.8)"

# Capacitance that falls with the code, as from a swapped current sign
falling=$work/falling
awk '{ if ($1 ~ /^[0-9]+$/) printf "%d\t%.6e\t\n", $1, -$2; else print }' "$(table rising)" > "$falling"
expect "falling capacitance" 1 "capacitance falls" "$falling"

expect "missing file" 1 "no tests/cases/no_such_file" tests/cases/no_such_file
expect "short table" 1 "63 codes" tests/cases/bank_steps_short.txt
expect "garbled value" 1 "unreadable value" tests/cases/bank_steps_garbled.txt
headless=$work/headless
grep -v Index "$(table headed)" > "$headless"
expect "no header" 1 "no Index header" "$headless"

echo "bank_dnl: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
