# Logic flow

ctrl goes from `rtl/ctrl.sv` to a routed and filled sky130hd block through the kit's stock OpenROAD-flow-scripts, installed at `$FLOW_HOME`. `flow/run_flow.sh` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish drc` in a run folder outside the repository, and `tools/flow_report.py` then reads the four figures from the flow's own reports. The flow itself is not changed. Our settings are in `flow/config.mk`, the constraints in `flow/ctrl.sdc`, and the per-corner timing report comes from `flow/corner_slack.tcl`, which the flow runs at the end of its final report step (POST_FINAL_REPORT_TCL).

The `flow` bench of `signoff/boxqlock.toml` runs the script with no argument, in a folder under /tmp that is removed once its reports and logs are copied to the bench's own folder. `make flow FLOW_RUN=DIR` runs it by hand and keeps DIR.

## Settings

| Variable | Value | Reason |
|---|---|---|
| PLATFORM | sky130hd | |
| SYNTH_HDL_FRONTEND | slang | read_slang, built into Yosys, reads the SystemVerilog as written |
| SYNTH_ARGS | -noabc | the stock abc script makes slow ripple adders on sky130hd |
| CORNERS | slow fast | ss_100C_1v60 and ff_n40C_1v95 from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some room at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | 30 % and 50 % both routed but took longer |
| NUM_CORES | 2 | |
| OR_SEED | 42 | the flow's only seed, fixed |
| USE_FILL | 1 | |

Yosys's abc hangs when TMPDIR is long, so the script sets TMPDIR=/tmp.

## Clocks and crossings

| Clock | Port | Period | Note |
|---|---|---|---|
| clk | clk | 16.0 ns | 62.5 MHz, half the reference |
| div_clk | div_clk | 7.2 ns | div32 of the QVCO, 125 MHz in lock and 135 MHz at the top of the ff range (4.32 GHz) |

The two clocks are asynchronous, and the SDC cuts every path between them with set_clock_groups. This holds because every crossing of the RTL goes through a synchroniser:

- The snapshot request (req_q) enters the div_clk domain through req_meta_q on the falling edge and req_sync_q on the rising edge.
- The acknowledge (ack_q) and the heartbeat (beat_q) cross through two flops each (in_meta_q, in_sync_q and beat_meta_q, beat_sync_q).
- The Gray count (gray_q) is read by clk only after the synchronised acknowledge has returned, so it has been stable for at least two clk cycles.
- The level of div_clk sampled at a request (snap_level_q) is used at the earliest two clk cycles later, with the answer.
- rst_n is released into each domain through its own two-flop reset synchroniser. The clk domain's was added for the flow (`doc/notes/ctrl-reset-release.md`). The SDC cuts rst_n itself, which drives only the synchronisers' clear pins, and the synchronisers' outputs are timed as recovery and removal checks.

The other inputs and all outputs have 3.2 ns (20 %) of delay against clk and the outputs carry 20 fF. The asynchronous inputs (up_seen, dn_seen, seq_ok, standby, vctrl_high, vctrl_low) enter through in_meta_q, and timing them against clk only adds margin. lock is the AND of lock_q and the div_clk domain's alive_q, so only its clk part is timed.

## Derate

The SDC sets `set_timing_derate -early 0.95` and `-late 1.05` for the whole design, which covers cell and net delays on clock and data paths. The flow carries it in every stage's SDC, and the bench reads it back from the flow's `results/.../6_final.sdc`. derate_pct is the smallest margin from 1 over early and late, and the bench fails if either side does not cover cell and net delays on both paths and edges.

That the flow applies it was checked once on 6_final.odb of run1: the worst slow-corner setup slack read 0.53 ns with the derate and 1.31 ns with both sides set to 1.0.

## Figures

| Figure | Source | Rule |
|---|---|---|
| setup_slack_ns | `reports/.../6_corner_slack.rpt` | worst endpoint of every path group, worst of slow and fast |
| hold_slack_ns | the same report | as setup |
| route_violations | `logs/.../5_2_route.log`, `reports/.../5_route_drc.rpt`, `reports/.../6_drc.lyrdb` | the router's last count, which must match its report, plus the items of the flow's KLayout DRC |
| derate_pct | `results/.../6_final.sdc` | smallest margin over early and late |

A missing report or section, a path group missing for either clock, a line that does not parse, or a slack that does not equal its required and arrival times fails the bench with no figure. `tests/test_flow_report.sh` checks the parser on excerpts in `tests/cases/flow/`.

## Results

The figures below come from `signoff sim signoff/boxqlock.toml flow --corner tt` at commit c555608, run with HOME set to an empty folder (run folder /work/runs/wt_flow/flow_bench). Two runs by hand at the same settings, /work/runs/wt_flow/run4 and `make flow` at commit a8e36c9 (/work/runs/wt_flow/run5), gave the same figures and the same router iterations. The figures come from the routed layout with parasitics that the flow extracted with OpenRCX.

| Row | Limit | Figure | Where |
|---|---|---|---|
| setup_slack | at least 0 ns | 0.747 ns | slow, clk, win_count_q[5] |
| hold_slack | at least 0 ns | 0.127 ns | fast, removal of in_meta_q[4] from clk_rst_n_q |
| route_violations | 0 | 0 | router 0, KLayout DRC 0 |
| derate | at least 5 % | 5.00 % | early 0.95, late 1.05 |

The worst setup path runs from the lock window register through the sequencer's next-state logic to the count window's registers, 16.0 ns of arrival against 16.75 ns required at the slow corner. The fast corner's setup slack is 11.3 ns, and the worst hold slack at the slow corner is 0.295 ns. The block is 230.7 um square, with 2,500 cells (301 flops) that cover 46 % of the core. The router started from 1,376 violations and ended clean after its eighth pass, then added one antenna diode and routed again.

The run took 524 s of wall time and 747 s of CPU time with NUM_CORES = 2, on the 8-core machine with a load near 9 from other work, against the bench's limit of 20 minutes. The two runs by hand took 498 s and 468 s of wall time and 714 s and 703 s of CPU time. Detailed routing is about two thirds of it and the KLayout DRC 31 s. The plan gave this bench 15 minutes, whose half (450 s) the flow on two cores does not keep, so the bench has 20. Two scratch runs of the flow at 2d6afa7 tried to shorten it. A place density of 0.45 instead of 0.60 took 482 s (routing 219 s against 248 s), and NUM_CORES = 4 took 403 s but routed differently (setup slack 0.696 ns), because the detailed router's result depends on its thread count. Neither was kept, and NUM_CORES stays at 2 so that the figures do not depend on the machine (/work/runs/flowexp1 and flowexp2).

![Routed ctrl](plots/layout_ctrl.png)

The picture is the flow's own `final_routing` image of run4, reduced by `make flow-plot` (`flow/route_png.py`).

## Not run

The flow's `make lvs` fails as installed on sky130hd, because its KLayout deck cannot read a resistor in the cells' CDL. It is not run, so the routed block has no LVS. The bench reads the detailed router's result and the flow's own KLayout DRC (`make drc`) instead. The flow's equivalence check (EQUIVALENCE_CHECK) is not run either.
