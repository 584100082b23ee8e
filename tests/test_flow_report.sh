#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
CASES=tests/cases/flow

# report NAME WANT_STATUS PATTERN [FILE=CASE ...]
# Runs the parser on the good set of reports with some of them swapped. A run that must fail
# must also print no figure.
report() {
    local name=$1 want_status=$2 want_text=$3
    shift 3
    local timing=timing.rpt router_log=route.log router_report=route_drc.rpt drc=drc.lyrdb sdc=final.sdc
    local change
    for change in "$@"; do
        local "${change%%=*}=${change#*=}"
    done
    local output status
    output=$(python3 tools/flow_report.py --corners slow fast --clocks clk div_clk \
        --timing "$CASES/$timing" --router-log "$CASES/$router_log" --router-report "$CASES/$router_report" \
        --drc "$CASES/$drc" --sdc "$CASES/$sdc" 2>&1)
    status=$?
    if [ "$status" -eq "$want_status" ] && grep -Eq -- "$want_text" <<<"$output" &&
        { [ "$want_status" -eq 0 ] || ! grep -Eq '^[a-z_]+ = ' <<<"$output"; }; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAILED: $name (status $status): $output"
    fi
}

# KNOWN ANSWERS
report "setup at slow" 0 "^setup_slack_ns = 0.532$"
report "hold at fast" 0 "^hold_slack_ns = 0.164$"
report "clean route" 0 "^route_violations = 0$"
report "derate" 0 "^derate_pct = 5.00$"
report "setup at fast, fast sections first" 0 "^setup_slack_ns = 0.412$" timing=timing_fast_worst.rpt
report "hold at slow, fast sections first" 0 "^hold_slack_ns = 0.101$" timing=timing_fast_worst.rpt
report "negative setup slack" 0 "^setup_slack_ns = -0.214$" timing=timing_violated.rpt
report "router and DRC add up" 0 "^route_violations = 5$" \
    router_log=route_three.log router_report=route_drc_three.rpt drc=drc_two.lyrdb
report "smallest derate of split lines" 0 "^derate_pct = 3.00$" sdc=sdc_split.sdc

# INPUTS THAT MUST FAIL
report "missing hold section" 1 "no hold section for corner fast" timing=timing_no_fast_hold.rpt
report "missing clock group" 1 "no path group for div_clk" timing=timing_no_div_clk.rpt
report "garbled slack" 1 "unreadable line" timing=timing_garbled.rpt
report "slack against its delays" 1 "does not match its delays" timing=timing_sign.rpt
report "missing timing report" 1 "no tests/cases/flow/no_such_file" timing=no_such_file
report "router did not finish" 1 "did not finish" router_log=route_unfinished.log
report "router report against its log" 1 "lists 3 violations and the router's log 0" router_report=route_drc_three.rpt
report "truncated DRC database" 1 "drc_truncated.lyrdb" drc=drc_truncated.lyrdb
report "no late derate" 1 "no late derate" sdc=sdc_early_only.sdc
report "cell delays alone" 1 "no early derate for 4 of the 8" sdc=sdc_cell_only.sdc
report "garbled derate" 1 "unreadable derate" sdc=sdc_garbled.sdc

echo "flow_report: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
