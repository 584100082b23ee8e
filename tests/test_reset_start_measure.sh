#!/usr/bin/env bash
# Known answers for reset_start's run of i, on a stub top level.
set -u
cd "$(dirname "$0")/.."
. tests/deck_checks.sh

STUB=tests/cases/reset_start/stub.sp
BENCH=bench/reset_start.sp

# A RUN FROM 300 NS
# The first rise past 90 % comes 0.0293 of a period after i starts, 7.3 ps at 4 GHz, and is
# read at the first time step past it, at most 20 ps later.
log=$work/late.log
status "late" 0 "$(stub_run late)"
within "late" "$log" i_run_ns 300.007 300.028
within "late" "$log" tank_ghz 3.98 4.02

# A RUN FROM 150 NS
log=$work/early.log
status "early" 0 "$(stub_run early on_ns=150 ftank=3.5e9)"
within "early" "$log" i_run_ns 150.008 150.029
within "early" "$log" tank_ghz 3.48 3.52

# A MISSED STRETCH
# i starts at 100 ns and is held low from 105.125 to 107 ns, 28 periods after it started,
# so its run starts at the first rise after 107 ns, 107.007 ns.
log=$work/gap.log
status "gap" 0 "$(stub_run gap on_ns=100 gap_at_ns=105.125 gap_ns=1.875)"
within "gap" "$log" i_run_ns 107.007 107.028

# HALF RATE
# i toggles every second tank cycle, so it never runs, and the figure is the whole 1500 ns.
log=$work/half.log
status "half" 0 "$(stub_run half on_ns=100 rate=0.5)"
within "half" "$log" i_run_ns 1500 1500
grep -q "does not toggle every tank cycle" "$log"
status "half message" 0 $?

# SHORT OF THE TOP RAIL
log=$work/short.log
status "short" 0 "$(stub_run short on_ns=100 i_hi=1.53)"
within "short" "$log" i_run_ns 1500 1500

# SHORT OF THE BOTTOM RAIL
log=$work/floor.log
status "floor" 0 "$(stub_run floor on_ns=100 i_lo=0.36)"
within "floor" "$log" i_run_ns 1500 1500

# NO OSCILLATION
# A tank that never starts leaves i still, so the figure is the whole 1500 ns, with no ngspice
# error that would void the run.
log=$work/still.log
stub_deck "$work/still.sp" on_ns=2000
sed -i 's/0\.4\*sin/0*sin/' "$work/still.sp"
run still.sp still.log
status "still" 0 $?
within "still" "$log" i_run_ns 1500 1500
within "still" "$log" tank_ghz 0 0
grep -q "^Error" "$log"
status "still, no ngspice error" 1 $?

# NO OUTPUT
stub_deck "$work/missing.sp"
sed -i '/^Bi /d; /^Ri /d' "$work/missing.sp"
run missing.sp missing.log
status "i missing" 1 $?
absent "i missing" "$work/missing.log" i_run_ns

# NO TANK
stub_deck "$work/notank.sp"
sed -i 's/^xtop top_stub/xother top_stub/' "$work/notank.sp"
run notank.sp notank.log
status "tank missing" 1 $?
absent "tank missing" "$work/notank.log" i_run_ns

echo "reset_start measure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
