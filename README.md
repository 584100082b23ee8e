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

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. The loop figures are from the `loop` bench of the whole sign-off run (`make check`) at tt. The loop figures come from the specification's two-run form, because the whole transistor loop costs 10 to 15 s of CPU time for each nanosecond simulated, so the settling run would take several hours on one thread (the `loop` bench prints its own estimate).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Phase step at the start of the settling run | 114.5 ps | at least 50 | `loop`, tt, settling run: behavioural QVCO and dividers fitted at tt, the rest of the I path as transistors |
| Drift over the last ten reference cycles | 0.33 ps (ff 0.03 ps; ss not run, see pending) | at most 2 | `loop`, tt and ff, settling run |
| Supply power of the analog blocks in lock | 27.93 mW | at most 36 | `loop`, tt, whole transistor loop, ten reference cycles |
| VCO edges a reference cycle, transistor run | 31 to 32, one slip (missed) | 32 | `loop`, tt, whole transistor loop; the fit reads the transistor QVCO some 20 MHz fast (doc/notes/loop-transistor-drift.md) |
| I/Q error, 16 mismatch samples | -3.69 to +3.59 deg (sigma 2.29 deg) | within 3 | `qvco`, tt, tank voltages, buffers and samplers loaded (missed) |
| Sequence reached from either start | seq_ok = 1 from both | 1 | `qvco_seq`, tt |
| Detector slope against tap swing 0.45 to 0.9 V | 3.8% (ss 13.5%, ff 9.4%) | at most 15% | `outbuf_drive`, each corner |
| Standby leakage into vctrl, 125 C | 0.66 nA | at most 5 nA | `vctrl_leak`, ss |
| Kvco at the lock code, vmid | +26 MHz/V (code 33) | plan 50 | `loop`, tt, fit of the transistor QVCO |
| Sampler and pump charge per radian | 37.5 fC/rad | plan 60 | `detector_gain`, tt |
| Bands at tt, code 0 to 63 | 3.59 to 4.60 GHz | 3.90 to 4.10 covered | `qvco_tune`, tt, buffer inputs as kit capacitors |

Random jitter, phase noise, loop bandwidth, phase margin, cold start, relock and the reference spur need the loop model, which is not built. The logic, its flow, the layout and the planted faults are not built either. `signoff/pending` lists each of them and every row that is still missed, with its best figure.

## Commands

The tests, from a clean clone: builds the model, the logic and the measurement tools, runs their unit tests, then the whole sign-off run, and prints `signoff/pending` and the run's time. `.ci/run` installs what it needs and calls this.

    make check

One bench at one corner, printing its figures:

    make loop CORNER=tt
    make BENCH CORNER=ss

`BENCH` is any bench of `signoff/boxqlock.toml`: `loop`, `model`, `logic`, `qvco`, `bank`, `spur`, `qvco_start`, `qvco_seq`, `outbuf_drive`, `detector_gain`, `vctrl_leak`, and the block benches with no row (`bank_caps`, `divider_speed`, `refpath_edges`, `filter_preset`, `fll_deadzone`, `bias_op`).

Runs outside CI, whose results are recorded in `doc/bench_results.md`:

    make crossings          # each block's shortest bench at the crossings of the ranges (bench/crossings.toml)
    make sequence_corners   # qvco_seq at ss and ff
    make plot-runs plots    # the runs behind doc/plots/, then the plots (needs python3-matplotlib)

## Sign-off

The project needs the `signoff` command (with ngspice and the sky130A kit under `$PDK_ROOT`). `signoff run signoff/boxqlock.toml` runs every bench of the specification at the tt, ss and ff corners and holds each figure to the locked limits in `signoff/boxqlock.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names the parts of the specification that are not built yet.

## Closed-loop bench

`tools/loop_bench` is the script behind two command benches. With `--mode model` (bench `model`) it measures every block at the corner through `tools/model_params.py`, writes the model's parameter file and passes on what `build/boxqlock_model --params FILE` prints. With `--mode loop` (bench `loop`) it makes the same measurements and then closes the loop on transistors in the two runs that the specification allows. The decks are plain ngspice decks in `bench/`, and `tools/spicerun.py` runs them with the `.param` values of the corner and the fit. Run by hand, a deck needs the kit's models and the corner's `vdd` and `coil_q` ahead of it, as signoff supplies them.

The QVCO fit (`bench/loop_fit.sp`) runs the whole top level, `ip/boxqlock.spice`, with the sampling pump and the helper disabled. vctrl and C1 start at the fit voltage and then float on the filter's own capacitors, so the QVCO sees the loop's own vctrl node, pumps, buffers and dividers. The QVCO gets 14 ns to start, and the period is then read on the taps over twelve cycles. The first point, at vmid, takes its code from the bands of the block measurement, scaled by what it reads itself, and moves to the nearest code if that differs. A second point at the lock voltage that the bands' Kvco predicts gives the fitted Kvco and the lock voltage, so most fits take two whole-top-level runs.

The settling run (`bench/loop_settle.sp`, top level `bench/behav/boxqlock_settle.spice`) replaces the QVCO and the dividers by the fitted behavioural model and keeps every other block of the I path as transistors. It starts with the CML crossing about 80 ps from the sampling instant, some 100 ps from lock, and lasts 260 ns.

The transistor run (`bench/loop_transistor.sp`) is the whole top level started at the fitted lock voltage. The QVCO runs 14 ns with the pumps off. The deck's control block then places the first reference edge 30 ps from the predicted lock against the running QVCO, turns the sampling pump on and runs ten reference cycles.

| Figure | Run | Meaning |
|---|---|---|
| `start_error_ps` | settling | phase error at the first reference edge, against the settled delay |
| `hold_ps` | settling | largest change of the delay from a reference edge to the next I edge over the last ten reference cycles |
| `power_mw` | transistor | supply power over the last ten cycles |
| `transistor_count_min`, `transistor_count_max` | transistor | I edges in each of the ten reference cycles |
| `transistor_correction_ok` | transistor | 1 when the error against the settling run's delay is smaller at the last reference edge than at the first |
| `agreement_pct` | settling and model | see below |

`agreement_pct` compares the model with transistors on a phase step. The model runs its phase-step response (`build/boxqlock_model --params FILE --step PS --cycles K`) from PS, the settling run's signed error at its first reference edge, for as many cycles as the run has. The run's error at each reference edge is the delay to the next I edge minus the settled delay, which is the mean over the last eleven edges. `agreement_pct` is the largest difference between the two trajectories over the whole settling run, as a percentage of the run's error at its first edge.

## Layout of the tree

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a leaf, plus the hand-written levels above: `qvco.spice` (core, banks, coils) and `boxqlock.spice` (the top level) |
| `rtl/` | `ctrl.sv`, the control logic (`doc/logic.md` describes it) |
| `model/` | the C++ event-driven loop model around the Verilated ctrl (`model/README.md` gives its equations) |
| `bench/` | ngspice decks of the block benches and the loop runs; `bench/model/` holds the block measurements for the model, `bench/behav/` the settling run's top level, `bench/logic/` the logic's self-checking bench, `bench/crossings.toml` the crossings |
| `tools/` | `loop_bench` (the `loop` and `model` benches), `model_params.py` and `spicerun.py` (block measurements and the deck runner), `loopmeas` (C++ measurement of crossings, phase, drift, power and the model comparison), `plots.py` |
| `tests/` | unit tests of every measurement and of the model, the logic's reset test, the planted faults in `tests/faults/`, and their inputs in `tests/cases/` |
| `doc/` | the design review table, the block bench results, the plots and the notes on design failures |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `mk/` | each part's make rules, included by the Makefile |
