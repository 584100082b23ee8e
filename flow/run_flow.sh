#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS AND KIT
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at $FLOW_HOME"
for tool in yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
for lib in $(sed -n 's/^export \(SLOW\|FAST\)_LIB_FILES = \$(LIBERTY)\///p' flow/config.mk); do
    [ -f "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$lib" ] || fail "no $lib in the kit"
done

# RUN FOLDER
# The flow writes its results where it is started, so it runs outside the repository. A run
# folder of our own making is removed at the end, after its reports are copied.
if [ $# -ge 1 ]; then
    run=$1
    own_run=0
    mkdir -p "$run" || fail "cannot make $run"
else
    run=$(mktemp -d /tmp/boxqlock-flow.XXXXXX) || fail "cannot make a run folder"
    own_run=1
fi
run=$(cd "$run" && pwd)
out=${SIGNOFF_DIR:-$run}
mkdir -p "$out"

# Yosys's abc hangs on a long TMPDIR. The flow's make must not take a caller's job server or
# flags either, because the flow's own NUM_CORES sets its threads.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

# FLOW
flow_make() {
    make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" BOXQLOCK_ROOT="$root" "$@"
}

begun=$(date +%s)
flow_make finish drc > "$out/flow.log" 2>&1
status=$?
wall=$(( $(date +%s) - begun ))
# times must run in this shell to see the flow's processes
times > "$out/flow.times"
cpu=$(tail -n 1 "$out/flow.times" | awk '{ split($1, user, "m"); split($2, kernel, "m")
    printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }')
echo "flow: $wall s wall, $cpu s CPU, in $run" >&2
if [ $status -ne 0 ]; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow stopped (exit $status); its log is $out/flow.log"
fi

# FIGURES
design=sky130hd/ctrl/base
reports=$run/reports/$design
logs=$run/logs/$design
results=$run/results/$design
python3 tools/flow_report.py --corners slow fast --clocks clk div_clk \
    --timing "$reports/6_corner_slack.rpt" \
    --router-log "$logs/5_2_route.log" --router-report "$reports/5_route_drc.rpt" \
    --drc "$reports/6_drc.lyrdb" --sdc "$results/6_final.sdc"
status=$?

if [ "$out" != "$run" ]; then
    mkdir -p "$out/reports" "$out/logs"
    cp "$reports"/*.rpt "$reports"/*.log "$reports/final_routing.webp.png" "$out/reports/" 2> /dev/null
    cp "$logs"/*.log "$out/logs/"
    cp "$results/6_final.sdc" "$out/"
fi
[ $own_run -eq 0 ] || rm -rf "$run"
exit $status
