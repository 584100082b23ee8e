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
       seq_ok low belongs to the logic bench (pending).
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
       loop_bw and phase_margin (pending).
   * - 5
     - One div32 count in 128 reference cycles is 31 MHz, about one LSB, so
       the search can keep a band whose centre is far off and LOCKED drops
       the helper with the loop slipping.
     - serious
     - 8 MHz a count for the last two decisions; LOCKED needs up_seen and
       dn_seen clear; a flag still set after 2 us steps the code, twice at
       most; ACQUIRE times out into FAIL.
     - Logic cases (a band read one count off, a target outside every band)
       and the model row cold_start (pending).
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
     - Logic cases, div_clk stopped mid-window and after RESUME (pending).
   * - 9
     - Standby asked during SEARCH keeps a trial code, and RESUME then locks
       at the wrong N.
     - serious
     - Code and vctrl are kept only from LOCKED; standby from any other state
       powers down and exits through START.
     - Logic cases, standby in every state (pending).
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
     - ``bias_op`` (start-up time) and ``qvco_start`` benches; the waits and
       the model are pending with the logic.
   * - S2
     - A flop clocked by I that samples Q reads 0 in the correct mode (Q lags
       I), so every good start is judged wrong.
     - serious
     - The sequence flop in the Q buffer is clocked by the rising edge of Q
       and samples I: seq_ok is 1 when Q lags I.
     - ``qvco_seq`` bench prints seq_ok from both starting sequences (rows
       sequence_from_lag and sequence_from_lead at tt; ss and ff pending).
   * - S3
     - In LOCKED each count window starts afresh, so a lasting error of up to
       about 15 MHz never trips the two-count loss-of-lock test.
     - serious
     - LOCKED also keeps a running difference of div32 and reference cycles
       across windows, never restarted, and declares loss of lock when it
       moves by more than the synchroniser's uncertainty.
     - Logic case with vctrl at its limit and the oscillator 10 MHz off
       (pending with the logic).
   * - S4
     - A linear CML stage passes the QVCO swing to the detector slope. A
       replica sets the stage but not the oscillator amplitude, so the slope
       follows core current and coil Q beyond the 15% budget.
     - serious
     - A peak detector on the CML output servos a triode degeneration
       device of the stage, so the real output amplitude is held to a tap on
       the replica string.
     - ``outbuf_drive`` bench at tap swings of 0.45, 0.65 and 0.9 V (row
       slope_regulation, at most 15%).
   * - S5
     - The search keeps a bit only when the trial is too fast, so it can end
       a whole band step from the target with vctrl 0.38 V from vmid.
     - moderate
     - Each count is compared with a target half a band step below
       4.000 GHz, so the search ends on the nearest code.
     - Model test with the bands shifted through a whole step (pending with
       the logic).
   * - S6
     - The relock row counts only the sampling pump's leakage, not the helper
       pump, the preset switch and the varactors on vctrl.
     - serious
     - The total current into vctrl at 125 C, with both pumps, the filter's
       preset switch and the QVCO in their standby states, is measured over
       the lock-voltage range and the worst value goes to the model.
     - ``vctrl_leak`` bench at ss (row standby_leak, at most 5 nA); the model
       that uses it is pending.
