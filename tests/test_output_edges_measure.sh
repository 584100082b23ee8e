#!/usr/bin/env bash
# Known answers for output_edges' band search and edge count, run on a stub top level.
set -u
cd "$(dirname "$0")/.."
. tests/deck_checks.sh

STUB=tests/cases/output_edges/stub.sp
BENCH=bench/output_edges.sp

# EVERY OUTPUT TOGGLES
# Code 15 (4.0085 GHz) is nearer 4.000 GHz than code 16 (3.9884 GHz), so 15 is taken.
log=$work/toggle.log
status "toggle" 0 "$(stub_run toggle)"
within "toggle" "$log" near_code 15 15
within "toggle" "$log" near_ghz 4.0075 4.0095
within "toggle" "$log" code16_ghz 3.9874 3.9894
within "toggle" "$log" edge_miss_max 0 0

# THE OTHER SIDE NEARER
# With 19.9 MHz steps code 15 is at 4.0115 GHz and code 16 at 3.9916 GHz, so 16 is taken.
log=$work/lower.log
status "lower" 0 "$(stub_run lower df=19.9e6)"
within "lower" "$log" near_code 16 16
within "lower" "$log" near_ghz 3.9906 3.9926

# AN EDGE AT THE WINDOW'S START
# With its phase at -0.184 rad i crosses 90 % of vdd as the tank crosses zero, where the
# count's window would begin. Every edge must still count once.
for phase in -0.185 -0.184 -0.183; do
    log=$work/edge_$phase.log
    status "edge at $phase" 0 "$(stub_run edge_$phase i_phase=$phase)"
    within "edge at $phase" "$log" edge_miss_max 0 0
done

# SHORT OF THE TOP RAIL
# ib peaks at 85 % of vdd at code 15, so none of its 32 rises counts.
log=$work/short.log
status "short" 0 "$(stub_run short ib_hi=1.53)"
within "short" "$log" edge_miss_max 32 32

# SHORT OF THE BOTTOM RAIL
# q reaches the top at code 16 but stays 20 % above vss, so none of its falls counts.
log=$work/floor.log
status "floor" 0 "$(stub_run floor q_lo16=0.36)"
within "floor" "$log" edge_miss_max 32 32

# HALF RATE
# i toggles at half the tank frequency at code 15, 16 edges of 32.
log=$work/half.log
status "half" 0 "$(stub_run half i_rate=0.5)"
within "half" "$log" edge_miss_max 16 16

# DOUBLE RATE
# q toggles at twice the tank frequency at code 16, 64 edges where 32 are due.
log=$work/double.log
status "double" 0 "$(stub_run double q_rate16=2)"
within "double" "$log" edge_miss_max 32 32

# WORST OF TWO, BOTH ORDERS
log=$work/worst_a.log
status "worst a" 0 "$(stub_run worst_a i_rate=0.5 qb_hi16=1.5)"
within "worst a" "$log" edge_miss_max 32 32
log=$work/worst_b.log
status "worst b" 0 "$(stub_run worst_b i_hi=1.5 qb_rate16=0.5)"
within "worst b" "$log" edge_miss_max 32 32
log=$work/worst_c.log
status "worst c" 0 "$(stub_run worst_c q_rate=0.5 ib_rate16=0.25)"
within "worst c" "$log" edge_miss_max 24 24

# NO TANK
# A tank that does not oscillate gives no frequency, and the run stops.
log=$work/still.log
stub_deck "$work/still_stub.sp"
sed -i 's/0\.4\*sin/0*sin/' "$work/still_stub.sp"
run still_stub.sp still.log
status "no tank" 1 $?
absent "no tank" "$log" edge_miss_max

# AN OUTPUT MISSING
stub_deck "$work/missing.sp"
sed -i '/^Bqb /d; /^Rqb /d' "$work/missing.sp"
run missing.sp missing.log
status "qb missing" 1 $?
absent "qb missing" "$work/missing.log" edge_miss_max

echo "output_edges measure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
