#!/usr/bin/env bash
# Known answers for the measurement block of outbuf_iq, run on ideal pulse sources.
set -u
cd "$(dirname "$0")/.."
. tests/deck_checks.sh

BENCH=bench/outbuf_iq.sp
CASES=tests/cases/outbuf_iq

# The case's sources, then the bench's own control block.
deck() {
    { cat "$1"; sed -n '/^\.control/,/^\.endc/p' "$BENCH"; echo ".end"; } > "$2"
}

run_case() {
    deck "$CASES/$1.sp" "$work/$1.sp"
    run "$1.sp" "$1.log"
}

# Q LATE
# q rises 72.5 ps after i (+14.4 deg), qb 57.5 ps after ib (-7.2 deg).
run_case quadrature_late
log=$work/quadrature_late.log
within "q late" "$log" iq_error_out_deg 14.3 14.5
within "q late" "$log" iq_error_outb_deg -7.3 -7.1
within "q late" "$log" delay_i_ps 109.5 110.5
within "q late" "$log" delay_q_ps 119.5 120.5
within "q late" "$log" delay_i_fall_ps 99.5 100.5
within "q late" "$log" delay_q_fall_ps 109.5 110.5
within "q late" "$log" duty_i 0.458 0.462
within "q late" "$log" buffers_ma 0.99 1.01
within "q late" "$log" seq_ok_v 1.79 1.81
within "q late" "$log" seq_dummy_v -0.01 0.01

# Q EARLY
# The same with the signs swapped.
run_case quadrature_early
log=$work/quadrature_early.log
within "q early" "$log" iq_error_out_deg -14.5 -14.3
within "q early" "$log" iq_error_outb_deg 7.1 7.3
within "q early" "$log" delay_q_ps 99.5 100.5

# Q STUCK
# No rising q, so no error may be printed.
run_case q_stuck
log=$work/q_stuck.log
absent "q stuck" "$log" iq_error_out_deg
if grep -qi "failed" "$log"; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
    echo "FAILED: q stuck: no failed measure in the log"
fi

echo "outbuf_iq measure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
