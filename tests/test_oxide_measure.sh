#!/usr/bin/env bash
# Known answers for the oxide deck's measurement, run on a stub QVCO of known voltages.
set -u
cd "$(dirname "$0")/.."
. tests/deck_checks.sh

STUB=tests/cases/oxide/stub.sp
BENCH=bench/oxide.sp

# DECK FROM THE STUB AND THE BENCH
# The stub's netlist with its parameters changed, then the bench's own control block.
deck() {
    local out=$1
    shift
    {
        cat "$STUB"
        for p in "$@"; do echo ".param $p"; done
        sed -n '/^\.control/,/^\.endc/p' "$BENCH"
        echo ".end"
    } > "$out"
}

# VARACTOR GATE HIGHEST
# 1.0 V + 0.9 V sin against the varactors' p-well at 0.2 V is 1.7 V (1.9 V against vss), at both
# codes, so code 0 keeps it. The plate reads 1.2 V at code 63 only, and vdd against the 0.5 V
# nets 1.3 V.
deck "$work/varactor.sp"
run varactor.sp "$work/varactor.log"
status "varactor highest" 0 $?
within "varactor highest" "$work/varactor.log" oxide_peak_v 1.69 1.71
within "varactor highest" "$work/varactor.log" oxide_varactor_v 1.69 1.71
within "varactor highest" "$work/varactor.log" oxide_peak_group 1 1
within "varactor highest" "$work/varactor.log" oxide_peak_code 0 0
within "varactor highest" "$work/varactor.log" oxide_bank_switch_v 1.18 1.21
within "varactor highest" "$work/varactor.log" oxide_switch_v 1.29 1.31

# BANK PLATE HIGHEST
# The same readings the other way round: the plate 1.6 V at code 63 over the gate's 1.3 V.
deck "$work/plate.sp" vg_amp=0.5 plate_amp=1.6
run plate.sp "$work/plate.log"
status "plate highest" 0 $?
within "plate highest" "$work/plate.log" oxide_peak_v 1.58 1.61
within "plate highest" "$work/plate.log" oxide_varactor_v 1.29 1.31
within "plate highest" "$work/plate.log" oxide_peak_group 6 6
within "plate highest" "$work/plate.log" oxide_peak_code 63 63

# GATE BELOW AND ABOVE ITS SOURCE
deck "$work/below.sp" pg_dc=0 cs_dc=1.75
run below.sp "$work/below.log"
within "pmos gate below its source" "$work/below.log" oxide_pmos_v 1.74 1.76
deck "$work/above.sp" pg_dc=1.75 cs_dc=0
run above.sp "$work/above.log"
within "pmos gate above its source" "$work/above.log" oxide_pmos_v 1.74 1.76
within "pmos gate above its source" "$work/above.log" oxide_peak_v 1.74 1.76

# PEAK STILL MOVING
# 0.5 mV/ns on the varactor gate moves the peak 10 mV in the last 20 ns.
deck "$work/moving.sp" ramp=0.5e6
run moving.sp "$work/moving.log"
status "peak still moving" 1 $?
absent "peak still moving" "$work/moving.log" oxide_peak_v

# A NET MISSING
sed '/^\.subckt bank_q/,/^\.ends/{/^Vhold/d}' "$STUB" > "$work/stub_missing.sp"
STUB="$work/stub_missing.sp" deck "$work/missing.sp"
run missing.sp "$work/missing.log"
status "hold net missing" 1 $?
absent "hold net missing" "$work/missing.log" oxide_peak_v

# NO OSCILLATION
deck "$work/still.sp" swing=0
run still.sp "$work/still.log"
status "no oscillation" 1 $?
absent "no oscillation" "$work/still.log" oxide_peak_v

# QVCO_START: VARACTOR OXIDE AT START-UP
# The bench's own lines, from its VARACTOR OXIDE label to the print, on a stub of twelve gates.
START=bench/qvco_start.sp
START_STUB=tests/cases/oxide/start_stub.sp
start_deck() {
    local out=$1 stub=$2
    shift 2
    {
        cat "$stub"
        for p in "$@"; do echo ".param $p"; done
        echo ".control"
        echo "run"
        sed -n '/^\* VARACTOR OXIDE/,/^print varactor_oxide_max_v/p' "$START"
        echo ".endc"
        echo ".end"
    } > "$out"
}

# Gate to body 1.7 V on the last unit, then on the first (1.9 V against vss)
start_deck "$work/start_last.sp" "$START_STUB"
run start_last.sp "$work/start_last.log"
status "start-up, last unit" 0 $?
within "start-up, last unit" "$work/start_last.log" varactor_oxide_max_v 1.69 1.71
start_deck "$work/start_first.sp" "$START_STUB" high_unit=0
run start_first.sp "$work/start_first.log"
within "start-up, first unit" "$work/start_first.log" varactor_oxide_max_v 1.69 1.71

# Gate to channel above gate to body: a gate at -1.3 V is 1.7 V from vctrl at 0.40 V and 1.5 V
# from the p-well
start_deck "$work/start_channel.sp" "$START_STUB" high_amp=0.5 low_unit=5 low_dc=-1.3
run start_channel.sp "$work/start_channel.log"
within "start-up, gate below vctrl" "$work/start_channel.log" varactor_oxide_max_v 1.69 1.71

# A gate missing
sed '/^Bvg2_qp /d' "$START_STUB" > "$work/start_stub_missing.sp"
start_deck "$work/start_missing.sp" "$work/start_stub_missing.sp"
run start_missing.sp "$work/start_missing.log"
status "start-up, gate missing" 1 $?
absent "start-up, gate missing" "$work/start_missing.log" varactor_oxide_max_v

echo "oxide measurement: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
