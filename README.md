# boxqlock

boxqlock is a 4.000 GHz quadrature clock IP for SKY130 at 1.8 V. It gives I, Ib, Q and Qb to the samplers of a four-lane serial receiver. An integer-N sub-sampling PLL holds a direct bulk-coupled complementary LC QVCO against a 125 MHz reference at N = 32. A PFD-and-pump helper with a dead zone brings the frequency in and then drops out.

```
ref 125 MHz --> refpath --smp, pulse--> sspd --hold--> sspump --+
                   |  \                   ^                     |
                   |   ref_fll            | cml (I, linear)     v
                   |     \                |                 loopfilter (R, C1, C2, preset)
     clk 62.5 MHz        fll <-- div32 <-- divider <-- outbuf I --> I, Ib          |
                   |   up_seen, dn_seen    (div4 to refpath)  ^                     |
                   v       +--------------> vctrl <-----------+---------------------+
                  ctrl (SystemVerilog) <-- seq_ok (outbuf Q)    |
     bank[5:0], enables, preset, standby, lock     qvco: core + 2 banks + 2 coils --> outbuf Q --> Q, Qb
```

## Results

Every figure below comes from the whole sign-off run of `make check` on a clean clone of commit dd7a1c4 (the CI run), on the schematic: no block is drawn yet. The model's figures are the C++ loop model's, with parameters that the `model` bench measures from the blocks at the same corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise (`.noise` and the QVCO's impulse sensitivity function), not from a noisy simulation, and the reference's phase noise floor (-150 dBc/Hz) is an assumption. The loop figures come from the specification's two-run form (README section below). `signoff/pending` lists every row that is missed, with its reason.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| range_low | at most 3.90 GHz | 3.563 | 3.361 | 3.786 | schematic, `bank` (the row asks the extracted bank) |
| range_high | at least 4.10 GHz | 4.595 | 4.447 | 4.752 | schematic, `bank` |
| band_overlap | at least 0.30 | 0.588 | 0.545 | 0.651 | schematic, `bank` |
| iq_error, 16 samples at tt | within 3 deg | -1.05 to +1.09 | | | schematic, `qvco`, at the tanks |
| iq_error_out (own), 16 samples at tt | within 3 deg | -3.72 to +7.49, 5 outside (missed) | | | schematic, `qvco`, at i and q |
| jitter, 10 kHz to 100 MHz | at most 1.5 ps at tt | 0.247 ps | | | model estimate, `model` |
| supply_jitter (stretch) | at most 3 ps | 2.45 ps | 0.53 | 5.01 (missed) | model, `model` |
| ref_spur | at most -40 dBc | -81.2 | -83.6 | -74.4 | schematic, `spur` |
| loop_bw, worst band | 3 to 8 MHz | 3.29 | 5.78 | 6.55 | model, `model` |
| phase_margin, worst band | at least 50 deg | 56.5 | 53.5 | 56.2 | model, `model` |
| fll_margin (own), the helper's loop | at least 45 deg | 54.7 | 67.4 | 49.6 | model, `model` (not a row in that run; the same figures, judged by `signoff sim` at ff) |
| cold_start | at most 20 us | 15.8 | 15.0 | 17.5 | model with the Verilated ctrl, `model` |
| relock, at 125 C | at most 1000 ns | 342 | 282 | 232 | model, `model` at 125 C |
| power, in lock | at most 36 mW at tt | 33.6 mW | | | schematic, `loop`, whole transistor loop |
| lock_start | at least 50 ps | 70.7 ps | 96.0 | 78.7 | schematic, `loop`, settling run |
| lock_tt and lock | at most 2 ps | 0.80 ps | 0.73 | 1.00 | schematic, `loop`, settling run |
| agreement | at most 20 % | 6.5 % | 32.5 (missed) | 6.8 | model against the settling run, `loop` |
| transistor_count_min, _max (own) | 32 and 32 | 32 and 32 | 32 and 32 | 32 and 32 | schematic, `loop`, whole transistor loop |
| transistor_correction_ok (own) | 1 | 1 (+46.4 to -16.1 ps) | 1 (+39.8 to -22.1) | 1 (+49.3 to -9.2) | schematic, `loop`, whole transistor loop |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 of 25 | | | RTL around the model, `logic` |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus, `logic` |
| setup_slack, hold_slack, route_violations, derate | | not built | | | |
| standby_leak (own), at 125 C | at most 5 nA | 2.03 | 1.94 | 2.61 | schematic, `vctrl_leak` |
| detector_charge (own) | within 15 % | -0.9 % | -8.3 % | +10.7 % | schematic, `detector_gain` |
| startup_gain_ss (own) | at least 2 | | 2.14 | | schematic, `qvco_start` |
| toggle_swing (own) | at most 0.25 V | 0.06 | 0.13 | 0.05 | schematic, `outbuf_drive` |
| slope_regulation (own) | at most 15 % | 5.5 | 12.8 | 12.0 | schematic, `outbuf_slope` |
| sequence_from_lag, _lead (own) | 1 | 1 and 1 | 1 and 1 | 1 and 1 | schematic, `qvco_seq` (ss and ff by `make sequence_corners` on d127a27, the present core) |

Other figures of that run: the sampler and pump give 7.80, 6.06 and 10.15 uA/rad in the model at tt, ss and ff; the model's bands have Kvco from 33.2 to 64.6 MHz/V at tt at their lock voltages; the fit of the transistor QVCO reads code 31 at 3.9970 GHz at vmid with Kvco 67.5 MHz/V and a lock voltage of 0.89 V at tt, with the 10 ps steps of the loop's runs. All three planted faults are caught: the logic fault by logic_bench (one failure), the buffer's coupling fault by toggle_swing (0.40 V at ss), and the pump's tail fault by loop_bw (8.87 MHz at ff). The CI run took 25.3 minutes and 171.1 CPU minutes on 8 cores (spec 1334 s, planted faults 155 s), within the project's budget of 30 and 180. The plots below come from an earlier run's `bank` folders, and from a `loop` run at tt outside CI on an earlier commit, with 5 ps steps.

![Tuning curves](doc/plots/tuning.png)
![Lock transient](doc/plots/lock_tt.png)
![Phase noise by source](doc/plots/phase_noise_tt.png)

## Commands

The tests, from a clean clone: builds the model, the logic and the measurement tools, runs their unit tests, prints `signoff/pending`, then runs the whole sign-off, whose verdict ends the log, and prints the run's time. `.ci/run` installs what it needs and calls this.

    make check

One bench at one corner, printing its figures:

    make loop CORNER=tt
    make BENCH CORNER=ss

`BENCH` is any bench of `signoff/boxqlock.toml`: `loop`, `model`, `logic`, `qvco`, `bank`, `spur`, `qvco_start`, `qvco_seq`, `outbuf_drive`, `outbuf_slope`, `detector_gain`, `vctrl_leak`, and the block benches with no row (`bank_caps`, `divider_speed`, `refpath_edges`, `filter_preset`, `fll_deadzone`, `bias_op`).

Runs outside CI, whose results are recorded in `doc/bench_results.md`:

    make layout merged      # the drawn blocks' GDS from their scripts, and their merged extraction (part of make all)
    make layout-plots       # doc/plots/layout_*.png from the GDS (needs PYTHON_EXE with the klayout module)
    make crossings          # each block's shortest bench at the crossings of the ranges (bench/crossings.toml)
    make sequence_corners   # qvco_seq at ss and ff
    make plot-runs plots    # the runs behind doc/plots/, then the plots (needs python3-matplotlib)

## Sign-off

The project needs the `signoff` command (with ngspice and the sky130A kit under `$PDK_ROOT`). `signoff run signoff/boxqlock.toml` runs every bench of the specification at the tt, ss and ff corners and holds each figure to the locked limits in `signoff/boxqlock.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names the parts of the specification that are not built yet.

## Drawn blocks

The QVCO core and the bank are drawn by `layout/qvco_core.tcl` and `layout/bank.tcl`, short Magic Tcl scripts that place the kit's device generators and wire them with explicit paths. `make layout` builds `build/layout/CELL.gds` and `.mag` from them; neither is committed. Each has a configuration of kind analog, `signoff/qvco_core.toml` and `signoff/bank.toml`, which runs DRC in the kit's KLayout deck and Magic's full rules, LVS against `ip/CELL.spice`, a capacitance-only extraction, and one row on the drawn block alone: `core_start` (the extracted core with its coils and kit MIMs standing for the bank at the corner's lowest band, startup_gain at least 2) and `bank_steps` (every code's differential capacitance at 4 GHz, dnl_lsb at most 0.5). `make check` runs both beside the top level's sign-off.

| Block | Size | Drawing |
|---|---|---|
| qvco_core | 177,900 um2, 931.9 x 190.9 um | one half core drawn once and placed four times, mirrored, so I and Q and both sides of every pair are mirror images; each coupled NMOS in its own p-well and the varactors in p-wells held at vvb, inside deep n-well; each class-C PMOS in its own n-well |
| bank | 20,730 um2, 149.8 x 138.3 um | the p half mirrored into the n half; MIM units with their top plates on the tank |

The top level simulates each drawn block from `build/merged/CELL.spice`, which `make merged` writes from signoff's own extraction (`signoff extract`) with every MOS device's fingers merged into one instance with nf (`tools/merge_fingers.py`). Magic extracts one kit device a finger, 567 in the core and 154 in the bank, and the bank bench on that netlist ran several times slower. signoff matches the merged netlist against the schematic again in every run. The extracted core oscillates about 9 % below its schematic, from the taps' and tanks' wiring and the MIM bottom plates (`doc/notes/qvco-core-extracted-frequency.md`), so the core's fixed tank capacitors were taken out and the bands are judged on the extracted blocks only.

![QVCO core layout](doc/plots/layout_qvco_core.png)
![Bank layout](doc/plots/layout_bank.png)

## Closed-loop bench

`tools/loop_bench` is the script behind two command benches. With `--mode model` (bench `model`) it measures every block at the corner through `tools/model_params.py`, writes the model's parameter file and passes on what `build/boxqlock_model --params FILE` prints. With `--mode loop` (bench `loop`) it makes the same measurements and then closes the loop on transistors in the two runs that the specification allows. The decks are plain ngspice decks in `bench/`, and `tools/spicerun.py` runs them with the `.param` values of the corner and the fit. Run by hand, a deck needs the kit's models and the corner's `vdd` and `coil_q` ahead of it, as signoff supplies them.

The QVCO fit (`bench/loop_fit.sp`) runs the whole top level, `ip/boxqlock.spice`, with the sampling pump and the helper disabled. vctrl and C1 start at the fit voltage and then float on the filter's own capacitors, so the QVCO sees the loop's own vctrl node, pumps, buffers and dividers. Both cores start from a short charge kick across their taps, Q a quarter period after I, as in the QVCO benches, and the period is read on the taps over twelve cycles up to 11 ns. Two points run at once at the code that the block measurement's bands pick: vmid, and the lock voltage that the bands' Kvco predicts. They give the fitted Kvco and lock voltage. Only when that lock voltage lies more than 0.3 V from vmid does a second pair run at the nearest code. The fit starts as soon as the bands are measured, and both runs below start as soon as it ends, beside the rest of the block measurements.

The settling run (`bench/loop_settle.sp`, top level `bench/behav/boxqlock_settle.spice`) replaces the QVCO and the dividers by the fitted behavioural model and keeps every other block of the I path as transistors. It starts with the CML crossing about 80 ps from the sampling instant, some 70 to 100 ps from lock, and lasts 420 ns, since the filter's zero leaves a tail of a few ps that takes some 300 ns to settle at ff (`doc/notes/loop-settle-tail.md`).

The transistor run (`bench/loop_transistor.sp`) is the whole top level started at the fitted lock voltage, with the tanks, taps and the buffers' gain-control nodes at the levels that the fit point nearer lock settled to, both sides of each pair at their common mean. The sampler and pump are on from the start with the reference held low. After 5 ns the deck's control block places the first reference edge 30 ps from the predicted lock against the running QVCO, and the run goes on for ten reference cycles and 1.5 ns. A 1 Tohm shunt on every node (`rshunt`) lets the operating point converge at ff, and draws under 13 nA in all.

The fit, the settling run and the transistor run step at 10 ps, 25 steps a VCO period. Trapezoidal steps slow a transistor tank by about 21 MHz there, against 5 MHz at the 5 ps of the block benches, and the fit and the transistor run share that error, so the transistor run starts at the lock voltage of its own numerics (`doc/notes/loop-cpu.md`).

| Figure | Run | Meaning |
|---|---|---|
| `start_error_ps` | settling | phase error at the first reference edge, against the settled delay |
| `hold_ps` | settling | largest change of the delay from a reference edge to the next I edge over the last ten reference cycles |
| `power_mw` | transistor | supply power over the last ten cycles |
| `transistor_count_min`, `transistor_count_max` | transistor | I edges in each of the ten reference cycles, counted in windows that start half a VCO period from the settled delay, so that an edge near a reference edge is not read as a slip |
| `transistor_correction_ok` | transistor | 1 when the error against the settling run's delay is smaller at the last reference edge than at the first |
| `agreement_pct` | settling and model | see below |

`agreement_pct` compares the model with transistors on a phase step. The model runs its phase-step response (`build/boxqlock_model --params FILE --step PS --cycles K`) from PS, the settling run's signed error at its first reference edge, for as many cycles as the run has. The run's error at each reference edge is the delay to the next I edge minus the settled delay, which is the mean over the last eleven edges. `agreement_pct` is the largest difference between the two trajectories over the whole settling run, as a percentage of the run's error at its first edge.

## Layout of the tree

| Folder | Contents |
|---|---|
| `layout/` | the Magic Tcl scripts of the two drawn blocks |
| `ip/` | one hand-written subcircuit a leaf, plus the hand-written levels above: `qvco.spice` (core, banks, coils) and `boxqlock.spice` (the top level) |
| `rtl/` | `ctrl.sv`, the control logic (`doc/logic.md` describes it) |
| `model/` | the C++ event-driven loop model around the Verilated ctrl (`model/README.md` gives its equations) |
| `bench/` | ngspice decks of the block benches and the loop runs; `bench/model/` holds the block measurements for the model, `bench/behav/` the settling run's top level, `bench/logic/` the logic's self-checking bench, `bench/crossings.toml` the crossings |
| `tools/` | `loop_bench` (the `loop` and `model` benches), `model_params.py` and `spicerun.py` (block measurements and the deck runner), `loopmeas` (C++ measurement of crossings, phase, drift, power and the model comparison), `plots.py` |
| `tests/` | unit tests of every measurement and of the model, the logic's reset test, the planted faults in `tests/faults/`, and their inputs in `tests/cases/` |
| `doc/` | the design review table, the block bench results, the plots and the notes on design failures |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `mk/` | each part's make rules, included by the Makefile |
