#!/usr/bin/env bash
# Cases of tools/merge_fingers.py: known merges of made-up netlists, and inputs that must fail.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cases=tests/cases/merge_fingers

check() {
    local name=$1 want_status=$2 netlist=$3
    shift 3
    local output status pattern
    output=$(python3 tools/merge_fingers.py "$netlist" "$work/$name.spice" 2>&1)
    status=$?
    if [ "$status" -ne "$want_status" ]; then
        failed=$((failed + 1)); echo "FAILED: $name: status $status: $output"; return
    fi
    for pattern in "$@"; do
        if ! grep -Eq -- "$pattern" "$work/$name.spice" 2>/dev/null && ! grep -Eq -- "$pattern" <<<"$output"; then
            failed=$((failed + 1)); echo "FAILED: $name: no line matches '$pattern'"; return
        fi
    done
    passed=$((passed + 1))
}

# FINGERS
# X0 and the flipped X2 merge: widths summed, junctions summed on the net they sit on.
check fingers 0 $cases/fingers.spice \
    '^X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=8 as=5 pd=20 ps=14$' \
    '^X1 a h b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ' \
    '^X3 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ' \
    '^C0 a vss 1.5f$' \
    '4 MOS fingers as 3 instances'
check flipped_first 0 $cases/fingers_flipped_first.spice \
    '^X2 b g a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=5 as=8 pd=14 ps=20$'
if [ "$(grep -c fet "$work/fingers.spice")" -ne 3 ]; then
    failed=$((failed + 1)); echo "FAILED: fingers: not three MOS instances"
else
    passed=$((passed + 1))
fi

# INPUTS THAT MUST FAIL
check no_width 1 $cases/no_width.spice 'without w'
check multiplied 1 $cases/multiplied.spice 'multiplied'
check garbled 1 $cases/garbled.spice 'not a number'
check no_subckt 1 $cases/no_subckt.spice 'no .subckt'
check missing 1 $cases/missing.spice 'No such file'

echo "merge_fingers: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
