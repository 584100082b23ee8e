#!/usr/bin/env bash
# Known answers for the measurement blocks of detector_gain and spur, run on synthetic circuits.
set -u
cd "$(dirname "$0")/.."
. tests/deck_checks.sh

# DECK FROM A CASE AND A BENCH
# The case's netlist, then the bench's own control block, so the test runs the
# bench's measurement and not a copy of it.
deck() {
    local case=$1 bench=$2 out=$3
    shift 3
    {
        sed '/^\.tran/d' "$case" | sed -n '1,$p'
        for p in "$@"; do echo ".param $p"; done
        grep '^\.tran' "$case"
        sed -n '/^\.control/,/^\.endc/p' "$bench"
        echo ".end"
    } > "$out"
}

DG=bench/detector_gain.sp
CASES=tests/cases/detector

# SINE OF KNOWN SLOPE
# 60 fC/rad read with a 20 deg central difference is 2% low.
deck $CASES/chain_sine.sp $DG "$work/sine.sp"
run sine.sp "$work/sine.log"
status "sine" 0 $?
within "sine" "$work/sine.log" charge_per_rad_fc 58.0 60.5
within "sine" "$work/sine.log" lock_phase_deg -8.0 -7.0
within "sine" "$work/sine.log" r_filter_kohm 12.95 13.05
within "sine" "$work/sine.log" q_design_fc 61.3 61.7

# The lock phase on the other side of the middle
deck $CASES/chain_sine.sp $DG "$work/sine_late.sp" lock=12
run sine_late.sp "$work/sine_late.log"
within "sine, late lock" "$work/sine_late.log" lock_phase_deg 11.5 12.5
within "sine, late lock" "$work/sine_late.log" charge_per_rad_fc 58.0 60.5

# Swapped sign: only a falling crossing, which the loop can't lock on
deck $CASES/chain_sine.sp $DG "$work/falling.sp" amp=-60
run falling.sp "$work/falling.log"
status "falling crossing" 1 $?

# TWO RISING CROSSINGS, THE NEARER ONE ON EITHER SIDE
deck $CASES/chain_charges.sp $DG "$work/right.sp" q1=-5 q2=10 q3=-1 q4=4 q5=20
run right.sp "$work/right.log"
within "nearer crossing right" "$work/right.log" lock_phase_deg -6.1 -5.9
deck $CASES/chain_charges.sp $DG "$work/left.sp" q1=-20 q2=-4 q3=1 q4=-10 q5=5
run left.sp "$work/left.log"
within "nearer crossing left" "$work/left.log" lock_phase_deg -14.1 -13.9

# NO CROSSING
deck $CASES/chain_charges.sp $DG "$work/none.sp" q1=5 q2=10 q3=15 q4=20 q5=25
run none.sp "$work/none.log"
status "no crossing" 1 $?

SP=bench/spur.sp

# SPUR OF A KNOWN RIPPLE
# 80 MHz/V and 1 mV at 125 MHz give 20 log10(80e6 * 1e-3 / 250e6) = -69.9 dBc
# at every lock voltage.
deck $CASES/spur_ripple.sp $SP "$work/spur.sp"
run spur.sp "$work/spur.log"
status "spur" 0 $?
within "spur" "$work/spur.log" kvco_mid_mhz_v 79 81
within "spur" "$work/spur.log" lock_phase_mid_deg -8.0 -7.0
within "spur" "$work/spur.log" z125_mid_kohm 3.29 3.31
within "spur" "$work/spur.log" v125_mid_mv 0.98 1.02
within "spur" "$work/spur.log" ref_spur_low_dbc -70.1 -69.7
within "spur" "$work/spur.log" ref_spur_high_dbc -70.1 -69.7
within "spur" "$work/spur.log" ref_spur_dbc -70.1 -69.7
within "spur" "$work/spur.log" lock_phase_spread_deg 0 0.05

# The lock voltages: 0.49 V, vmid and vmid + 0.18 (vdd - vmid) + 0.02 V
within "spur" "$work/spur.log" vlock_low_v 0.489 0.491
within "spur" "$work/spur.log" vlock_mid_v 0.849 0.851
within "spur" "$work/spur.log" vlock_high_v 1.040 1.042
deck $CASES/spur_ripple.sp $SP "$work/spur_vmid.sp" vmid=0.80 vdd=1.71
run spur_vmid.sp "$work/spur_vmid.log"
within "spur, other vmid" "$work/spur_vmid.log" vlock_mid_v 0.799 0.801
within "spur, other vmid" "$work/spur_vmid.log" vlock_high_v 0.983 0.985

# Twice the ripple
deck $CASES/spur_ripple.sp $SP "$work/spur2.sp" ripple=2m
run spur2.sp "$work/spur2.log"
within "spur, 2 mV" "$work/spur2.log" v125_mid_mv 1.96 2.04
within "spur, 2 mV" "$work/spur2.log" ref_spur_dbc -64.1 -63.7

# The worst lock voltage, at either end
deck $CASES/spur_ripple.sp $SP "$work/spur_low2.sp" ripple_low=2m
run spur_low2.sp "$work/spur_low2.log"
within "spur, worst low" "$work/spur_low2.log" ref_spur_dbc -64.1 -63.7
within "spur, worst low" "$work/spur_low2.log" ref_spur_high_dbc -70.1 -69.7
within "spur, worst low" "$work/spur_low2.log" vlock_worst_v 0.489 0.491
deck $CASES/spur_ripple.sp $SP "$work/spur_high2.sp" ripple_high=2m
run spur_high2.sp "$work/spur_high2.log"
within "spur, worst high" "$work/spur_high2.log" ref_spur_dbc -64.1 -63.7
within "spur, worst high" "$work/spur_high2.log" ref_spur_low_dbc -70.1 -69.7
within "spur, worst high" "$work/spur_high2.log" vlock_worst_v 1.040 1.042

# A lock phase 5 deg earlier at the lower edge
deck $CASES/spur_ripple.sp $SP "$work/spur_phase.sp" lock_low=-12.5
run spur_phase.sp "$work/spur_phase.log"
within "spur, phase spread" "$work/spur_phase.log" lock_phase_low_deg -13.0 -12.0
within "spur, phase spread" "$work/spur_phase.log" lock_phase_spread_deg 4.8 5.3

# A code 10% below 4 GHz: Kvco scales by (4.0 / 3.6)^3
deck $CASES/spur_ripple.sp $SP "$work/spur_low.sp" f_low=3.596g f_high=3.604g
run spur_low.sp "$work/spur_low.log"
within "spur, low code" "$work/spur_low.log" kvco_mid_mhz_v 108.5 110.9

# Falling crossing only
deck $CASES/spur_ripple.sp $SP "$work/spur_falling.sp" amp=-60
run spur_falling.sp "$work/spur_falling.log"
status "spur, falling crossing" 1 $?

# No crossing at the upper edge alone
deck $CASES/spur_ripple.sp $SP "$work/spur_far.sp" lock_high=30
run spur_far.sp "$work/spur_far.log"
status "spur, no crossing at the upper edge" 1 $?
absent "spur, no crossing at the upper edge" "$work/spur_far.log" ref_spur_dbc

# No oscillation on one copy, at every lock voltage and at the upper edge alone
for case in "f_high=0 f_high_high=0" "f_high_high=0"; do
    deck $CASES/spur_ripple.sp $SP "$work/spur_dead.sp" $case
    run spur_dead.sp "$work/spur_dead.log"
    status "spur, dead oscillator ($case)" 1 $?
    absent "spur, dead oscillator ($case)" "$work/spur_dead.log" ref_spur_dbc
done

echo "detector measurement: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
