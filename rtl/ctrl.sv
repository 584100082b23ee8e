// Start-up, band search, lock detection and standby control of boxqlock.
module ctrl #(
  // Waits in clk cycles of 16 ns. Bias start (100 ns) and QVCO start (36.5 ns at ss)
  // were measured on transistors, and each wait is at least twice the slowest of them.
  parameter int unsigned StartWait     = 20,   // 320 ns against 136.5 ns
  parameter int unsigned ResumeWait    = 6,    // 96 ns against 36.5 ns, bias kept on
  parameter int unsigned RestartOff    = 8,    // QVCO off between two starts
  parameter int unsigned SettleCycles  = 4,    // 8 reference cycles after a code change

  // Search windows in reference cycles. A count is one edge of div_clk, rising or
  // falling, so a window of W cycles reads 2 W at 4.000 GHz. Lock windows count
  // rising edges only and report them doubled.
  parameter int unsigned CoarseWindow  = 64,   // 31.25 MHz a count
  parameter int unsigned FineWindow    = 256,  // 7.8 MHz a count
  parameter int unsigned CoarseTarget  = 128,
  parameter int unsigned FineTarget    = 512,  // read fast above 3.996 GHz on average
  parameter int unsigned EdgeTolerance = 3,    // counts of a fine window at code 0 or 63

  parameter int unsigned AckTimeout    = 4,
  parameter int unsigned FlagWindow    = 16,   // 32 reference cycles
  parameter int unsigned RailWindows   = 4,
  parameter int unsigned RailSlip      = 2,    // counts, one div32 period
  parameter int unsigned RailBackstop  = 64,   // flag windows, 16.4 us
  parameter int unsigned MaxSteps      = 2,
  parameter int unsigned WindowSteps   = 2,    // code steps that bring vctrl into the window
  parameter int unsigned PresetWait    = 24,   // 384 ns of preset after a window step
  parameter int unsigned MaxHandovers  = 3,
  parameter int unsigned AcqTimeout    = 1024, // 16.4 us from the last helper flag
  parameter int unsigned MaxStarts     = 3,
  parameter int unsigned AliveTimeout  = 15,   // div_clk cycles without a clk heartbeat
  parameter logic [7:0]  Version       = 8'h10
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div_clk,

  input  logic       up_seen,
  input  logic       dn_seen,
  input  logic       seq_ok,
  input  logic       standby,
  input  logic       vctrl_high,    // vctrl above the lock-voltage window
  input  logic       vctrl_low,     // vctrl below it

  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic [5:0] bank,
  output logic       vco_en,
  output logic       div_en,
  output logic       ss_en,
  output logic       fll_en,
  output logic       fll_clear,
  output logic       preset,
  output logic       lock
);

  localparam int unsigned CountWidth = 13;

  typedef enum logic [3:0] {
    StIdle       = 4'd0,
    StStart      = 4'd1,
    StSearch     = 4'd2,
    StAcqHelper  = 4'd3,
    StAcqSample  = 4'd4,
    StLocked     = 4'd5,
    StStandby    = 4'd6,
    StResume     = 4'd7,
    StPowerDown  = 4'd8,
    StFail       = 4'd9,
    StRestart    = 4'd10,
    StWindowStep = 4'd11
  } state_e;

  typedef enum logic [2:0] {
    FailNone     = 3'd0,
    FailSearch   = 3'd1,
    FailAcquire  = 3'd2,
    FailSequence = 3'd3,
    FailClock    = 3'd4,
    FailRail     = 3'd5
  } fail_e;

  typedef enum logic [1:0] {
    PhSettle  = 2'd0,
    PhMeasure = 2'd1,
    PhVerify  = 2'd2,
    PhCheck   = 2'd3
  } search_phase_e;

  function automatic logic [CountWidth-2:0] gray_to_bin(logic [CountWidth-2:0] gray);
    logic [CountWidth-2:0] bin;
    bin[CountWidth-2] = gray[CountWidth-2];
    for (int i = CountWidth - 3; i >= 0; i--) bin[i] = bin[i+1] ^ gray[i];
    return bin;
  endfunction

  //////////////////////
  // DIV_CLK DOMAIN   //
  //////////////////////

  logic                  div_rst_meta_q, div_rst_n_q;
  logic                  req_q;
  logic                  req_meta_q, req_sync_q;
  logic [CountWidth-2:0] div_count_q;
  logic [CountWidth-2:0] gray_q;
  logic                  ack_q;
  logic                  beat_q;
  logic                  beat_meta_q, beat_sync_q, beat_last_q;
  logic [3:0]            alive_timer_q;
  logic                  ref_lost_q;       // held until the clk domain has taken it
  logic                  lost_ack_q;
  logic                  lost_ack_meta_q, lost_ack_sync_q;

  // Reset release synchroniser
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_rst_meta_q <= 1'b0;
      div_rst_n_q    <= 1'b0;
    end else begin
      div_rst_meta_q <= 1'b1;
      div_rst_n_q    <= div_rst_meta_q;
    end
  end

  // In lock every rising edge of div_clk falls on a clk edge, so the request is
  // first taken on the falling edge, half a reference period away from both.
  always_ff @(negedge div_clk or negedge div_rst_n_q) begin
    if (!div_rst_n_q) req_meta_q <= 1'b0;
    else              req_meta_q <= req_q;
  end

  // The counter runs free. A toggle of req_q asks for a snapshot, which is held
  // in Gray code and answered by a toggle of ack_q.
  always_ff @(posedge div_clk or negedge div_rst_n_q) begin
    if (!div_rst_n_q) begin
      req_sync_q  <= 1'b0;
      div_count_q <= '0;
      gray_q      <= '0;
      ack_q       <= 1'b0;
    end else begin
      req_sync_q  <= req_meta_q;
      div_count_q <= div_count_q + 1'b1;
      if (req_sync_q != ack_q) begin
        gray_q <= div_count_q ^ (div_count_q >> 1);
        ack_q  <= req_sync_q;
      end
    end
  end

  // Reference watchdog. clk is made from the reference, so a lost reference stops
  // every clk-domain check. div_clk keeps running and drops lock here instead.
  // The loss is held after the heartbeat returns, until the clk domain has
  // cleared lock_q and acknowledged it, so lock cannot rise on a stale state.
  always_ff @(posedge div_clk or negedge div_rst_n_q) begin
    if (!div_rst_n_q) begin
      beat_meta_q     <= 1'b0;
      beat_sync_q     <= 1'b0;
      beat_last_q     <= 1'b0;
      alive_timer_q   <= '0;
      ref_lost_q      <= 1'b0;
      lost_ack_meta_q <= 1'b0;
      lost_ack_sync_q <= 1'b0;
    end else begin
      beat_meta_q     <= beat_q;
      beat_sync_q     <= beat_meta_q;
      beat_last_q     <= beat_sync_q;
      lost_ack_meta_q <= lost_ack_q;
      lost_ack_sync_q <= lost_ack_meta_q;
      if (beat_sync_q != beat_last_q) begin
        alive_timer_q <= '0;
        if (lost_ack_sync_q) ref_lost_q <= 1'b0;
      end else if (alive_timer_q == 4'(AliveTimeout)) begin
        ref_lost_q <= 1'b1;
      end else begin
        alive_timer_q <= alive_timer_q + 1'b1;
        if (lost_ack_sync_q) ref_lost_q <= 1'b0;
      end
    end
  end

  //////////////////////
  // INPUT SYNCHRONISERS
  //////////////////////

  // Reset release synchroniser. rst_n comes free of clk, so the clk domain leaves
  // reset on the second clk edge after its release.
  logic clk_rst_meta_q, clk_rst_n_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clk_rst_meta_q <= 1'b0;
      clk_rst_n_q    <= 1'b0;
    end else begin
      clk_rst_meta_q <= 1'b1;
      clk_rst_n_q    <= clk_rst_meta_q;
    end
  end

  logic [6:0] in_meta_q, in_sync_q;
  logic       standby_s, seq_ok_s, up_s, dn_s, ack_s, high_s, low_s;

  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) begin
      in_meta_q <= '0;
      in_sync_q <= '0;
    end else begin
      in_meta_q <= {vctrl_low, vctrl_high, ack_q, dn_seen, up_seen, seq_ok, standby};
      in_sync_q <= in_meta_q;
    end
  end

  assign {low_s, high_s, ack_s, dn_s, up_s, seq_ok_s, standby_s} = in_sync_q;

  // Reference loss, acknowledged by level
  logic lost_meta_q, lost_sync_q;
  logic ref_back;

  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) begin
      lost_meta_q <= 1'b0;
      lost_sync_q <= 1'b0;
      lost_ack_q  <= 1'b0;
    end else begin
      lost_meta_q <= ref_lost_q;
      lost_sync_q <= lost_meta_q;
      lost_ack_q  <= lost_sync_q;
    end
  end

  assign ref_back = lost_sync_q && !lost_ack_q;

  //////////////////////
  // SNAPSHOT HANDSHAKE
  //////////////////////

  logic                  snap_req;
  logic                  snap_busy_q, snap_stale_q;
  logic [2:0]            snap_wait_q;
  logic                  snap_done_q, snap_ok_q;
  logic [CountWidth-1:0] snap_value_q;
  logic                  snap_level_q;

  // A request made while the last one is still unanswered is not issued, because
  // a second toggle would cancel the first and read a stale count. It times out.
  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) begin
      req_q        <= 1'b0;
      snap_busy_q  <= 1'b0;
      snap_stale_q <= 1'b0;
      snap_wait_q  <= '0;
      snap_done_q  <= 1'b0;
      snap_ok_q    <= 1'b0;
      snap_value_q <= '0;
      snap_level_q <= 1'b0;
    end else begin
      snap_done_q <= 1'b0;
      if (snap_req) begin
        // Level of div_clk at the request, which places it within half a period.
        // It is not used before the answer, so a metastable sample has settled.
        snap_level_q <= div_clk;
        snap_busy_q  <= 1'b1;
        snap_wait_q  <= '0;
        snap_stale_q <= (ack_s != req_q) || snap_busy_q;
        if (ack_s == req_q && !snap_busy_q) req_q <= ~req_q;
      end else if (snap_busy_q) begin
        if (!snap_stale_q && ack_s == req_q) begin
          snap_busy_q  <= 1'b0;
          snap_done_q  <= 1'b1;
          snap_ok_q    <= 1'b1;
          snap_value_q <= {gray_to_bin(gray_q), snap_level_q};
        end else if (snap_wait_q == 3'(AckTimeout - 1)) begin
          snap_busy_q <= 1'b0;
          snap_done_q <= 1'b1;
          snap_ok_q   <= 1'b0;
        end else begin
          snap_wait_q <= snap_wait_q + 1'b1;
        end
      end
    end
  end

  //////////////////////
  // COUNT WINDOWS    //
  //////////////////////

  // A window lies between two snapshots. Back-to-back windows share their
  // snapshots, so a sum of counts over many windows has one count of error.
  logic                  win_start, win_stop, win_repeat;
  logic [10:0]           win_length;
  logic                  win_run_q, win_repeat_q, win_first_q, win_tail_q;
  logic [10:0]           win_length_q, win_timer_q;
  logic [CountWidth-1:0] win_prev_q;
  logic                  win_prev_ok_q;
  logic                  win_done_q, win_ok_q;
  logic [CountWidth-1:0] win_count_q, win_rising_q;

  always_comb begin
    snap_req = 1'b0;
    if (!win_stop && win_start) begin
      snap_req = 1'b1;
    end else if (!win_stop && win_run_q && !win_tail_q && win_timer_q == '0) begin
      snap_req = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) begin
      win_run_q     <= 1'b0;
      win_repeat_q  <= 1'b0;
      win_first_q   <= 1'b0;
      win_tail_q    <= 1'b0;
      win_length_q  <= '0;
      win_timer_q   <= '0;
      win_prev_q    <= '0;
      win_prev_ok_q <= 1'b0;
      win_done_q    <= 1'b0;
      win_ok_q      <= 1'b0;
      win_count_q   <= '0;
      win_rising_q  <= '0;
    end else begin
      win_done_q <= 1'b0;
      if (win_stop) begin
        win_run_q  <= 1'b0;
        win_tail_q <= 1'b0;
      end else if (win_start) begin
        win_run_q    <= 1'b1;
        win_repeat_q <= win_repeat;
        win_first_q  <= 1'b1;
        win_tail_q   <= 1'b0;
        win_length_q <= win_length;
        win_timer_q  <= win_length - 1'b1;
      end else if (win_run_q) begin
        if (!win_tail_q) begin
          if (win_timer_q == '0) begin
            win_timer_q <= win_length_q - 1'b1;
            win_tail_q  <= !win_repeat_q;
          end else begin
            win_timer_q <= win_timer_q - 1'b1;
          end
        end
        if (snap_done_q) begin
          win_prev_q    <= snap_value_q;
          win_prev_ok_q <= snap_ok_q;
          if (win_first_q) begin
            win_first_q <= 1'b0;
          end else begin
            win_done_q  <= 1'b1;
            win_ok_q    <= snap_ok_q && win_prev_ok_q;
            win_count_q <= snap_value_q - win_prev_q;
            win_rising_q <= {snap_value_q[CountWidth-1:1] - win_prev_q[CountWidth-1:1], 1'b0};
            if (win_tail_q) begin
              win_run_q  <= 1'b0;
              win_tail_q <= 1'b0;
            end
          end
        end
      end
    end
  end

  //////////////////////
  // REGISTERS        //
  //////////////////////

  logic       start_bit_q, manual_q, run_en_q, step_en_q;
  logic [5:0] manual_band_q;
  logic [7:0] lock_window_q, lock_tol_q;
  logic       start_pulse;

  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) begin
      start_bit_q   <= 1'b0;
      manual_q      <= 1'b0;
      run_en_q      <= 1'b1;
      step_en_q     <= 1'b1;
      manual_band_q <= 6'd32;
      lock_window_q <= 8'd16;   // 128 reference cycles
      lock_tol_q    <= 8'd2;
    end else begin
      start_bit_q <= 1'b0;
      if (reg_we) begin
        unique case (reg_addr)
          3'd0: begin
            start_bit_q <= reg_wdata[0];
            manual_q    <= reg_wdata[1];
            run_en_q    <= reg_wdata[2];
            step_en_q   <= reg_wdata[3];
          end
          3'd1: manual_band_q <= reg_wdata[5:0];
          3'd4: lock_window_q <= reg_wdata;
          3'd5: lock_tol_q    <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  assign start_pulse = start_bit_q;

  // Lock windows in clk cycles and in counts, never shorter than 32 reference cycles
  logic [7:0]  window_units;
  logic [10:0] lock_clk_cycles;
  logic [12:0] lock_counts;   // 16 counts a unit of 8 reference cycles
  logic [5:0]  clear_windows;

  assign window_units    = (lock_window_q < 8'd4) ? 8'd4 : lock_window_q;
  assign lock_clk_cycles = {1'b0, window_units, 2'b00};
  assign lock_counts     = {1'b0, window_units, 4'b0000};
  assign clear_windows   = window_units[7:2];

  //////////////////////
  // SEQUENCER        //
  //////////////////////

  state_e        state_q, state_d;
  fail_e         fail_q, fail_d;
  search_phase_e phase_q, phase_d;
  logic [10:0]   timer_q, timer_d;
  logic [5:0]    code_q, code_d;
  logic [2:0]    bit_q, bit_d;
  logic          refine_q, refine_d;
  logic          long_q, long_d;                // fine decision on two windows
  logic [12:0]   first_count_q, first_count_d;
  logic [13:0]   pair_error_q, pair_error_d;    // fine read of the code tried at bit 1
  logic          pair_fast_q, pair_fast_d;
  logic [5:0]    result_q, result_d;
  logic [1:0]    starts_q, starts_d;
  logic          resume_path_q, resume_path_d;
  logic [1:0]    steps_q, steps_d;
  logic [1:0]    window_steps_q, window_steps_d;
  logic [1:0]    handovers_q, handovers_d;
  logic [6:0]    up_run_q, up_run_d, dn_run_q, dn_run_d;
  logic [7:0]    slip_q, slip_d;     // signed counts of div_clk against the reference in a flag run
  logic [5:0]    clear_run_q, clear_run_d;
  logic          up_acc_q, up_acc_d, dn_acc_q, dn_acc_d;
  logic [10:0]   acq_timer_q, acq_timer_d;
  logic [1:0]    exact_q, exact_d;
  logic [7:0]    drift_q, drift_d;   // signed running count against the reference
  logic [7:0]    last_count_q, last_count_d;
  logic          vco_en_q, vco_en_d, div_en_q, div_en_d;
  logic          ss_en_q, ss_en_d, fll_en_q, fll_en_d;
  logic          fll_clear_q, fll_clear_d, preset_q, preset_d, lock_q, lock_d;

  // Window count against its target, signed
  logic [12:0]        search_counts;
  logic signed [13:0] lock_error, drift_next;
  logic               search_fine, ambiguous, too_fast, plausible, lock_exact, lock_in_tol, drift_in_tol;
  logic signed [13:0] tol;

  assign search_fine   = (bit_q < 3'd2) || refine_q || (phase_q == PhVerify) || (phase_q == PhCheck);
  assign ambiguous     = !search_fine && (win_count_q >= 13'(CoarseTarget - 1)) &&
                         (win_count_q <= 13'(CoarseTarget));
  assign search_counts = search_fine ? 13'(2 * FineWindow) : 13'(2 * CoarseWindow);
  // A fine count of 511 may come from either side of the code midpoint
  // (3.9933 GHz), so a second window is added and the sum compared with 1023.
  logic [13:0] fine_sum;
  logic        fine_unsure;
  assign fine_sum      = {1'b0, first_count_q} + {1'b0, win_count_q};
  assign fine_unsure   = search_fine && !long_q && (win_count_q == 13'(FineTarget - 1));
  // Distance of a fine read from 4.000 GHz in counts of a two-window read (3.9 MHz)
  logic signed [13:0] fine_offset;
  logic [13:0]        fine_error;
  assign fine_offset   = long_q ? $signed(fine_sum) - $signed(14'(2 * FineTarget)) :
                                  ($signed({1'b0, win_count_q}) - $signed(14'(FineTarget))) <<< 1;
  assign fine_error    = fine_offset < 0 ? 14'(-fine_offset) : 14'(fine_offset);
  assign too_fast      = !search_fine ? (win_count_q >= 13'(CoarseTarget)) :
                         long_q       ? (fine_sum >= 14'(2 * FineTarget - 1)) :
                                        (win_count_q >= 13'(FineTarget));
  assign plausible     = (win_count_q > {1'b0, search_counts[12:1]}) &&
                         ({1'b0, win_count_q} < {1'b0, search_counts} + {2'b00, search_counts[12:1]});
  assign tol           = $signed({5'd0, lock_tol_q, 1'b0});
  assign lock_error    = $signed({1'b0, win_rising_q}) - $signed({1'b0, lock_counts});
  assign drift_next    = $signed({{6{drift_q[7]}}, drift_q}) + lock_error;
  assign lock_exact    = (lock_error == 14'sd0);
  assign lock_in_tol   = (lock_error <= tol) && (lock_error >= -tol);
  assign drift_in_tol  = (drift_next <= tol) && (drift_next >= -tol);

  logic signed [13:0] edge_error;
  assign edge_error = $signed({1'b0, win_count_q}) - $signed(14'(2 * FineWindow));

  // Helper windows count both edges, so a flag run's sum has one count of error
  logic signed [13:0] flag_error, slip_next;
  logic               slip_up, slip_down, up_only, dn_only;
  assign flag_error = $signed({1'b0, win_count_q}) - $signed(14'(4 * FlagWindow));
  assign slip_next  = $signed({{6{slip_q[7]}}, slip_q}) + flag_error;
  assign slip_up    = $signed(slip_q) >= $signed(8'(RailSlip));
  assign slip_down  = $signed(slip_q) <= -$signed(8'(RailSlip));
  assign up_only    = up_acc_q && !dn_acc_q;
  assign dn_only    = dn_acc_q && !up_acc_q;

  // A window step is taken toward the window while steps are left and the bank has a code that way
  logic window_step;
  assign window_step = step_en_q && window_steps_q != 2'(WindowSteps) &&
                       ((high_s && code_q != 6'd0) || (low_s && code_q != 6'd63));

  always_comb begin
    state_d       = state_q;
    fail_d        = fail_q;
    phase_d       = phase_q;
    timer_d       = (timer_q == '0) ? '0 : timer_q - 1'b1;
    code_d        = code_q;
    bit_d         = bit_q;
    refine_d      = refine_q;
    long_d        = long_q;
    first_count_d = first_count_q;
    pair_error_d  = pair_error_q;
    pair_fast_d   = pair_fast_q;
    result_d      = result_q;
    starts_d      = starts_q;
    resume_path_d = resume_path_q;
    steps_d       = steps_q;
    window_steps_d = window_steps_q;
    handovers_d   = handovers_q;
    up_run_d      = up_run_q;
    dn_run_d      = dn_run_q;
    slip_d        = slip_q;
    clear_run_d   = clear_run_q;
    up_acc_d      = up_acc_q;
    dn_acc_d      = dn_acc_q;
    acq_timer_d   = acq_timer_q;
    exact_d       = exact_q;
    drift_d       = drift_q;
    last_count_d  = last_count_q;
    vco_en_d      = vco_en_q;
    div_en_d      = div_en_q;
    ss_en_d       = ss_en_q;
    fll_en_d      = fll_en_q;
    fll_clear_d   = 1'b0;
    preset_d      = preset_q;
    lock_d        = lock_q;
    win_start     = 1'b0;
    win_stop      = 1'b0;
    win_repeat    = 1'b0;
    win_length    = lock_clk_cycles;

    if (win_done_q) begin
      last_count_d = win_ok_q ? win_rising_q[8:1] : 8'h00;
    end

    unique case (state_q)
      StIdle: begin
        vco_en_d = 1'b0;
        div_en_d = 1'b0;
        ss_en_d  = 1'b0;
        fll_en_d = 1'b0;
        preset_d = 1'b0;
        lock_d   = 1'b0;
        if (run_en_q && !standby_s) begin
          state_d  = StStart;
          timer_d  = 11'(StartWait - 1);
          starts_d = '0;
          fail_d   = FailNone;
        end
      end

      // BIAS AND QVCO START
      StStart: begin
        vco_en_d = 1'b1;
        div_en_d = 1'b1;
        preset_d = 1'b1;
        ss_en_d  = 1'b0;
        fll_en_d = 1'b0;
        resume_path_d = 1'b0;
        if (timer_q == '0) begin
          if (!seq_ok_s) begin
            if (starts_q == 2'(MaxStarts - 1)) begin
              state_d = StFail;
              fail_d  = FailSequence;
            end else begin
              starts_d = starts_q + 1'b1;
              state_d  = StRestart;
              vco_en_d = 1'b0;
              timer_d  = 11'(RestartOff - 1);
            end
          end else if (manual_q) begin
            code_d   = manual_band_q;
            result_d = manual_band_q;
            state_d  = StAcqHelper;
          end else begin
            state_d  = StSearch;
            phase_d  = PhSettle;
            bit_d    = 3'd5;
            refine_d = 1'b0;
            code_d  = 6'd32;
            timer_d = 11'(SettleCycles - 1);
          end
        end
      end

      StRestart: begin
        vco_en_d = 1'b0;
        if (timer_q == '0) begin
          vco_en_d = 1'b1;
          div_en_d = 1'b1;
          if (resume_path_q) begin
            state_d = StResume;
            timer_d = 11'(ResumeWait - 1);
          end else begin
            state_d = StStart;
            timer_d = 11'(StartWait - 1);
          end
        end
      end

      // BAND SEARCH
      StSearch: begin
        unique case (phase_q)
          PhSettle: begin
            if (timer_q == '0) begin
              win_start  = 1'b1;
              win_repeat = search_fine;
              win_length = search_fine ? 11'(FineWindow / 2) : 11'(CoarseWindow / 2);
              long_d     = 1'b0;
              phase_d    = PhMeasure;
            end
          end
          PhMeasure: begin
            if (win_done_q) begin
              if (!win_ok_q || !plausible) begin
                state_d = StFail;
                fail_d  = FailClock;
              end else if (ambiguous) begin
                // A coarse count next to its target is read again on a fine window
                refine_d   = 1'b1;
                win_start  = 1'b1;
                win_repeat = 1'b1;
                win_length = 11'(FineWindow / 2);
                long_d     = 1'b0;
              end else if (fine_unsure) begin
                long_d        = 1'b1;
                first_count_d = win_count_q;
              end else begin
                refine_d = 1'b0;
                long_d   = 1'b0;
                if (!too_fast) code_d[bit_q] = 1'b0;
                if (bit_q == 3'd1) begin
                  pair_error_d = fine_error;
                  pair_fast_d  = too_fast;
                end

                // The codes tried at bits 1 and 0 are neighbours. When they lie on
                // either side of 4.000 GHz the one read nearer is taken, since the
                // fixed threshold sits at half a band step for one step size only.
                // A tie keeps the threshold's choice.
                if (bit_q == 3'd0 && too_fast != pair_fast_q && pair_error_q != fine_error) begin
                  if (fine_error < pair_error_q) code_d = code_q;
                  else                           code_d = pair_fast_q ? code_q - 1'b1 : code_q + 1'b1;
                end
                if (bit_q == 3'd0) begin
                  if (code_d == 6'd0 || code_d == 6'd63) begin
                    phase_d  = PhVerify;
                    timer_d  = 11'(SettleCycles - 1);
                    win_stop = 1'b1;
                  end else begin
                    result_d = code_d;
                    state_d  = StAcqHelper;
                  end
                end else begin
                  bit_d  = bit_q - 1'b1;
                  code_d[bit_q - 1'b1] = 1'b1;
                  phase_d  = PhSettle;
                  timer_d  = 11'(SettleCycles - 1);
                  win_stop = 1'b1;
                end
              end
            end
          end
          // A code at either end of the bank is measured once more, on a fine window
          PhVerify: begin
            if (timer_q == '0) begin
              win_start  = 1'b1;
              win_length = 11'(FineWindow / 2);
              phase_d    = PhCheck;
            end
          end
          PhCheck: begin
            if (win_done_q) begin
              result_d = code_q;
              if (!win_ok_q) begin
                state_d = StFail;
                fail_d  = FailClock;
              end else if (edge_error > $signed(14'(EdgeTolerance)) ||
                           edge_error < -$signed(14'(EdgeTolerance))) begin
                state_d = StFail;
                fail_d  = FailSearch;
              end else begin
                state_d = StAcqHelper;
              end
            end
          end
          default: ;
        endcase
      end

      // ACQUIRE, HELPER ALONE
      StAcqHelper: begin
        up_acc_d    = up_acc_q || up_s;
        dn_acc_d    = dn_acc_q || dn_s;
        acq_timer_d = acq_timer_q + 1'b1;
        if (win_done_q && win_ok_q) begin
          if (slip_next > 14'sd100)       slip_d = 8'sd100;
          else if (slip_next < -14'sd100) slip_d = -8'sd100;
          else                            slip_d = slip_next[7:0];
        end
        if (timer_q == '0) begin
          timer_d     = 11'(FlagWindow - 1);
          fll_clear_d = 1'b1;
          up_acc_d    = 1'b0;
          dn_acc_d    = 1'b0;
          if (up_acc_q || dn_acc_q) begin
            acq_timer_d = '0;
            clear_run_d = '0;
            up_run_d    = up_only ? up_run_q + 1'b1 : '0;
            dn_run_d    = dn_only ? dn_run_q + 1'b1 : '0;
            if (up_run_d <= 7'd1 && dn_run_d <= 7'd1) slip_d = '0;

            // A helper at a rail flags one way while div_clk keeps slipping the
            // same way. On a pull-in the slip goes against the flags instead.
            if ((up_run_d >= 7'(RailWindows) && slip_down) ||
                (dn_run_d >= 7'(RailWindows) && slip_up) ||
                up_run_d == 7'(RailBackstop) || dn_run_d == 7'(RailBackstop)) begin
              up_run_d = '0;
              dn_run_d = '0;
              slip_d   = '0;
              if (!step_en_q || steps_q == 2'(MaxSteps) ||
                  (up_only && code_q == 6'd0) || (dn_only && code_q == 6'd63)) begin
                state_d = StFail;
                fail_d  = FailRail;
              end else begin
                steps_d = steps_q + 1'b1;
                code_d  = up_only ? code_q - 1'b1 : code_q + 1'b1;
              end
            end
          end else begin
            // At a rail the phase error wraps once a div32 period of slip, which
            // can leave one window without flags. A run ends on the second.
            clear_run_d = clear_run_q + 1'b1;
            if (clear_run_d >= 6'd2) begin
              up_run_d = '0;
              dn_run_d = '0;
              slip_d   = '0;
            end
            if (clear_run_d >= clear_windows) begin
              state_d    = StAcqSample;
              fll_en_d   = 1'b0;
              ss_en_d    = 1'b1;
              exact_d    = '0;
              win_start  = 1'b1;
              win_repeat = 1'b1;
            end
          end
        end
        if (acq_timer_q == 11'(AcqTimeout - 1)) begin
          state_d = StFail;
          fail_d  = FailAcquire;
        end
      end

      // WINDOW STEP, vctrl preset on the new code
      StWindowStep: begin
        ss_en_d  = 1'b0;
        fll_en_d = 1'b0;
        preset_d = 1'b1;
        if (timer_q == '0) state_d = StAcqHelper;
      end

      // ACQUIRE, SAMPLING LOOP ALONE
      StAcqSample: begin
        acq_timer_d = acq_timer_q + 1'b1;
        if (win_done_q) begin
          if (!win_ok_q || !lock_in_tol) begin
            if (handovers_q == 2'(MaxHandovers - 1)) begin
              state_d = StFail;
              fail_d  = FailAcquire;
            end else begin
              handovers_d = handovers_q + 1'b1;
              state_d     = StAcqHelper;
            end
          end else if (lock_exact && window_step) begin
            // The sampling loop holds the lock voltage once a window reads exact,
            // where the helper's dead zone left it up to some 50 mV off. Outside
            // the window the code steps toward it and the helper starts again
            // from vmid.
            state_d        = StWindowStep;
            window_steps_d = window_steps_q + 1'b1;
            code_d         = high_s ? code_q - 1'b1 : code_q + 1'b1;
            ss_en_d        = 1'b0;
            preset_d       = 1'b1;
            timer_d        = 11'(PresetWait - 1);
          end else if (lock_exact) begin
            // Outside the window Kvco is low and the sampling loop pulls in slowly,
            // while a window still reads exact with a few VCO cycles slipped. Lock
            // then waits for a third exact window.
            exact_d = exact_q + 1'b1;
            if (exact_q == ((high_s || low_s) ? 2'd2 : 2'd1)) begin
              state_d = StLocked;
              lock_d  = 1'b1;
              drift_d = '0;
            end
          end else begin
            exact_d = '0;
          end
        end
        if (acq_timer_q == 11'(AcqTimeout - 1) && state_d == StAcqSample) begin
          state_d = StFail;
          fail_d  = FailAcquire;
        end
      end

      // LOCKED, running count against the reference
      StLocked: begin
        if (win_done_q) begin
          if (!win_ok_q || !lock_in_tol || !drift_in_tol) begin
            lock_d      = 1'b0;
            state_d     = StAcqHelper;
            handovers_d = '0;
          end else begin
            drift_d = drift_next[7:0];
          end
        end
      end

      // STANDBY FROM LOCKED, pumps off first, code and vctrl kept
      StStandby: begin
        vco_en_d = 1'b0;
        div_en_d = 1'b0;
        if (!standby_s) begin
          state_d       = StResume;
          vco_en_d      = 1'b1;
          div_en_d      = 1'b1;
          timer_d       = 11'(ResumeWait - 1);
          starts_d      = '0;
          resume_path_d = 1'b1;
        end
      end

      StResume: begin
        vco_en_d = 1'b1;
        div_en_d = 1'b1;
        if (timer_q == '0) begin
          if (!seq_ok_s) begin
            if (starts_q == 2'(MaxStarts - 1)) begin
              state_d = StFail;
              fail_d  = FailSequence;
            end else begin
              starts_d = starts_q + 1'b1;
              state_d  = StRestart;
              vco_en_d = 1'b0;
              ss_en_d  = 1'b0;
              timer_d  = 11'(RestartOff - 1);
            end
          end else begin
            state_d     = StAcqSample;
            ss_en_d     = 1'b1;
            exact_d     = '0;
            handovers_d = '0;
            acq_timer_d = '0;
            win_start   = 1'b1;
            win_repeat  = 1'b1;
          end
        end
      end

      StPowerDown: begin
        vco_en_d = 1'b0;
        div_en_d = 1'b0;
        ss_en_d  = 1'b0;
        fll_en_d = 1'b0;
        preset_d = 1'b0;
        lock_d   = 1'b0;
        if (!standby_s) begin
          state_d  = StIdle;
        end
      end

      StFail: begin
        ss_en_d  = 1'b0;
        fll_en_d = 1'b0;
        preset_d = 1'b1;
        lock_d   = 1'b0;
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // Entry into the helper step, from the search, the sampling step or a loss of lock
    if (state_d == StAcqHelper && state_q != StAcqHelper) begin
      preset_d    = 1'b0;
      fll_en_d    = 1'b1;
      ss_en_d     = 1'b0;
      fll_clear_d = 1'b1;
      timer_d     = 11'(FlagWindow - 1);
      up_run_d    = '0;
      dn_run_d    = '0;
      slip_d      = '0;
      up_acc_d    = 1'b0;
      dn_acc_d    = 1'b0;
      clear_run_d = '0;
      acq_timer_d = '0;
      win_start   = 1'b1;
      win_repeat  = 1'b1;
      win_length  = 11'(FlagWindow);
      if (state_q == StSearch || state_q == StStart) begin
        handovers_d    = '0;
        steps_d        = '0;
        window_steps_d = '0;
      end
    end

    if (state_d != state_q) win_stop = (state_d != StAcqHelper && state_d != StAcqSample &&
                                        state_d != StLocked && state_d != StSearch);

    // STANDBY, RESTART AND RUN CONTROL
    if (!run_en_q) begin
      state_d  = StIdle;
      vco_en_d = 1'b0;
      div_en_d = 1'b0;
      ss_en_d  = 1'b0;
      fll_en_d = 1'b0;
      preset_d = 1'b0;
      lock_d   = 1'b0;
      win_stop = 1'b1;
    end else if (standby_s && state_q == StLocked) begin
      state_d  = StStandby;
      ss_en_d  = 1'b0;
      fll_en_d = 1'b0;
      lock_d   = 1'b0;
      win_stop = 1'b1;
      vco_en_d = vco_en_q;
      div_en_d = div_en_q;
    end else if (standby_s && state_q != StStandby && state_q != StPowerDown &&
                 state_q != StIdle) begin
      state_d  = StPowerDown;
      vco_en_d = 1'b0;
      div_en_d = 1'b0;
      ss_en_d  = 1'b0;
      fll_en_d = 1'b0;
      preset_d = 1'b0;
      lock_d   = 1'b0;
      win_stop = 1'b1;
    end else if (start_pulse) begin
      // A QVCO running in the wrong sequence is turned off first, as FAIL keeps
      // it after the third wrong start, and START would only read it again.
      if (vco_en_q && !seq_ok_s) begin
        state_d  = StRestart;
        timer_d  = 11'(RestartOff - 1);
        vco_en_d = 1'b0;
        div_en_d = 1'b1;
      end else begin
        state_d  = StStart;
        timer_d  = 11'(StartWait - 1);
      end
      starts_d      = '0;
      resume_path_d = 1'b0;
      fail_d        = FailNone;
      ss_en_d       = 1'b0;
      fll_en_d      = 1'b0;
      lock_d        = 1'b0;
      win_stop      = 1'b1;
    end else if (ref_back && (state_q == StLocked || state_q == StAcqSample)) begin
      // The running window spans the gap and is discarded, as one that overlaps
      // standby is, together with any decision taken on it in this cycle. The
      // sampling loop stays on, and RESUME restarts the lock windows.
      state_d        = StResume;
      fail_d         = fail_q;
      code_d         = code_q;
      window_steps_d = window_steps_q;
      handovers_d    = handovers_q;
      ss_en_d        = 1'b1;
      fll_en_d       = 1'b0;
      preset_d       = 1'b0;
      lock_d         = 1'b0;
      timer_d        = 11'(ResumeWait - 1);
      starts_d       = '0;
      resume_path_d  = 1'b1;
      win_stop       = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) begin
      state_q       <= StIdle;
      fail_q        <= FailNone;
      phase_q       <= PhSettle;
      timer_q       <= '0;
      code_q        <= 6'd32;
      bit_q         <= 3'd5;
      refine_q      <= 1'b0;
      long_q        <= 1'b0;
      first_count_q <= '0;
      pair_error_q  <= '0;
      pair_fast_q   <= 1'b0;
      result_q      <= '0;
      starts_q      <= '0;
      resume_path_q <= 1'b0;
      steps_q       <= '0;
      window_steps_q <= '0;
      handovers_q   <= '0;
      up_run_q      <= '0;
      dn_run_q      <= '0;
      slip_q        <= '0;
      clear_run_q   <= '0;
      up_acc_q      <= 1'b0;
      dn_acc_q      <= 1'b0;
      acq_timer_q   <= '0;
      exact_q       <= '0;
      drift_q       <= '0;
      last_count_q  <= '0;
      vco_en_q      <= 1'b0;
      div_en_q      <= 1'b0;
      ss_en_q       <= 1'b0;
      fll_en_q      <= 1'b0;
      fll_clear_q   <= 1'b0;
      preset_q      <= 1'b0;
      lock_q        <= 1'b0;
      beat_q        <= 1'b0;
    end else begin
      state_q       <= state_d;
      fail_q        <= fail_d;
      phase_q       <= phase_d;
      timer_q       <= timer_d;
      code_q        <= code_d;
      bit_q         <= bit_d;
      refine_q      <= refine_d;
      long_q        <= long_d;
      first_count_q <= first_count_d;
      pair_error_q  <= pair_error_d;
      pair_fast_q   <= pair_fast_d;
      result_q      <= result_d;
      starts_q      <= starts_d;
      resume_path_q <= resume_path_d;
      steps_q       <= steps_d;
      window_steps_q <= window_steps_d;
      handovers_q   <= handovers_d;
      up_run_q      <= up_run_d;
      dn_run_q      <= dn_run_d;
      slip_q        <= slip_d;
      clear_run_q   <= clear_run_d;
      up_acc_q      <= up_acc_d;
      dn_acc_q      <= dn_acc_d;
      acq_timer_q   <= acq_timer_d;
      exact_q       <= exact_d;
      drift_q       <= drift_d;
      last_count_q  <= last_count_d;
      vco_en_q      <= vco_en_d;
      div_en_q      <= div_en_d;
      ss_en_q       <= ss_en_d;
      fll_en_q      <= fll_en_d;
      fll_clear_q   <= fll_clear_d;
      preset_q      <= preset_d;
      lock_q        <= lock_d;
      beat_q        <= ~beat_q;
    end
  end

  //////////////////////
  // READ PORT        //
  //////////////////////

  logic [7:0] rdata_d, rdata_q;

  always_comb begin
    unique case (reg_addr)
      3'd0:    rdata_d = {window_steps_q, low_s, high_s, step_en_q, run_en_q, manual_q, 1'b0};
      3'd1:    rdata_d = {2'd0, manual_band_q};
      3'd2:    rdata_d = {lock, fail_q, state_q};
      3'd3:    rdata_d = last_count_q;
      3'd4:    rdata_d = lock_window_q;
      3'd5:    rdata_d = lock_tol_q;
      3'd6:    rdata_d = {steps_q, result_q};
      default: rdata_d = Version;
    endcase
  end

  always_ff @(posedge clk or negedge clk_rst_n_q) begin
    if (!clk_rst_n_q) rdata_q <= '0;
    else        rdata_q <= rdata_d;
  end

  // OUTPUTS
  assign reg_rdata = rdata_q;
  assign bank      = code_q;
  assign vco_en    = vco_en_q;
  assign div_en    = div_en_q;
  assign ss_en     = ss_en_q;
  assign fll_en    = fll_en_q;
  assign fll_clear = fll_clear_q;
  assign preset    = preset_q;
  assign lock      = lock_q && !ref_lost_q;

endmodule
