# boxqlock datasheet

boxqlock is a 4.000 GHz quadrature clock for SKY130 at 1.8 V, made for the I/Q samplers of a four-lane serial receiver. It takes a 125 MHz CMOS reference and drives I, Ib, Q and Qb rail to rail, with Q lagging I by 90 degrees. An integer-N sub-sampling PLL (N = 32) holds a direct bulk-coupled complementary LC QVCO with a 64-code switched MIM bank. A PFD-and-pump helper pulls the frequency in after the band search and then drops out. The IP is delivered as the analog macro `boxqlock` (ip/boxqlock.spice, with the QVCO core and bank drawn) and its control logic `ctrl` (rtl/ctrl.sv), which runs on the 62.5 MHz clock that the macro derives from the reference. The two tank coils stay outside the drawn cells as pi models with a Q of 10 to 12.

## Block diagram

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

Everything but ctrl is the analog macro. The sampler reads the I buffer's CML output at every reference edge, and the pump corrects vctrl by a pulse of four VCO periods that the divider's div4 output times. The Q side carries a dummy sampler, pump and divider, so both cores see equal loads. The bias block feeds every leaf and stays on whenever bias_en is high.

## Pins

Every digital pin is 1.8 V CMOS, driven or received by sky130_fd_sc_hd cells or by the IP's own inverters.

**Analog macro (`boxqlock`)**

| Pin | Direction | Level | Function |
|---|---|---|---|
| ref | in | CMOS, 125 MHz | reference, driven in the benches with 50 ps edges through 200 ohm |
| i, ib, q, qb | out | CMOS, 4.000 GHz | quadrature outputs, each loaded by 100 fF in every bench. While disabled, i and q rest low and ib and qb high |
| b0 to b5 | in | CMOS | bank code from ctrl's bank[5:0] with b0 the least significant bit. Code 0 is the highest band |
| bias_en | in | CMOS | bias block on, driven by the SoC and high whenever the IP is in use, standby included |
| vco_en | in | CMOS | QVCO, both output buffers and the vctrl window comparator on |
| div_en | in | CMOS | divider on |
| ss_en | in | CMOS | sampling edge and pump pulse of refpath on |
| pump_en | in | CMOS | sampling pump on, tied to ss_en in use (a separate pin so that a bench can hold the pump off) |
| fll_en, fll_clear | in | CMOS | helper on, and its activity flags cleared |
| preset | in | CMOS | vctrl and C1 switched to vmid (about 0.85 V) |
| up_seen, dn_seen | out | CMOS | helper pulse beyond its dead zone since the last clear |
| seq_ok | out | CMOS | high when Q lags I, low while the buffers are off; with the buffers on and the QVCO not yet running it holds its state and can be high |
| vctrl_high, vctrl_low | out | CMOS | vctrl above or below the lock-voltage window |
| div32 | out | CMOS, 125 MHz in lock | divided I output, to ctrl's div_clk |
| clk | out | CMOS, 62.5 MHz | reference divided by 2, to ctrl's clk. It stops when the reference stops |
| vctrl | analog | 0 to vdd | control voltage on the loop filter, for observation only, because any load adds to the filter |
| vdd, vss | supply | 1.8 V ±5 % | one supply for every block |

**Control logic (`ctrl`)**

| Port | Direction | Connects to | Function |
|---|---|---|---|
| clk | in | macro clk | the logic's clock, 62.5 MHz |
| rst_n | in | SoC | asynchronous and active low. The div_clk side has its own release synchroniser, and the clk side needs a release synchronous to clk |
| div_clk | in | macro div32 | counted by the frequency counter, asynchronous to clk |
| up_seen, dn_seen, seq_ok, vctrl_high, vctrl_low | in | macro | synchronised by two clk flops |
| standby | in | SoC | standby request, synchronised by two clk flops |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | SoC | register port on clk. A write takes effect at the clk edge that samples reg_we |
| reg_rdata[7:0] | out | SoC | registered, so it shows the register addressed at the previous clk edge |
| bank[5:0] | out | macro b5 to b0 | bank code |
| vco_en, div_en, ss_en, fll_en, fll_clear, preset | out | macro | enables, flag clear and the vctrl preset (ss_en also to pump_en) |
| lock | out | SoC | lock indication |

Note that the register port and every action of ctrl need the reference, because clk is made from it.

## Operation

### Modes

| Mode (state) | vco_en, div_en | ss_en | fll_en | preset | lock | i, q |
|---|---|---|---|---|---|---|
| START (1) | high | low | low | high | low | running at the code's free-running frequency with vctrl at vmid |
| SEARCH (2) | high | low | low | high | low | running, the code changing |
| ACQUIRE, helper (3) | high | low | high | low | low | running, pulled toward 4.000 GHz |
| ACQUIRE, sampling (4) | high | high | low | low | low | within the sampling loop's capture |
| LOCKED (5) | high | high | low | low | high | 4.000 GHz, locked |
| STANDBY (6) | low | low | low | low | low | stopped, with the bank code and vctrl held |
| RESUME (7) | high | low (high after the reference returns) | low | low | low | running on the held code and vctrl |
| POWERDOWN (8) | low | low | low | low | low | stopped |
| FAIL (9) | kept, high on every path to it | low | low | high | low | running, unlocked, with vctrl at vmid |
| RESTART (10) | div_en only | low | low | as before | low | stopped for 128 ns |
| WINDOW STEP (11) | high | low | low | high | low | running on the stepped code |

The state number is bits 3:0 of the status register. Between reset and the first transition ctrl is in IDLE (0) with every output low.

### Start-up

After reset the run enable bit is set, so ctrl leaves IDLE at once unless standby is asserted. bias_en must be high when rst_n is released and may rise just before it, because the START wait also covers the bias start. With bias_en raised 16 ns before vco_en, i toggles every tank cycle 208, 226 and 174 ns after vco_en at tt, ss and ff and 330 ns at ss, -40 C and 1.71 V, the slowest crossing, so the QVCO and the buffers run before the first search window opens 384 ns after vco_en (`reset_start`, extracted QVCO core and bank, `doc/bench_results.md`). At that crossing seq_ok is read at the end of START before the QVCO runs, and reads the flop's held state.

| Step | Ends when | Duration |
|---|---|---|
| START | StartWait of 20 clk cycles has passed and seq_ok is high | 320 ns. A wrong sequence turns the QVCO off for 8 clk cycles (RESTART) and starts again, and the third wrong start ends in FAIL |
| SEARCH | six bank decisions made by counting div_clk, four on 64-cycle windows and two on 256-cycle windows, each after 8 reference cycles of settling | 6.5 us at least, more when a count sits next to its target and is read again |
| ACQUIRE, helper | the helper's flags stay clear for one lock window. A helper held at a rail steps the code toward it, at most twice | set by the pull-in, with FAIL 16.4 us after the last flagged window or at a third rail |
| ACQUIRE, sampling | two consecutive lock windows read exactly on target. A lock voltage outside the window steps the code (WINDOW STEP, 384 ns of preset, then the helper again), at most twice | 2.05 us at least with the default 128-cycle lock window, and FAIL after three hand-overs back to the helper |
| LOCKED | loss of lock or standby | |

The cold start, from reset to the last reference edge outside 20 ps of the settled phase, is 17.17 us at tt, 17.46 us at ss and 18.60 us at ff (model with the Verilated ctrl, worst of 40 starts, `model` bench on the extracted QVCO and bank, CI run of 82c8dd6). The lock output rose 18.7 us, 14.8 us and 17.9 us after reset in the logic bench's cold-start cases on the model's nominal tt, ss and ff sets.

### Standby and resume

Standby from LOCKED keeps the bank code and vctrl. The pumps and lock go low at the first clk edge after the synchronised request, and vco_en and div_en one clk cycle later. The bias stays on, and vctrl floats on the filter's capacitors with less than 5 nA of leakage (row standby_leak). On release ctrl enters RESUME, turns the QVCO, buffers and divider on, waits ResumeWait (6 clk cycles, 96 ns), checks seq_ok and then enables the sampling pump alone, without the helper. Lock is asserted after two exact lock windows.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Phase within 20 ps after 100 us of standby at 125 C (row relock) | 238 ns | 250 ns | 224 ns | model, worst of 16 restart phases, `model` bench at 125 C, CI run of 82c8dd6; from the model, whose QVCO has no frequency rise after enable; the extracted QVCO's frequency keeps rising for longer than this after each enable, which lengthens the relock |
| Lock asserted after 20 us of standby | 2.28 us | | | logic bench case standby_in_locked_and_resume, nominal tt set |

The supply current in STANDBY and POWERDOWN, where the bias block alone stays on, has not been simulated on the whole macro.

Standby asserted in any other state is a plain power-down (POWERDOWN, every output low, preset released). Its release goes through IDLE and START to a full cold start. The logic bench's cases for standby in START, RESTART, SEARCH, both ACQUIRE steps and FAIL locked again 16.3 to 18.6 us after the release.

### Loss of lock

In LOCKED every lock window is checked against its target and the running count of div_clk against the reference is kept. A window off by more than the lock tolerance (register 5), a running count outside it, or a window without an answer from the counter drops lock and returns to the helper step. The logic bench shows lock falling 0.5 us after div_clk stops, and 8.2 us after vctrl is forced to 1.30 V with the QVCO 10 MHz fast, after which lock stays low. A drift of vctrl out of the window while LOCKED does not drop lock.

### Leaving FAIL

FAIL holds lock low, keeps the QVCO and divider running, presets vctrl to vmid and reports the cause in bits 6:4 of the status register.

| Cause | Meaning |
|---|---|
| 1 | search ended at code 0 or 63 more than 3 fine counts (23 MHz) from 4.000 GHz |
| 2 | acquire timeout, or three failed hand-overs from the sampling step back to the helper |
| 3 | three wrong sequences in a row |
| 4 | no divider clock, or an implausible count, during the search |
| 5 | a rail with no code step left |

ctrl stays in FAIL until one of the following, each of which leads to a full cold start through START:

- standby asserted and released
- the start bit (register 0 bit 0) written. When FAIL holds a QVCO in the wrong sequence (cause 3), the start bit turns it off for 8 clk cycles (RESTART) before START
- the run enable bit (register 0 bit 2) cleared, which goes to IDLE with every output low, and set again

Each exit is a case of the logic bench (model with the Verilated ctrl, commit 20a081f, run /work/runs/wt_refret/logic_tt_final). The start bit and run enable cases enter FAIL by three wrong sequences, check that FAIL holds for 5 us with lock low, and run on the model's nominal sets and on the `model` bench's parameter files of the CI run of d92337e.

| Exit | Lock after the action, nominal tt, ss, ff | Measured files tt, ss, ff |
|---|---|---|
| standby asserted and released | 18.6 us, nominal tt only | |
| start bit written | 18.5, 17.0, 15.9 us | 14.9, 17.6, 16.2 us |
| run enable cleared and set | 18.6, 14.7, 14.3 us | 16.8, 14.8, 16.9 us |

Each case runs one seed. Over ten seeds a scratch run found the exit by the start bit within 0.8 us of the worst cold start of the same set, with one seed on the measured ff file at 20.1 us (doc/notes/logic-fail-start-bit.md).

### Reference lost and restored

The reference clocks both the sampler and ctrl. When it stops, the pumps stop pulsing, ctrl stops in its present state, and a watchdog on div_clk drops lock within 15 div_clk cycles (120 ns). The watchdog holds lock low after the reference returns, until ctrl has seen the loss.

When the reference returns in LOCKED or in the sampling step, ctrl discards the lock window that spans the gap and enters RESUME with the sampling pump still on. Lock is asserted again after two exact lock windows on the code that was locked before, without the helper. If vctrl moved so far in the gap that those windows read off, ctrl returns to the helper step as on any loss of lock. In a scratch run on the nominal sets with vctrl forced in the gap, a move of 0.15 V either way still relocked 2.3 us after the return without the helper, while a move of 0.45 V took 7.4 to 15.5 us, through the helper in five of six runs and on the neighbouring code in two. A gap in the search or the helper step is judged by that step's own windows. In a scratch run on the nominal sets (seed 1, gaps of 0.5 and 10 us) a gap in the search ended in FAIL with cause 4, which the start bit leaves, and a gap in the helper step locked 5.8 to 9.8 us after the return on the same code.

| Figure | Nominal tt, ss, ff | Measured files tt, ss, ff | Source |
|---|---|---|---|
| Lock falls after the reference stops | 0.2 us, tt | | logic bench case reference_removed |
| Lock asserted after a gap of 0.5 us or 100 us in lock | 2.34 us after the return, every set | 2.34 us, every set | logic bench cases reference_return_0u5 and reference_return_100u |

The return cases fail on lock high at any nanosecond before 2.14 us after the return, and lock did not rise early on any set (model with the Verilated ctrl, commit 20a081f, run /work/runs/wt_refret/logic_tt_final). In a scratch run of 54 returns over gaps of 0.5, 10 and 100 us and three seeds, lock rose once in every run, 2.3 us after the return, and 3.3 us in one run where one of the first windows did not read exact (doc/notes/logic-reference-return.md). A reference gap shorter than 120 ns does not reach the watchdog and is judged by the running lock window.

## Registers

Eight registers of 8 bits, on clk.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | control | 0 | 0 | write, reads 0 | start: a write of 1 starts again from START, from any state while run enable is set and standby is low |
| | | 1 | 0 | read/write | manual band: START skips the search and uses register 1 |
| | | 2 | 1 | read/write | run enable. A 0 holds ctrl in IDLE with every output low |
| | | 3 | 1 | read/write | code steps allowed in ACQUIRE. When clear, a rail ends in FAIL and a lock voltage outside the window is kept |
| | | 4 | 0 | read | vctrl_high, synchronised |
| | | 5 | 0 | read | vctrl_low, synchronised |
| | | 7:6 | 0 | read | window steps taken |
| 1 | manual band | 5:0 | 0x20 | read/write | code used with manual band |
| 2 | status | 3:0 | 0 | read | state |
| | | 6:4 | 0 | read | fail cause |
| | | 7 | 0 | read | lock, as on the lock output |
| 3 | last count | 7:0 | 0x00 | read | rising edges of div_clk in the last lock window, low 8 bits (128 in lock with the default window, 0 when the window had no answer) |
| 4 | lock window | 7:0 | 0x10 | read/write | lock window in units of 8 reference cycles, where values under 4 act as 4 |
| 5 | lock tolerance | 7:0 | 0x02 | read/write | allowed error of a lock window and of the running count, in div32 periods |
| 6 | search result | 5:0 | 0 | read | code found by the search |
| | | 7:6 | 0 | read | rail steps taken in ACQUIRE |
| 7 | version | 7:0 | 0x10 | read | constant |

Bits 0 to 3 of register 0 are written together, so a start is written as 0x0d to keep run enable and code steps set (0x01 would also clear run enable and leave ctrl in IDLE). reg_rdata resets to 0x00 and then follows the addressed register, so a read of register 0 just after reset returns 0x0c.

## Electrical characteristics

The corners are those of the specification: tt (1.80 V, 27 C, coil Q 11), ss (1.71 V, 125 C, resistors and capacitors high, coil Q 10) and ff (1.89 V, -40 C, resistors and capacitors low, coil Q 12). Rows at 125 C run at that temperature with the corner's other settings. "extracted" marks a bench that simulates the drawn QVCO core and bank from their extraction (capacitance only, fingers merged) with the other blocks as schematics. "model" marks the C++ loop model, whose parameters the `model` bench measures from the blocks at the same corner. Jitter and phase noise are estimates from simulated sensitivities and device noise (`.noise` and the QVCO's impulse sensitivity function), not from a noisy simulation, and the reference's phase noise floor of -150 dBc/Hz is an assumption. The loop rows come from the two runs that replace the closed transistor loop (README, closed-loop bench). An empty cell is a corner at which the row is not set, and "missing" is a figure that the run did not give. A row marked open is listed in signoff/pending.

The table is generated by `make datasheet-table RUN="..."` (tools/datasheet_table.py) from a whole sign-off run's report.json and spec/values.csv and from every row of signoff/boxqlock.limits.toml and signoff/boxqlock.toml, followed by the rows that the drawn blocks' own configurations judge on each block alone. The words after a row's meaning come from doc/table_notes.toml. A row that the run met but that a line of `signoff/pending` under the row's own name holds open reads "open".

<!-- BEGIN electrical table: generated by tools/datasheet_table.py, do not edit by hand -->

Figures from the CI run of 82c8dd6, which ended SIGNOFF OPEN.

**Specification rows**

| Row | Meaning | Limit | tt | ss | ff | Status | Source and bench |
|---|---|---|---|---|---|---|---|
| range_low | lowest frequency reached, highest bank code at the low end of the control range | at most 3.9 GHz | 3.438 | 3.265 | 3.611 | met | extracted, `bank` |
| range_high | highest frequency reached, bank code 0 at the high end of the control range | at least 4.1 GHz | 4.204 | 4.103 | 4.31 | met | extracted, `bank` |
| band_overlap | least overlap of adjacent bands, as a fraction of a band's varactor range | at least 0.3 | 0.4922 | 0.578 | 0.719 | met | extracted, `bank` |
| iq_error, 16 samples | I/Q phase error from 90 degrees, every mismatch sample; read at the tanks (differential crossings), not at i and q | within ±3 deg | -1.112 to 1.097 |  |  | met | extracted, `qvco` |
| jitter | rms jitter integrated from 10 kHz to 100 MHz, an estimate from device noise | at most 1.5 ps | 0.248 |  |  | met | model, extracted, `model` |
| ref_spur | reference spur, detector and pump bench with the oscillator's gain | at most -40 dBc | -80.37 | -81.36 | -75.9 | met | extracted, `spur` |
| loop_bw | loop bandwidth, open-loop unity-gain frequency | 3 to 8 MHz | 6.483 | 5.675 | 7.177 | met | model, extracted, `model` |
| phase_margin |  | at least 50 deg | 52.32 | 50.92 | 51.09 | met | model, extracted, `model` |
| cold_start | cold start including band search, to within 20 ps of the settled phase | at most 20 us | 17.17 | 17.46 | 18.6 | met | model, extracted, `model` |
| relock, 125 C | relock to within 20 ps after 100 us of standby at 125 C, with the pump's measured leakage; from the model, whose QVCO has no frequency rise after enable; the extracted QVCO's frequency keeps rising for longer than this after each enable, which lengthens the relock | at most 1000 ns | 238 | 250 | 224 | met | model, extracted, `model` |
| supply_jitter | peak-to-peak jitter from 10 mV of supply ripple swept from 100 kHz to 50 MHz | at most 3 ps | 2.04 | 1.267 | 4.948 | missed (stretch) | model, extracted, `model` |
| power | supply power of every analog block, in lock | at most 36 mW | 35.05 |  |  | met | extracted, `loop` |
| lock_start | phase error with which the closed-loop run starts | at least 50 ps | 79.96 | 74.66 | 82.47 | met | extracted, `loop` |
| lock_tt | drift of the oscillator phase against the reference over the last ten reference cycles | at most 2 ps | 0.7296 |  |  | met | extracted, `loop` |
| lock | drift of the oscillator phase against the reference over the last ten reference cycles | at most 2 ps | 0.7296 | 0.6502 | 0.744 | met | extracted, `loop` |
| agreement | largest difference between model and transistors on the phase-step response | at most 20 % | 6.455 | 13.61 | 5.505 | met | extracted, `loop` |
| logic_bench | failed checks of the self-checking bench closed around the model | at most 0 | 0 |  |  | met | RTL, `logic` |
| logic_cases | cases run, a calibration that can't succeed among them | at least 6 | 103 |  |  | met | RTL, `logic` |
| logic_reset | outputs left unknown after reset | at most 0 | 0 |  |  | met | RTL, `logic` |
| setup_slack | worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.674 |  |  | met | routed logic, `flow` |
| hold_slack | worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.121 |  |  | met | routed logic, `flow` |
| route_violations | violations left by the router | at most 0 | 0 |  |  | met | routed logic, `flow` |
| derate | on-chip variation derate applied in the flow's timing | at least 5 % | 5 |  |  | met | routed logic, `flow` |

**Own rows**

| Row | Meaning | Limit | tt | ss | ff | Status | Source and bench |
|---|---|---|---|---|---|---|---|
| transistor_count_min (own) | fewest VCO edges in one reference cycle over the ten cycles of the whole transistor loop, counted in windows half a VCO period from the settled delay | at least 32 | 32 | 32 | 32 | met | extracted, `loop` |
| transistor_count_max (own) | most VCO edges in one reference cycle over the ten cycles of the whole transistor loop, counted in windows half a VCO period from the settled delay | at most 32 | 32 | 32 | 32 | met | extracted, `loop` |
| transistor_correction_ok (own) | 1 when the whole transistor loop ends its ten cycles nearer the settled phase than it started, a correction of the right sign | at least 1 | 1 | 1 | 1 | met | extracted, `loop` |
| transistor_loop_share (own) | the whole transistor loop's own correction over its ten cycles (the error at the last reference edge less what the free-running drift measured before the first edge gives alone), as a share of the model's correction of the same first error; negative when the loop drives the error on | at least 0.5 | 0.8879 | 0.8189 | 0.861 | met | extracted, `loop` |
| output_edges_ss_cold (own), -40 C | largest difference, over i, ib, q and qb at the band nearest 4.000 GHz at vmid and at code 16, between 32 settled tank cycles and the output's rises past 90 % or falls past 10 % of vdd | at most 0 |  | 0 |  | met | extracted, `output_edges` |
| reset_start_ss_cold (own), -40 C | time from vco_en, raised 16 ns after bias_en as after reset, to the first rise of i past 90 % of vdd from which i toggles rail to rail every tank cycle, at START's code 32; the first search window opens 384 ns after vco_en | at most 384 ns |  | 330.2 |  | met | extracted, `reset_start` |
| standby_leak (own), 125 C | total current into vctrl in standby from both pumps, the preset switch and the QVCO, over 0.40 to 1.30 V | at most 5 nA | 3.886 | 3.831 | 3.544 | met | extracted, `vctrl_leak` |
| window_high_error (own) | upper trip point of the vctrl window comparator against the model's edge, 0.85 + 0.18 (vdd - 0.85) V; the model widens the settling range by 20 mV | within ±20 mV | -3.162 | -15.57 | 10.12 | met | schematic, `vctrl_window` |
| window_low_error (own) | lower trip point of the vctrl window comparator against the model's edge, 0.51 V; the model widens the settling range by 20 mV | within ±20 mV | -0.8014 | -9.602 | 8.85 | met | schematic, `vctrl_window` |
| window_high_error_ss_cold (own), -40 C | upper trip point of the vctrl window comparator against the model's edge, at ss and -40 C | within ±20 mV |  | -5.363 |  | met | schematic, `vctrl_window` |
| window_low_error_ss_cold (own), -40 C | lower trip point of the vctrl window comparator against the model's edge, at ss and -40 C | within ±20 mV |  | -1.802 |  | met | schematic, `vctrl_window` |
| window_high_error_ff_hot_low (own), 125 C, vdd 1.71 | upper trip point of the vctrl window comparator against the model's edge, at ff, 125 C and 1.71 V | within ±20 mV |  |  | 6.442 | met | schematic, `vctrl_window` |
| window_low_error_ff_hot_low (own), 125 C, vdd 1.71 | lower trip point of the vctrl window comparator against the model's edge, at ff, 125 C and 1.71 V | within ±20 mV |  |  | 6.001 | met | schematic, `vctrl_window` |
| fll_margin (own) | phase margin of the helper's own loop (N = 32 on the same filter), from its measured current | at least 45 deg | 60 | 65.87 | 53.75 | met | model, extracted, `model` |
| detector_charge (own) | charge per radian of the sampler and pump against its design value, which centres the loop near 5 MHz | within ±15 % | -1.827 | -11.29 | 10.68 | met | schematic, `detector_gain` |
| startup_gain_ss (own) | small-signal loop gain of the QVCO at the lowest band that ss uses | at least 2 |  | 2.487 |  | met | extracted, `qvco_start` |
| sequence_from_lag (own) | seq_ok of the Q buffer after a start kicked into Q lagging I (1 = Q lags I) | at least 1 | 1 |  |  | met | extracted, `qvco_seq` |
| sequence_from_lead (own) | seq_ok of the Q buffer after a start kicked into Q leading I (1 = Q lags I) | at least 1 | 1 |  |  | met | extracted, `qvco_seq` |
| slope_regulation (own) | largest change of the detector slope for tap swings of 0.45 and 0.9 V against 0.65 V | at most 15 % | 5.442 | 13.39 | 13.77 | met | schematic, `outbuf_slope` |
| toggle_swing (own) | smallest tap swing a side at which the CMOS outputs toggle rail to rail with a duty cycle within 45 to 55 % | at most 0.25 V | 0.05 | 0.08 | 0.05 | met | schematic, `outbuf_drive` |
| iq_error_out (own), 16 samples | I/Q phase error at the CMOS outputs i and q, every mismatch sample; the run's 16 samples lie within ±3 deg, but other mismatch samples fail it, as iq_sigma_out's sigma of 1.50 deg implies | within ±3 deg | -2.917 to 2.167 |  |  | open | extracted, `qvco` |
| iq_sigma (own), sigma of 16 samples | standard deviation of the I/Q error at the tanks over the mismatch samples | at most 1 deg | 0.6288 |  |  | met | extracted, `qvco` |
| iq_sigma_out (own), sigma of 16 samples | standard deviation of the I/Q error at the CMOS outputs i and q over the mismatch samples | at most 1 deg | 1.5 |  |  | open | extracted, `qvco` |
| iq_mean (own), mean of 16 samples | mean of the I/Q error at the tanks over the mismatch samples, the part that wiring and loads of I against Q add | within ±0.5 deg | -0.1241 |  |  | met | extracted, `qvco` |
| oxide_peak_v (own) | largest gate to drain, source or body voltage of any MOS device in the QVCO core and both banks, settled, at bank codes 0 and 63 and vctrl 1.30 V, with the bias block | at most 1.95 V | 1.817 | 1.725 | 1.905 | met | extracted, `oxide` |
| body_forward_bias (own), 125 C | peak source to body forward bias of the coupled NMOS during start-up and at full swing, with vbb from the bias block | at most 0.35 V | 0.1859 | 0.1579 | 0.2353 | met | extracted, `qvco_start` |

**Drawn block qvco_core, alone (signoff/qvco_core.toml, SIGNOFF PASS)**

| Row | Meaning | Limit | tt | ss | ff | Status | Source and bench |
|---|---|---|---|---|---|---|---|
| core_startup | small-signal loop gain of the extracted core at its oscillation frequency, lowest band of the corner | at least 2 | 3.091 | 2.547 | 3.796 | met | extracted, `core_start` |

**Drawn block bank, alone (signoff/bank.toml, SIGNOFF PASS)**

| Row | Meaning | Limit | tt | ss | ff | Status | Source and bench |
|---|---|---|---|---|---|---|---|
| bank_steps | largest difference of a code step from the mean step, over all 63 steps | at most 0.5 LSB | 0.047 | 0.0271 | 0.134 | met | extracted, `bank_steps` |

<!-- END electrical table -->

Other figures of the same run: within the settling range the model's bands have Kvco from 50.1 to 68.1 MHz/V at tt, 50.7 to 67.5 at ss and 55.0 to 68.6 at ff. The jitter at tt splits into 0.053 ps from the QVCO, 0.068 ps from the pump, 0.046 ps from the sampler, 0.022 ps from the loop filter's resistor, 0.019 ps from the bias line and 0.226 ps from the assumed reference floor (model estimate, `model` bench at tt).

## Plots

Each plot is made by `make plots PLOT_LABEL="..."` (tools/plots.py) from the run folders of a whole sign-off run, and its title names the run.

![Tuning curves](plots/tuning.png)

The bands at both ends of the control range, 0.40 and 1.30 V, at tt, ss and ff (`bank` bench on the extracted QVCO and bank, CI run of 82c8dd6).

![Lock transient](plots/lock_tt.png)

The settling run at tt, with the behavioural QVCO and dividers fitted to the transistor QVCO and every other block of the I path as transistors. The run starts 80 ps from the settled phase (`loop` bench, CI run of 82c8dd6).

![Phase noise by source](plots/phase_noise_tt.png)

Phase noise by source at the point of the settling range with the worst jitter at tt (model estimate, the `model` bench's parameter file at tt, CI run of 82c8dd6).

![Supply-induced jitter](plots/supply_jitter.png)

Peak-to-peak jitter from 10 mV of supply ripple against the ripple frequency, at the point of the settling range that gives the row's figure (model, the `model` bench's parameter files, CI run of 82c8dd6). The peak lies between 2 and 5 MHz, near the loop bandwidth, where the loop no longer removes the QVCO's supply pushing. At ff it peaks at 5.0 ps near 4.2 MHz and exceeds the 3 ps of the stretch row from about 0.6 to 13 MHz.

![QVCO core layout](plots/layout_qvco_core.png)

![Bank layout](plots/layout_bank.png)

The drawn QVCO core (935.3 x 190.9 um) and bank (149.8 x 138.3 um), rendered by `make layout-plots` from the GDS that layout/qvco_core.tcl draws at 80b74e8 and layout/bank.tcl at f713611.
