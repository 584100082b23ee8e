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
                  ctrl (logic, not built) <-- seq_ok (outbuf Q) |
     bank[5:0], enables, preset, standby, lock     qvco: core + 2 banks + 2 coils --> outbuf Q --> Q, Qb
```

## Results

RESULTS_TABLE

## Commands

The closed loop at the typical corner, printing its figures:

    make loop CORNER=tt

The tests, from a clean clone (builds the measurement tool, runs its unit tests, then the whole sign-off run, and prints `signoff/pending` and the run's time):

    make check

`make BENCH CORNER=ss` runs any other bench at one corner (`bias_op`, `bank_caps`, `outbuf_drive`, `divider_speed`, `refpath_edges`, `detector_gain`, `filter_preset`, `fll_deadzone`, `qvco`, `qvco_tune`, `qvco_seq`, `qvco_start`, `vctrl_leak`).

## Sign-off

The project needs the `signoff` command (with ngspice and the sky130A kit under `$PDK_ROOT`). `signoff run signoff/boxqlock.toml` runs every bench of the specification at the tt, ss and ff corners and holds each figure to the locked limits in `signoff/boxqlock.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names the parts of the specification that are not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a leaf, plus `qvco.spice` (core, banks, coils) and `boxqlock.spice` (the top level, written by `tools/loop_bench --write-top`) |
| `bench/` | ngspice decks of the block benches; `bench/behav/` holds the behavioural stand-ins of the settling run |
| `tools/` | `loop_bench`, the loop bench's driver, and `loopmeas`, its C++ measurement of crossings, phase, drift and power |
| `tests/` | unit tests of the measurement, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the notes on design failures |
| `signoff/` | the configuration, the locked limits and the list of open items |
