#!/usr/bin/env bash
# Known answers for core_start's measurement, run on a stub core of known admittance.
set -u
cd "$(dirname "$0")/.."
. tests/deck_checks.sh

STUB=tests/cases/core_start/stub.sp
BENCH=bench/core_start.sp

# DECK FROM THE STUB AND THE BENCH
deck() {
    local out=$1 stub=$2
    shift 2
    {
        cat "$stub"
        for p in "$@"; do echo ".param $p"; done
        sed -n '/^\.control/,/^\.endc/p' "$BENCH"
        echo ".end"
    } > "$out"
}

# KNOWN GAIN
# At 3.6 GHz the RC branch adds 2.251 mS to the 1 mS of the two resistors, so the core's 5 mS
# gives 1 - (3.251 - 5)/3.251 = 1.538. The same stub read at 1.8 or 7.2 GHz gives 2.70 or 1.04,
# with the ratio the wrong way round 2.86, and with its sign changed 0.46.
deck "$work/known.sp" "$STUB"
run known.sp "$work/known.log"
status "known gain" 0 $?
within "known gain" "$work/known.log" core_ghz 3.596 3.604
within "known gain" "$work/known.log" startup_gain 1.530 1.546

# A core weaker than the tank: 1 mS gives 1 - (3.251 - 1)/3.251 = 0.308
deck "$work/weak.sp" "$STUB" gneg=1m
run weak.sp "$work/weak.log"
status "weak core" 0 $?
within "weak core" "$work/weak.log" startup_gain 0.305 0.311

# NOT STARTED
# 0.1 V behind the divider leaves 23 mV on the taps, under the bench's 0.1 V.
deck "$work/still.sp" "$STUB" amp=0.1
run still.sp "$work/still.log"
status "core not started" 1 $?
absent "core not started" "$work/still.log" startup_gain

# NO TANK LOSS
# Without the RC branch, 1.5 mS of negative conductance leaves the off taps at -0.5 mS.
deck "$work/gain.sp" "$STUB" crc=1e-21 gextra=-1.5m
run gain.sp "$work/gain.log"
status "no tank loss" 1 $?
absent "no tank loss" "$work/gain.log" startup_gain

# NO ZERO CROSSING
# The taps swing about 0.45 V around 2.2 V and never cross zero, so no frequency can be read.
deck "$work/offset.sp" "$STUB" offset=10
run offset.sp "$work/offset.log"
status "no zero crossing" 1 $?
absent "no zero crossing" "$work/offset.log" startup_gain

# A TAP MISSING
sed '/^Rn /d' "$STUB" > "$work/stub_missing.sp"
deck "$work/missing.sp" "$work/stub_missing.sp"
run missing.sp "$work/missing.log"
status "tap missing" 1 $?
absent "tap missing" "$work/missing.log" startup_gain

echo "core_start measurement: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
