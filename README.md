# boxqlock

boxqlock is a 4.000 GHz quadrature clock IP for SKY130 at 1.8 V. It gives I, Ib, Q and Qb to the samplers of a four-lane serial receiver. An integer-N sub-sampling PLL holds a direct bulk-coupled complementary LC QVCO against a 125 MHz reference at N = 32. A PFD-and-pump helper with a dead zone brings the frequency in and then drops out. A window comparator on vctrl keeps the loop off the flat top of the varactor curve, because the control logic steps the band when the sampling loop settles outside the window (`doc/logic.md`). The datasheet, `doc/datasheet.md`, gives its pins, modes, start-up and standby timing, registers and the electrical table at every corner.

```
ref 125 MHz --> refpath --smp, pulse--> sspd --hold--> sspump --+
                   |  \                   ^                     |
                   |   ref_fll            | cml (I, linear)     v
                   |     \                |                 loopfilter (R, C1, C2, preset)
     clk 62.5 MHz        fll <-- div32 <-- divider <-- outbuf I --> I, Ib          |
                   |   up_seen, dn_seen    (div4 to refpath)  ^                     |
                   v       +--------------> vctrl <-----------+---------------------+
                  ctrl (SystemVerilog) <-- seq_ok (outbuf Q)    |         |
                   ^                                            |         v
                   +---- vctrl_high, vctrl_low <----------------|--- vctrl_window (window on vctrl,
                                                                |    vmid + 0.18 (vdd - vmid) and 0.60 vmid)
     bank[5:0], enables, preset, standby, lock     qvco: core + 2 banks + 2 coils --> outbuf Q --> Q, Qb
```

## Results

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| range_low | at most 3.90 GHz | 3.438 | 3.265 | 3.611 | extracted, `bank` |
| range_high | at least 4.10 GHz | 4.204 | 4.103 | 4.310 | extracted, `bank` |
| band_overlap | at least 0.30 | 0.492 | 0.578 | 0.719 | extracted, `bank` |
| iq_error, 16 samples at tt | within 3 deg | -1.11 to +1.10 | | | extracted, `qvco`, read at the tanks (differential crossings), not at i and q |
| iq_sigma (own), 16 samples at tt | at most 1 deg | 0.63 | | | extracted, `qvco`, at the tanks |
| iq_mean (own), 16 samples at tt | within 0.5 deg | -0.12 | | | extracted, `qvco`, at the tanks |
| iq_error_out (own), 16 samples at tt | within 3 deg | -2.92 to +2.17 (open) | | | extracted, `qvco`, at i and q; the 16 samples of the CI run lie within ±3 deg, but other mismatch samples fail it, as the sigma of 1.50 deg implies |
| iq_sigma_out (own), 16 samples at tt | at most 1 deg | 1.50 (missed) | | | extracted, `qvco`, at i and q |
| jitter, 10 kHz to 100 MHz | at most 1.5 ps at tt | 0.248 ps | 0.244 | 0.259 | model estimate, extracted, `model` (bias term 0.019, 0.013 and 0.026 ps) |
| supply_jitter (stretch) | at most 3 ps | 2.04 ps | 1.27 | 4.95 (missed) | model, extracted, `model` |
| ref_spur, worst of three lock voltages | at most -40 dBc | -80.4 | -81.4 | -75.9 | extracted, `spur` |
| loop_bw, every band and lock voltage in the window | 3 to 8 MHz | 6.48 | 5.68 | 7.18 | model, extracted, `model` |
| phase_margin, every band and lock voltage in the window | at least 50 deg | 52.32 | 50.92 | 51.09 | model, extracted, `model` |
| fll_margin (own), the helper's loop | at least 45 deg | 60.0 | 65.9 | 53.8 | model, extracted, `model` |
| cold_start | at most 20 us | 17.17 | 17.46 | 18.60 | model with the Verilated ctrl, extracted, `model` |
| relock, at 125 C | at most 1000 ns | 238 | 250 | 224 | model, extracted, `model` at 125 C; from the model, whose QVCO has no frequency rise after enable; the extracted QVCO's frequency keeps rising for longer than this after each enable, which lengthens the relock |
| power, in lock | at most 36 mW at tt | 35.05 mW | | | extracted, `loop`, whole transistor loop |
| lock_start | at least 50 ps | 80.0 ps | 74.7 | 82.5 | extracted, `loop`, settling run |
| lock_tt and lock | at most 2 ps | 0.73 ps | 0.65 | 0.74 | extracted, `loop`, settling run |
| agreement | at most 20 % | 6.5 % | 13.6 | 5.5 | model against the settling run on the fitted Kvco, extracted, `loop` |
| transistor_count_min, _max (own) | 32 and 32 | 32 and 32 | 32 and 32 | 32 and 32 | extracted, `loop`, whole transistor loop |
| transistor_correction_ok (own) | 1 | 1 | 1 | 1 | extracted, `loop`, whole transistor loop |
| transistor_loop_share (own) | at least 0.5 | 0.89 | 0.82 | 0.86 | extracted, `loop`, whole transistor loop against the model |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 of 103 | | | RTL around the model, `logic` (five listed misses) |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus, `logic` |
| setup_slack, hold_slack | at least 0 ns | 0.674 and 0.121 ns | | | routed logic, worst of slow and fast, `flow` |
| route_violations, derate | 0, at least 5 % | 0 and 5.00 % | | | routed logic, `flow` |
| window_high_error, window_low_error (own) | within 20 mV | -3.2 and -0.8 | -15.6 and -9.6 | +10.1 and +8.9 | schematic, `vctrl_window` |
| the same at two crossings (own) | within 20 mV | | -5.4 and -1.8 at -40 C | +6.4 and +6.0 at 125 C, 1.71 V | schematic, `vctrl_window` |
| oxide_peak_v (own) | at most 1.95 V | 1.817 | 1.725 | 1.905 | extracted, `oxide` |
| body_forward_bias (own), at 125 C | at most 0.35 V | 0.186 | 0.158 | 0.235 | extracted, `qvco_start` at 125 C |
| standby_leak (own), at 125 C | at most 5 nA | 3.89 | 3.83 | 3.54 | extracted, `vctrl_leak` |
| detector_charge (own) | within 15 % | -1.8 % | -11.3 % | +10.7 % | schematic, `detector_gain` |
| startup_gain_ss (own) | at least 2 | | 2.49 | | extracted, `qvco_start` |
| toggle_swing (own) | at most 0.25 V | 0.05 | 0.08 | 0.05 | schematic, `outbuf_drive` |
| slope_regulation (own) | at most 15 % | 5.4 | 13.4 | 13.8 | schematic, `outbuf_slope` |
| output_edges_ss_cold (own), ss at -40 C and 1.71 V | 0 missed edges | | 0 | | whole top level, extracted, `output_edges` |
| reset_start_ss_cold (own), ss at -40 C and 1.71 V | at most 384 ns | | 330.2 | | whole top level, extracted, `reset_start` (tt, ss, ff and the other crossings run outside CI, `doc/bench_results.md`) |
| sequence_from_lag, _lead (own) | 1 | 1 and 1 | | | extracted, `qvco_seq` at tt (ss and ff run outside CI, `doc/bench_results.md`) |
| core_startup (qvco_core) | at least 2 | 3.09 | 2.55 | 3.79 | extracted core alone, `core_start` in `signoff/qvco_core.toml` |
| bank_steps (bank) | dnl_lsb at most 0.5 | 0.047 | 0.027 | 0.134 | extracted bank alone, `bank_steps` in `signoff/bank.toml` |

Every figure in the table comes from the whole sign-off run of `make check` by `.ci/run` on a clean clone of commit 82c8dd6 with an empty HOME (the CI run), with the QVCO core and the bank simulated from their drawn layouts, extracted (capacitance only, fingers merged). "extracted" marks a figure from a bench that includes the drawn blocks; the other blocks are schematics. The model's figures are the C++ loop model's, with parameters that the `model` bench measures from the blocks at the same corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise (`.noise` and the QVCO's impulse sensitivity function), not from a noisy simulation, and the reference's phase noise floor (-150 dBc/Hz) is an assumption. The loop figures come from the specification's two-run form (README section below). The datasheet's electrical table (`doc/datasheet.md`) is generated from the same run. `signoff/pending` lists every row that is missed, with its reason.

That run ended SIGNOFF OPEN: every row of the specification is met at tt, ss and ff, the logic's OpenROAD flow among them, and of the project's own rows only iq_sigma_out is missed (1.50 deg against 1.0), which stands in `signoff/pending`. iq_error_out is met by the run's 16 samples but stands open there too, since other mismatch samples fail it. The stretch row supply_jitter is printed with its figure and misses at ff. The drawn blocks' own configurations both ended SIGNOFF PASS, and the three planted faults of the top level were caught: the logic fault by logic_bench, the buffer's coupling fault by toggle_swing (0.32 V at tt) and the pump's tail fault by loop_bw (9.39 MHz at ff). The bank's layout fault (a bit drawn with three columns of units) is caught by LVS. The CI run took 36.2 minutes of wall time and 222.5 CPU minutes on 8 cores, over the project's budget of 30 and 180, and the loop bench at ff took 949 s of its 25 minutes, more than half. The new reset_start bench took 556 s at ss and -40 C, within half of its 30-minute limit. The earlier CI run of f713611 on the same kind of machine took 20.8 minutes and 126.6 CPU minutes, and unchanged benches have run up to 1.6 times slower since, so most of the overrun is this machine. On this machine the budget is not met and remains to be recovered (`doc/bench_results.md` gives every bench's time in the run of 2f65a79).

Other figures, from the earlier CI run of 2f65a79: within the window the model's bands have Kvco from 50.2 to 68.1 MHz/V at tt, 50.7 to 67.5 at ss and 54.6 to 68.8 at ff. The fit of the transistor QVCO reads code 13 with Kvco 65.1 MHz/V and a lock voltage of 0.94 V at tt (code 5, 65.9 MHz/V and 0.87 V at ss, code 24, 66.2 MHz/V and 1.00 V at ff). The transistor deck's free-running QVCO then reads 5.18, 5.36 and 3.04 MHz above N fref at that voltage, and the bench moves the whole transistor loop's start by that much on the fitted Kvco. range_high at ss has 1 MHz to spare, since the coupling shields of the QVCO core lowered its frequency by about 0.2 % (`doc/notes/qvco-iq-systematic.md`). The plots below come from the CI run of 82c8dd6 (`make plots`): the tuning curves from the `bank` bench at tt, ss and ff and the lock transient from the `loop` bench's settling run at tt, both with the drawn blocks extracted, and the phase noise by source at tt and the supply-induced jitter against ripple frequency from the model on the `model` bench's parameter files.

![Tuning curves](doc/plots/tuning.png)
![Lock transient](doc/plots/lock_tt.png)
![Phase noise by source](doc/plots/phase_noise_tt.png)
![Supply-induced jitter](doc/plots/supply_jitter.png)

## Commands

The tests, from a clean clone: builds the model, the logic and the measurement tools, runs their unit tests, prints `signoff/pending`, then runs the whole sign-off, whose verdicts end the log, and prints the run's time. `.ci/run` installs what it needs, calls this and prints the run's wall and CPU time.

The drawn blocks' configurations are short and run first, on every core. The top level then runs as many benches at once as three quarters of the cores, two at least (`SIGNOFF_JOBS`), and the loop and model benches each run two decks at once (`BENCH_JOBS`), so the simulations that run together stay near the number of cores. Both can be set on the command line.

    make check

One bench at one corner, printing its figures:

    make loop CORNER=tt
    make BENCH CORNER=ss

The `flow` bench takes the logic through the kit's OpenROAD flow in a temporary folder. By hand, `make flow` runs the same script without signoff, in a folder that it keeps (`doc/flow.md`):

    make flow FLOW_RUN=/tmp/boxqlock-flow
    make flow-plot FLOW_RUN=/tmp/boxqlock-flow    # doc/plots/layout_ctrl.png from the flow's own picture

`BENCH` is any bench of `signoff/boxqlock.toml`: `loop`, `model`, `logic`, `flow`, `qvco`, `bank`, `spur`, `qvco_start`, `qvco_seq`, `outbuf_drive`, `outbuf_slope`, `output_edges` and `reset_start` (both at -40 C, the temperature of their rows, at any corner), `detector_gain`, `vctrl_leak`, `oxide`, `vctrl_window`, and the block benches with no row (`bank_caps`, `outbuf_iq`, `divider_speed`, `refpath_edges`, `filter_preset`, `fll_deadzone`, `bias_op`).

Runs outside CI, whose results are recorded in `doc/bench_results.md`:

    make layout merged      # the drawn blocks' GDS from their scripts, and their merged extraction (part of make all)
    make layout-plots       # doc/plots/layout_*.png from the GDS (needs PYTHON_EXE with the klayout module)
    make crossings          # each block's shortest bench at the crossings of the ranges (bench/crossings.toml)
    make sequence_corners   # qvco_seq at ss and ff
    make reset_start_corners  # reset_start at tt, ss and ff at their own temperatures and at the four crossings
    make plots PLOT_LABEL="CI run of abc1234"         # doc/plots/ from the whole sign-off run in build/signoff/boxqlock (needs python3-matplotlib)
    make datasheet-table RUN="the CI run of abc1234"  # the electrical table of doc/datasheet.md from the same run

## Sign-off

The project needs the `signoff` command (with ngspice and the sky130A kit under `$PDK_ROOT`). `signoff run signoff/boxqlock.toml` runs every bench of the specification at the tt, ss and ff corners and holds each figure to the locked limits in `signoff/boxqlock.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names the parts of the specification that are not built yet.

## Drawn blocks

The QVCO core and the bank are drawn by `layout/qvco_core.tcl` and `layout/bank.tcl`, short Magic Tcl scripts that place the kit's device generators and wire them with explicit paths. `make layout` builds `build/layout/CELL.gds` and `.mag` from them; neither is committed. Each has a configuration of kind analog, `signoff/qvco_core.toml` and `signoff/bank.toml`, which runs DRC in the kit's KLayout deck and Magic's full rules, LVS against `ip/CELL.spice`, a capacitance-only extraction, and one row on the drawn block alone: `core_start` (the extracted core with its coils and kit MIMs standing for the bank at the corner's lowest band, startup_gain at least 2) and `bank_steps` (every code's differential capacitance at 4 GHz, dnl_lsb at most 0.5). `make check` runs both ahead of the top level's sign-off.

| Block | Size | Drawing |
|---|---|---|
| qvco_core | 178,550 um2, 935.3 x 190.9 um | one half core drawn once and placed four times, mirrored, so I and Q and both sides of every pair are mirror images; vss shields between the coupling pairs of the channel; each coupled NMOS in its own p-well and the varactors in p-wells held at vvb, inside deep n-well; each class-C PMOS in its own n-well |
| bank | 20,730 um2, 149.8 x 138.3 um | the p half mirrored into the n half; MIM units with their top plates on the tank |

The top level simulates each drawn block from `build/merged/CELL.spice`, which `make merged` writes from signoff's own extraction (`signoff extract`) with every MOS device's fingers merged into one instance with nf (`tools/merge_fingers.py`). Magic extracts one kit device a finger, 567 in the core and 154 in the bank, and the bank bench on that netlist ran several times slower. signoff matches the merged netlist against the schematic again in every run. The extracted core oscillates about 9 % below its schematic, from the taps' and tanks' wiring and the MIM bottom plates (`doc/notes/qvco-core-extracted-frequency.md`), so the core's fixed tank capacitors were taken out and the bands are judged on the extracted blocks only.

![QVCO core layout](doc/plots/layout_qvco_core.png)
![Bank layout](doc/plots/layout_bank.png)

## Closed-loop bench

`tools/loop_bench` is the script behind two command benches. With `--mode model` (bench `model`) it measures every block at the corner through `tools/model_params.py`, writes the model's parameter file and passes on what `build/boxqlock_model --params FILE` prints. signoff runs that bench again at 125 C for the relock row alone, and that run leaves out the noise and the supply and bias sensitivities. With `--mode loop` (bench `loop`) it measures what the model's phase step needs (the bands, the detector, the filter and the leakage) and closes the loop on transistors in the two runs that the specification allows. The decks are plain ngspice decks in `bench/`, and `tools/spicerun.py` runs them with the `.param` values of the corner and the fit. Run by hand, a deck needs the kit's models and the corner's `vdd` and `coil_q` ahead of it, as signoff supplies them.

The QVCO fit (`bench/loop_fit.sp`) runs the whole top level, `ip/boxqlock.spice`, with the sampling pump and the helper disabled. vctrl and C1 start at the fit voltage and then float on the filter's own capacitors, so the QVCO sees the loop's own vctrl node, pumps, buffers and dividers. Both cores start from a short charge kick across their taps, Q a quarter period after I, as in the QVCO benches, and the period is read on the taps over twelve cycles up to 11 ns. Two points run at once at the code that the block measurement's bands pick: vmid, and the lock voltage that the bands' Kvco predicts. They give the fitted Kvco and lock voltage. Only when that lock voltage lies more than 0.3 V from vmid does a second pair run at the nearest code. The fit starts as soon as the bands are measured, and both runs below start as soon as it ends, beside the rest of the block measurements.

The settling run (`bench/loop_settle.sp`, top level `bench/behav/boxqlock_settle.spice`) replaces the QVCO and the dividers by the fitted behavioural model and keeps every other block of the I path and the disabled helper as transistors. The behavioural QVCO draws nothing from vctrl, so a kit MIM capacitor stands there for the QVCO's control input. `bench/behav/varactor_load.sp` measures that input's capacitance at 1 GHz, as the model's filter bench reads C2, at the fit's code and lock voltage, together with two kit MIM squares from which the bench sizes the capacitor at the corner. The first reference edge comes at 50 ns, once the output buffer's delay has settled. The run starts with the CML crossing about 80 ps from the sampling instant and follows the first edge for 410 ns, since the filter's zero leaves a tail of a few ps that takes some 300 ns to settle at ff (`doc/notes/loop-settle-tail.md`).

The transistor run (`bench/loop_transistor.sp`) is the whole top level. A first run of the same deck up to 20 ns at the fitted lock voltage reads the QVCO's free-running frequency, and the ten-cycle run starts at the lock voltage moved by that offset over the fitted Kvco. After 20 ns the deck's control block reads the free-running frequency again over the last 5.5 ns (`transistor_free_offset_mhz`), places the first reference edge 30 ps from the predicted lock against the running QVCO, and the run goes on for ten reference cycles and 1.5 ns. In ngspice's HSPICE-compatible mode (`ngbehavior=hsa`, as the kit's ngspice `spinit` and signoff's `.spiceinit` set it) the whole macro's operating point at ff is found only from a held start, which is how this deck begins: vctrl and C1 at the lock voltage, and the tanks, the taps and each buffer's vg, pk, vm and cmx at their running means, the levels that the fit point nearer lock settled to (both sides of each pair at their common mean), set by `.ic`, with the sampler on, the sampling pump off until 0.1 ns and the reference held low, and `.options klu rshunt=1e12 abstol=1e-10`. The class-C gates, the tails and the buffers' pair inputs are left free, since holding them too left the ff operating point unsolved. Without the held start, or without the 1 Tohm shunt on every node (`rshunt`, under 13 nA in all), gmin and source stepping failed at ff. Even from the held start the operating point there sits on a knife edge, which small changes of the start or of the circuit have tipped either way (`doc/notes/loop-ff-operating-point.md`, `doc/notes/bias-buffer-line-convergence.md`).

The fit, the settling run and the transistor run step at 10 ps, 25 steps a VCO period. Trapezoidal steps slow a transistor tank by about 21 MHz there, against 5 MHz at the 5 ps of the block benches, and the fit and the transistor run share that error, so the transistor run starts at the lock voltage of its own numerics (`doc/notes/loop-cpu.md`).

| Figure | Run | Meaning |
|---|---|---|
| `start_error_ps` | settling | phase error at the first reference edge, against the settled delay |
| `hold_ps` | settling | largest change of the delay from a reference edge to the next I edge over the last ten reference cycles |
| `power_mw` | transistor | supply power over the last ten cycles |
| `transistor_count_min`, `transistor_count_max` | transistor | I edges in each of the ten reference cycles, counted in windows that start half a VCO period from the settled delay, so that an edge near a reference edge is not read as a slip |
| `transistor_correction_ok` | transistor | 1 when the error against the settling run's delay is smaller at the last reference edge than at the first |
| `transistor_loop_share` | transistor and model | the run's error at the last reference edge less the first error carried on by the free-running drift measured before the first edge, as a share of the model's correction of the same first error over the same ten cycles |
| `agreement_pct` | settling and model | see below |

`agreement_pct` compares the model with transistors on a phase step. The model runs its phase-step response (`build/boxqlock_model --params FILE --step PS --cycles K --kvco KV --vlock V`) from PS, the settling run's signed error at its first reference edge, for as many cycles as the run has, on the fit's Kvco and lock voltage, so that both loops tune the same QVCO. The run's error at each reference edge is the delay to the next I edge minus the settled delay, which is the mean over the last eleven edges. `agreement_pct` is the largest difference between the two trajectories over the whole settling run, as a percentage of the run's error at its first edge.

## Layout of the tree

| Folder | Contents |
|---|---|
| `layout/` | the Magic Tcl scripts of the two drawn blocks |
| `ip/` | one hand-written subcircuit a leaf, plus the hand-written levels above: `qvco.spice` (core, banks, coils) and `boxqlock.spice` (the top level) |
| `rtl/` | `ctrl.sv`, the control logic (`doc/logic.md` describes it) |
| `flow/` | the configuration, SDC and script that take `ctrl.sv` through the kit's OpenROAD flow (`doc/flow.md`) |
| `model/` | the C++ event-driven loop model around the Verilated ctrl (`model/README.md` gives its equations) |
| `bench/` | ngspice decks of the block benches and the loop runs; `bench/model/` holds the block measurements for the model, `bench/behav/` the settling run's top level, `bench/logic/` the logic's self-checking bench, `bench/crossings.toml` the crossings |
| `tools/` | `loop_bench` (the `loop` and `model` benches), `model_params.py` and `spicerun.py` (block measurements and the deck runner), `loopmeas` (C++ measurement of crossings, phase, drift, power and the model comparison), `plots.py`, `datasheet_table.py` (the datasheet's electrical table from a run's report, with the words of `doc/table_notes.toml` and the rows that `signoff/pending` holds open) |
| `tests/` | unit tests of every measurement and of the model, the logic's reset test, the planted faults in `tests/faults/`, and their inputs in `tests/cases/` |
| `doc/` | the datasheet, the words that its electrical table adds to rows (`table_notes.toml`), the design review table, the block bench results, the plots and the notes on design failures |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `mk/` | each part's make rules, included by the Makefile |
