Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each fault below came with a concrete failing
case. The plan was then fixed, and each row names the bench, run or part
that covers it. Parts that are not built yet carry the rule they must follow,
and they stand in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both NMOS of a core share one p-well. A differential body drive on a
       shared well is common mode, so the cores never reach quadrature.
     - serious
     - Each coupled NMOS has its own p-well, four in all, in one deep n-well
       at vdd (``ip/qvco_core.spice``).
     - ``qvco`` bench, I/Q error at tt with 16 mismatch samples (row
       iq_error); ``qvco_seq`` bench.
   * - 2
     - With no phase shift in the coupling, both Q-lags-I and Q-leads-I are
       stable, 40 to 150 MHz apart, and a start in the wrong mode relocks
       off frequency.
     - serious
     - A series res_high_po against the body capacitance shifts the coupling
       phase toward Q-lags-I. The logic reads seq_ok after START and RESUME
       and restarts on a wrong sequence.
     - ``qvco_seq`` bench, started from each sequence; the logic case with
       seq_ok low in the logic bench (wrong sequence once and three times).
   * - 3
     - A body bias of 0.25 V plus a 0.4 V body swing forward-biases the
       source-body junction to 0.65 V at 125 C, and the vertical
       n+/p-well/deep n-well device conducts.
     - serious
     - vbb near 0 V; the peak forward bias stays under 0.35 V at 125 C and
       the coupling is sized for what remains.
     - ``qvco_start`` bench at ss prints the peak forward bias and the body
       current.
   * - 4
     - A limiting CML stage makes the detector gain follow the tail current,
       and a gate-delay pump pulse moves by 2 from ss to ff, so the loop can
       cross at 11 MHz with 47 deg.
     - serious
     - A linear CML stage with its swing regulated, a pump pulse of exactly
       four VCO periods from div4, gm and R both on res_high_po, and C2
       counting the varactors and pumps.
     - ``detector_gain`` bench (charge per radian at every corner); model rows
       loop_bw and phase_margin.
   * - 5
     - One div32 count in 128 reference cycles is 31 MHz, about one LSB, so
       the search can keep a band whose centre is far off and LOCKED drops
       the helper with the loop slipping.
     - serious
     - 8 MHz a count for the last two decisions; LOCKED needs up_seen and
       dn_seen clear; a flag still set after 2 us steps the code, twice at
       most; ACQUIRE times out into FAIL.
     - Logic cases (a band read one count off, a target outside every band)
       and the model row cold_start.
   * - 6
     - Varactor mismatch of about 2.3% a side with weak coupling gives an
       I/Q sigma of 4 to 5.5 deg.
     - serious
     - The varactor is under 5% of the tank, in large units; the LSB is at
       most 20 MHz; the coupling is raised with separate p-wells.
     - ``qvco`` bench, 16 seeds on the schematic now and on the extracted
       QVCO once drawn.
   * - 7
     - A tap ratio of 1:1.9 leaves the transistors a third to half of the
       swing, so start-up at ss with coil_q 10 has a loop gain of 0.5 to 1.5.
     - serious
     - The tap fraction is set from start-up at ss (loop gain of at least 2);
       the drivers are budgeted at 13 mW and the total at 29.9 mW.
     - ``qvco_start`` bench at ss; ``loop`` bench power_mw at tt (row power).
   * - 8
     - With div_clk stopped the counter freezes at 128, so lock stays high on
       a dead clock; a window that spans standby gives a false loss of lock.
     - serious
     - The counter stop is acknowledged through a synchroniser with a
       four-cycle timeout; windows that overlap standby or a restart are
       discarded.
     - Logic cases, div_clk stopped mid-window and after RESUME.
   * - 9
     - Standby asked during SEARCH keeps a trial code, and RESUME then locks
       at the wrong N.
     - serious
     - Code and vctrl are kept only from LOCKED; standby from any other state
       powers down and exits through START.
     - Logic cases, standby in every state.
   * - 10
     - The bench plan costs 102 CPU minutes at tt alone, and the loop bench
       runs at its 30-minute cap.
     - moderate
     - A CPU budget of 300 minutes a whole run, the loop bench in the
       specification's two-run form, faults aimed at short benches.
     - ``.ci/run`` prints the run's time; the ``loop`` bench log gives its
       own time and its estimate for the whole transistor settling run.

Second round
------------

A second reading of the plan found six more cases. Those that held for the
plan are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - START and RESUME read seq_ok 8 reference cycles (64 ns) after turning
       the QVCO on, before the bias and oscillator have settled, so a good
       start can be judged wrong three times and end in FAIL.
     - serious
     - START and RESUME get separate waits set above the slowest bias,
       amplitude and sequence settling measured on transistors at every
       corner, within the 20 us and 1 us limits; the model takes those
       settling times as parameters.
     - ``bias_op`` (start-up time) and ``qvco_start`` benches; the START and
       RESUME waits of ctrl (``doc/logic.md``); the model's cold-start and
       relock runs, which take both settling times as parameters.
   * - S2
     - A flop clocked by I that samples Q reads 0 in the correct mode (Q lags
       I), so every good start is judged wrong.
     - serious
     - The sequence flop in the Q buffer is clocked by the rising edge of Q
       and samples I: seq_ok is 1 when Q lags I.
     - ``qvco_seq`` bench prints seq_ok from both starting sequences (rows
       sequence_from_lag and sequence_from_lead at tt; ss and ff by ``make
       sequence_corners``).
   * - S3
     - In LOCKED each count window starts afresh, so a lasting error of up to
       about 15 MHz never trips the two-count loss-of-lock test.
     - serious
     - LOCKED also keeps a running difference of div32 and reference cycles
       across windows, never restarted, and declares loss of lock when it
       moves by more than the synchroniser's uncertainty.
     - Logic case with vctrl at its limit and the oscillator 10 MHz off.
   * - S4
     - A linear CML stage passes the QVCO swing to the detector slope. A
       replica sets the stage but not the oscillator amplitude, so the slope
       follows core current and coil Q beyond the 15% budget.
     - serious
     - A peak detector on the CML output servos a triode degeneration
       device of the stage, so the real output amplitude is held to a tap on
       the replica string.
     - ``outbuf_slope`` bench at tap swings of 0.45, 0.65 and 0.9 V (row
       slope_regulation, at most 15%).
   * - S5
     - The search keeps a bit only when the trial is too fast, so it can end
       a whole band step from the target with vctrl 0.38 V from vmid.
     - moderate
     - Each count is compared with a target half a band step below
       4.000 GHz, so the search ends on the nearest code.
     - Logic cases of cold start at each corner (nearest code) and the model
       row cold_start with the bands shifted through a whole step.
   * - S6
     - The relock row counts only the sampling pump's leakage, not the helper
       pump, the preset switch and the varactors on vctrl.
     - serious
     - The total current into vctrl at 125 C, with both pumps, the filter's
       preset switch and the QVCO in their standby states, is measured over
       the lock-voltage range and the worst value goes to the model.
     - ``vctrl_leak`` bench at 125 C at every corner (row standby_leak, at
       most 5 nA); the model's row relock uses the corner's figure.

Review of the first loop
------------------------

The first closed loop on transistors was read as a whole: the netlists, the
benches, the notes and the waveforms of a sign-off run on a clean clone.
Findings 21 to 24 came from one more reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The 16 mismatch samples read -14.3 to +17.7 deg at the CMOS outputs i
       and q while the tanks read within 3.7 deg. The receiver samples on i
       and q.
     - serious
     - The CMOS path of outbuf is taken from one differential preamp on the
       taps, followed by self-biased inverters sized for timing mismatch, and
       both buffers carry equal loads (sampler and pump on each side).
     - ``qvco`` bench, 16 samples at tt: rows iq_error (tanks) and
       iq_error_out (outputs). The tanks' error came from the contact heads
       of the short coupling resistors, now three wide resistors each;
       iq_error_out is open in ``signoff/pending``.
   * - 12
     - At ss the tap swing is 0.38 V a side and the I buffer's CMOS output
       never toggles, so the loop bench stops. The QVCO's start-up loop gain
       at ss with coil_q 10 is 1.76. The QVCO decks also set coil_q, which a
       hand run does not override.
     - serious
     - The core's tap ratio and pairs were raised for a loop gain of at least
       2 at the lowest band that ss uses; outbuf toggles from much smaller tap
       swings; no deck sets a corner parameter.
     - ``qvco_start`` at ss (row startup_gain_ss); ``outbuf_drive`` at every
       corner (row toggle_swing, at most 0.25 V); ``loop`` bench at ss.
   * - 13
     - The transistor run of the two-run form slips a cycle at tt and drifts
       at ff, because the fit drives vctrl through 1 kohm and reads the
       QVCO about 20 MHz fast.
     - serious
     - The fit runs the whole top level with the loop filter, pumps, buffers
       and dividers on vctrl, and the transistor run starts at the voltage that
       this fit gives.
     - ``loop`` bench at every corner: rows transistor_count_min,
       transistor_count_max and transistor_correction_ok.
   * - 14
     - Kvco of 26 MHz/V and 37.5 fC/rad put the crossover near 3.2 MHz at
       tt. The sampler passes about half the wave and loses a third of that
       at ss, and the band overlap falls to 27% at the 31/32 carry.
     - serious
     - The sampler is sized for omega R C near 0.6 at ss, Kvco is back above
       50 MHz/V near vmid (62 to 68 MHz/V in the loop bench's fits), the
       filter's pole moved above 30 MHz, and the loop gain
       is centred by the pump's gm. Half-size dummy switches cancel the
       sampler's hold pedestal, and the pump's pair sits on the held nodes
       without followers, so the gain holds over the corners and at 125 C.
     - ``detector_gain`` at every corner (row detector_charge, within 15%);
       ``bank`` bench (row band_overlap); model rows loop_bw and
       phase_margin at the bands with the lowest and highest Kvco. The
       varactor's range of at least 45 MHz a band is not met (24 to 64 MHz
       on the drawn blocks extracted, CI run of 2866226), and loop_bw misses at ss (2.36 MHz at
       a band locking on the flat top of the varactor curve); both are open
       in ``signoff/pending``.
   * - 15
     - With the helper and the sampling pump on together, the sampling loop
       captures first and holds the helper at a static offset, so its flags
       never clear. The helper's own loop has about 20 deg of margin.
     - serious
     - ACQUIRE runs in two steps: the helper alone until its flags stay clear
       for a window, then the sampling pump on and the helper off in the same
       clk cycle. The helper's current (about 0.37 mA) is sized for its own
       margin on the same filter.
     - Own row fll_margin (model, at least 45 deg) at every corner; logic
       cases for the hand-over and the helper pull-in; model row cold_start,
       with the flags' timing thresholds measured on the transistor helper.
   * - 16
     - The standby leakage row runs at ss only, but leakage is worst at ff
       and 125 C (1.32 nA against 0.66 nA at ss).
     - moderate
     - ``vctrl_leak`` runs at every corner at 125 C and the model takes the
       leakage measured at the corner's 125 C run.
     - Row standby_leak at tt, ss and ff at 125 C; model row relock, which
       runs at 125 C.
   * - 17
     - The varactor gates reach 2.1 to 2.5 V against their channel at ff,
       and the bank's off switches see 2.4 to 2.5 V from gate to plate,
       above the 1.95 V that the 1.8 V devices allow.
     - serious
     - The varactors sit in p-wells of their own inside deep n-well, held at
       0.22 vdd, with their gates on taps at 0.62, 0.80 and 0.96 vdd from a
       divider switched at its top, so the gates start from vss at enable.
       The bank's off plates are held a pfet threshold below vdd. The oxide
       bench reads 1.816, 1.725 and 1.905 V at tt, ss and ff on the drawn
       blocks extracted (CI run of 2866226), with the bank's on switches at code 63 setting the
       peak.
     - Own row oxide_peak_v (``oxide`` bench) at every corner, and the
       start-up reading of ``qvco_start``.
   * - 18
     - The body forward bias reaches 0.409 V at ff and 0.364 V at ff and
       125 C, against 0.35 V, and the bias block adds some 27 mV of vbb.
     - serious
     - The tail enable ramps over about 15 ns, and ``qvco_start`` takes vbb
       from the bias block. The peak forward bias reads 0.190, 0.164 and
       0.241 V at tt, ss and ff at 125 C on the drawn core extracted (CI
       run of 2866226).
     - Own row body_forward_bias, ``qvco_start`` at every corner at 125 C.
   * - 19
     - The top level is written by the loop bench from a table, and the loop
       decks are strings in a script that no one can run by hand.
     - moderate
     - ``ip/boxqlock.spice`` is hand-written, and the loop's decks are plain
       ``bench/loop_fit.sp``, ``bench/loop_settle.sp`` and
       ``bench/loop_transistor.sp``, run with parameters by
       ``tools/loop_bench`` through ``tools/spicerun.py``.
     - The ``loop`` and ``model`` benches include ``ip/boxqlock.spice``.
   * - 20
     - A whole run took 44.6 minutes and 189 CPU minutes on 8 cores before
       the model, logic, flow, layout and faults were added. On 2 cores that
       misses CI's two hours.
     - serious
     - A budget of 180 CPU minutes and 30 minutes on 8 cores for the whole
       run, no bench over 25 minutes, and sweeps beyond that (crossings,
       ``qvco_seq`` at ss and ff) as make targets.
     - ``.ci/run`` prints the run's wall and CPU time; ``make crossings`` and
       ``make sequence_corners`` outside CI, recorded in
       ``doc/bench_results.md``. The whole run of dd7a1c4 on a clean clone
       took 25.3 minutes and 171.1 CPU minutes on 8 cores, with the loop's
       fit, settling and transistor runs and the qvco bench at 10 ps steps
       (``doc/notes/loop-cpu.md``).
   * - 21
     - A search that keeps the last code read too fast ends up to a step
       above 4.000 GHz, and about a fifth of starts need vctrl under 0.40 V.
     - serious
     - Each search count is compared with a target half a band step below
       4.000 GHz, and the last decisions use half periods of div32 over
       longer windows, so the search ends on the nearest code.
     - Logic cases of cold start at each corner (nearest code); model row
       cold_start over band shifts through a whole step.
   * - 22
     - A 2 us rail test fires on an ordinary helper pull-in from 15 MHz, so
       the code steps twice and ACQUIRE ends in FAIL.
     - serious
     - A rail is a run of one-way flags over four 32-cycle windows with
       div32 slipping the same way; the timeout counts from the last flag.
     - Logic cases: helper pull-in from +15 and -15 MHz with no code step,
       and a code step toward a rail.
   * - 23
     - omega R C of 0.3 at ss needs a CML load near 150 ohm and about 3 mA a
       stage, which breaks the 36 mW limit.
     - serious
     - omega R C near 0.6 at ss with a 300 ohm CML load at about 1.4 mA a
       stage.
     - Row power (``loop`` bench at tt); ``detector_gain`` at every corner.
   * - 24
     - The whole I/Q budget went to the tanks. With 0.5 ps an edge in the
       buffers all 16 output samples pass only about half the time.
     - serious
     - Tanks 0.8 deg, buffer path 0.6 deg, outputs 1.0 deg one sigma.
     - ``qvco`` bench: rows iq_error and iq_error_out over 16 samples.

Review of the loop on the drawn blocks
--------------------------------------

The loop with the QVCO core and the bank drawn and extracted was read as a
whole: the noise, filter and fit decks, the settling and transistor runs, the
model's parameter files and a whole sign-off run on a clean clone. Findings
31 and 32 of the same reading are not built yet and stand in
``signoff/pending`` with finding 29.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The bias noise deck took its operating point with the bias off (a
       pulsed enable is at 0 V at time zero), so the 20 uA QVCO line carried
       1.4 pA and the model's bias term read 0.000 ps. With the bias on, the
       same block gave 0.88 ps of the 1.5 ps jitter at tt.
     - serious
     - The deck holds the enable high for its operating point, and the
       measurement refuses a line outside 10 to 40 uA. The model takes the
       line's noise as a spectrum from 10 kHz to 100 MHz, flicker included.
       The QVCO line has a leg of its own in the bias block with a 30 kHz
       low-pass (res_high_po and MIM) on its output gate, shorted by a
       start pulse.
     - ``model`` bench: jitter_ps, jitter_bias_ps and bias_line_ua at every
       corner; the switched-off line's log in ``tests/params`` must fail;
       the bias spectrum's closed forms in ``tests/model``. A 370 kohm
       low-pass between the core's mirror diode and the tail gates then
       took the bias term under the QVCO's own (0.019 against 0.055 ps at
       tt, model estimate, model bench at a89fb54).
   * - 26
     - The ten-cycle transistor run started at the fit's lock voltage, where
       the QVCO ran 4.6 MHz (tt) and 5.8 MHz (ss) above N fref, so the drift
       alone made most of the correction that transistor_correction_ok
       judged. At ff its operating point failed and the bench timed out.
     - serious
     - The bench first runs the transistor deck with the reference held low
       to 20 ns, reads the QVCO's own free-running frequency over the 5.5 ns
       before the first edge, and moves the start voltage by that offset
       over the fitted Kvco. The first edge comes at 20 ns, when the
       frequency holds. The sampling pump is enabled after the operating
       point, which then converges at ff.
     - ``loop`` bench at every corner: transistor_free_offset_mhz, own row
       transistor_loop_share (the loop's own correction beside the drift
       measured before the first edge, at least half the model's), rows
       transistor_count_min, transistor_count_max and
       transistor_correction_ok; the share's known answers in
       ``tests/test_wave.cpp`` and ``tests/test_loopmeas.sh``.
   * - 27
     - The agreement row compared two loops. The settling run's vctrl had
       no varactor load and no helper (C2 0.21 pF against 0.48 pF in the
       filter bench at tt), and the model stepped on its own band while the
       settling run used the fit's code and Kvco (71.2 MHz/V at tt). ss read
       36.9 %.
     - serious
     - The settling top carries the disabled helper and a kit MIM sized to
       the QVCO's control-input capacitance, measured at the corner at the
       fit's code and lock voltage. The model's step runs on the fit's Kvco
       and lock voltage. The first reference edge waits to 50 ns, after the
       output buffer's delay has settled, whose drift had read as 13 to 17
       ps a cycle of correction at ss.
     - ``loop`` bench row agreement at every corner; the straight-law step
       tests in ``tests/model``; the varactor-load sizing tests in
       ``tests/params``.
   * - 28
     - Loop bandwidth 2.36 MHz at ss on code 6, which locks at 1.10 V on the
       flat top of the varactor curve (26 MHz/V). Kvco spans 26 to 67 MHz/V
       over the usable bands, which uses up the loop gain's whole window.
     - serious
     - A lock-voltage window. The ``vctrl_window`` comparator trips at vmid
       + 0.18 (vdd - vmid) and 0.60 vmid, and the control logic steps the
       band when the sampling loop's first exact lock window finds vctrl
       outside it. The model judges every band that reaches N fref within
       the window widened by 20 mV, at both ends and on every grid segment.
     - ``model`` bench rows loop_bw and phase_margin at every corner; own
       rows window_high_error and window_low_error (``vctrl_window``
       bench); logic cases with a lock outside, at and just inside each
       edge; the pump's tail fault, caught by loop_bw at ff.
   * - 29
     - The logic's cases run only on the plan's first-cut bands, never on
       the measured ones (12.5 to 18 MHz steps, the carry at 31/32, the
       extracted shift).
     - moderate
     - The logic bench runs its start, search and window cases on the
       ``model`` bench's parameter files of tt, ss and ff as well
       (``tests/cases/logic/measured_*.params``, from the CI run of d92337e).
       One case failed there: with code steps off, the loop locked at 1.10 V
       on code 13 while the QVCO was still 0.4 MHz below N fref, because a
       lock window reads exact while fewer than 32 cycles slip in it on the
       flat top of the varactor curve. A lock outside the vctrl window now
       waits for a third exact window.
     - ``logic`` bench on the measured files of every corner
       (window_without_code_steps_measured_tt among them). Three cases with
       the bands moved after the search stay listed misses
       (window_step_start in ``signoff/pending``).
   * - 30
     - CI was red on a clean clone. A whole run took 65.5 minutes and 372
       CPU minutes on 8 cores, with about 24 ngspice processes on 8 cores,
       and the bank, model and loop benches ran past their limits. The loop
       bench repeated the model bench's block measurements.
     - critical
     - ``make check`` runs the drawn blocks' configurations first and the
       top level with three quarters of the cores as benches
       (``SIGNOFF_JOBS``), and the loop and model benches run two decks
       each (``BENCH_JOBS``). The loop bench measures only what its phase
       step needs, and the model bench's run at 125 C no noise.
     - ``.ci/run`` prints the run's wall and CPU time (the CI run of
       971611b: 21.0 minutes and 115.8 CPU minutes on 8 cores);
       ``doc/bench_results.md`` records each bench's wall time in that run,
       every one within half of its limit.
   * - 31
     - I/Q at the outputs passed by the draw. On the 16 fixed-seed samples
       (extracted core) the tanks carried a mean of -1.24 deg and the
       outputs a sigma of 1.34 deg against the 1.0 deg that the budget
       gives them. With no mismatch the extracted core read -1.16 deg at
       the tanks, from 12.8 fF between neighbouring coupling pairs in one
       open stack, a ring of four links with one missing.
     - serious
     - A vss shield on metal2 in every gap of the coupling stack, so that
       each pair sees the same neighbours (no-mismatch error +0.015 deg at
       the tanks). The qvco bench carries the IP's divider on i and its
       disabled copy on q, which exposed +0.34 deg at the outputs from the
       copy's early clock charge, so the trim now sits on the running copy
       (+0.03 deg). The self-biased inverters' nfets, which carry 55 % of
       the buffers' timing variance, are 10/0.2 um. The buffers' own
       mismatch is still about 1.41 deg against its 0.6 deg share.
     - ``qvco`` bench, 16 samples at tt: own rows iq_mean (tanks, within
       0.5 deg), iq_sigma_out (outputs, at most 1.0 deg), iq_sigma and
       iq_error_out. In the CI run of 82c8dd6 iq_mean reads -0.12 deg and
       iq_sigma_out 1.50 deg, which stands in ``signoff/pending`` with
       three recorded attempts on the buffer (best 1.18 deg, which fails
       toggle_swing at ss and the power row).
   * - 32
     - The spur bench held vctrl at 0.85 V, where the sampling pump's idle
       outputs sat. At the window's edges it read -59.9, -62.4 and -58.2
       dBc at tt, ss and ff, and the lock phase moved by 8 to 18 deg over
       the range.
     - moderate
     - Both idle outputs run into one node that a two-stage follower holds
       at vctrl, with a standby tie of that node to vctrl. The output
       copies are 1.05 times the diode side, which keeps the charge per
       radian.
     - ``spur`` bench at both window edges (widened by 20 mV) and at vmid,
       every corner, row ref_spur on the worst of the three; its
       known-answer cases in ``tests/test_detector_measure.sh``.

Found during the design
-----------------------

These faults were found in the project's own runs while the review's
findings were being mended.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The reference removed in lock for 0.5 to 100 us and restored. Lock
       rose again 0.1 to 0.2 us after the return, fell about 1 us later
       when the window that spanned the gap was read as a loss of lock,
       and rose for good only after the helper had thrown vctrl to a rail
       and pulled it in again, 4.2 to 8.3 us after the return.
     - serious
     - The watchdog's loss of the reference is held in a flag until the clk
       domain has acknowledged it. The ctrl then clears lock, discards the
       running window and goes to RESUME on the same code with the
       sampling pump on, and relocks in 2.3 us.
     - ``logic`` bench cases reference_return_0u5 and
       reference_return_100u on every parameter set, which fail on any
       lock before the fresh windows.
   * - D2
     - The start bit from FAIL after three wrong sequences locked 20.1 us
       after the write at ss, because START read the wrong-sequence QVCO
       again before restarting it.
     - minor
     - With the QVCO running and seq_ok low, the start bit goes through
       RESTART first.
     - ``logic`` bench cases fail_left_by_start_bit and
       fail_left_by_run_enable on every parameter set.
   * - D3
     - The clk domain took the asynchronous rst_n straight on its clear
       pins, so a release between clk edges could break recovery and
       removal and let parts of the sequencer leave reset a cycle apart.
     - moderate
     - A two-flop reset release synchroniser in the clk domain, as the
       div_clk domain had. The SDC cuts rst_n, which reaches only the
       synchronisers.
     - ``flow`` bench rows setup_slack and hold_slack, which time the
       synchronisers' outputs as recovery and removal checks; the logic
       bench's register case; the reset test.
   * - D4
     - vmid was 0.37 vdd plus a current that cancels its temperature only
       because ss is hot and ff cold. At the crossings the window's trip
       points read -68.4 mV at ss and -40 C and +39.0 mV at ff, 125 C and
       1.71 V, against 20 mV.
     - moderate
     - vmid comes from its own generator on two diode copies of the bias
       core's reference device, with a share of vdd mixed in.
     - Own rows window_high_error and window_low_error at ss and -40 C
       and at ff, 125 C and 1.71 V; ``make crossings``.
   * - D5
     - The model's bias deck loaded the QVCO line with a diode and 30 fF,
       so its bias start (68, 109 and 49 ns) left out the tails' 3 pF of
       gate. The true figure was 152, 212 and 106 ns.
     - moderate
     - The deck loads the line with the whole QVCO and reads the start on
       a diode copy that probes the tail gates.
     - ``model`` bench, bias_settle_s at every corner; the margin to the
       START wait at ss stands in ``signoff/pending``.
   * - D6
     - At ss, -40 C and 1.71 V no output toggled at 3.87 to 4.15 GHz.
     - serious
     - Buffer bias from na over res_high_po, stronger drivers.
     - Own row output_edges_ss_cold.
   * - D7
     - After reset at ss, -40 C and 1.71 V, i toggled 939 ns after vco_en,
       past the first search window.
     - serious
     - Bypass gate held at vdd by an inverter; buffer line's compensation
       capacitor halved.
     - Own row reset_start_ss_cold.
   * - D8
     - Fixed mismatch samples other than the ``qvco`` bench's 16 put i and
       q outside ±3 deg; the tanks stayed within.
     - moderate
     - None yet: the buffers' timing mismatch, as for iq_sigma_out.
     - iq_error_out held open in ``signoff/pending``.
   * - D9
     - The relock figures came from a model whose QVCO holds its tuning
       curve from enable; the extracted QVCO's frequency keeps rising after
       each enable.
     - minor
     - Each relock figure says so.
     - Datasheet and README relock entries.
   * - D10
     - Since the bias block's buffer line, gmin and source stepping find
       no operating point for the whole macro at ff without a held start.
     - minor
     - The README gives the held start that the transistor loop deck uses.
     - ``loop`` bench at ff.
