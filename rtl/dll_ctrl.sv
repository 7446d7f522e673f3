// Start-up sequencer, line selection, kick calibration and edge monitor of the DLL.
`timescale 1ns / 1ps

module dll_ctrl (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       in_win,
  input  logic       late7,
  input  logic       late3,
  input  logic       upper,
  input  logic       under,
  input  logic       edge_clk,
  output logic       bias_en,
  output logic       ldo_en,
  output logic       aflc_en,
  output logic       sel_fast,
  output logic [2:0] code,
  output logic       vctrl_rst,
  output logic       kick,
  output logic       flag_clr,
  output logic       locked,
  output logic       lock_lost,
  output logic       cal_fail,
  output logic       range_fail
);

  // STATES
  typedef enum logic [3:0] {
    OFF         = 4'd0,
    BIAS        = 4'd1,
    REGULATE    = 4'd2,
    VCTRL_RESET = 4'd3,
    FORCE       = 4'd4,
    PHASE       = 4'd5,
    KICK        = 4'd6,
    SETTLE      = 4'd7,
    CONFIRM     = 4'd8,
    LOCK        = 4'd9,
    SWITCH      = 4'd10,
    HALT        = 4'd11
  } state_t;

  localparam logic [2:0] ADDR_CONTROL   = 3'd0;
  localparam logic [2:0] ADDR_CODE_FAST = 3'd1;
  localparam logic [2:0] ADDR_CODE_SLOW = 3'd2;
  localparam logic [2:0] ADDR_LOCK      = 3'd3;
  localparam logic [2:0] ADDR_LOSS      = 3'd4;
  localparam logic [2:0] ADDR_REGULATOR = 3'd5;
  localparam logic [2:0] ADDR_STATUS    = 3'd6;
  localparam logic [2:0] ADDR_STATE     = 3'd7;

  localparam logic [3:0] BIAS_TICKS   = 4'd8;
  localparam logic [3:0] RESET_TICKS  = 4'd4;
  localparam logic [3:0] EDGE_WINDOW  = 4'd15;  // 16 ticks
  localparam logic [4:0] EDGE_MINIMUM = 5'd7;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [7:0] sync_first, sync_second;

  always_ff @(posedge clk_div or negedge reset_n)
    if (!reset_n) begin
      sync_first  <= 8'd0;
      sync_second <= 8'd0;
    end else begin
      sync_first  <= {edge_clk, under, upper, late3, late7, in_win, cmp_lo, cmp_hi};
      sync_second <= sync_first;
    end

  logic hi_now, lo_now, win_now, late7_now, late3_now, upper_now, under_now, edge_now;
  assign {edge_now, under_now, upper_now, late3_now, late7_now, win_now, lo_now, hi_now} = sync_second;

  // CONTROL REGISTERS
  logic       enable, cal_enable, force_enable, force_fast, warm_start;
  logic [2:0] code_fast, code_slow;
  logic [7:0] lock_count, loss_count, regulator_wait;

  // SEQUENCER STATE
  state_t      state, state_next;
  logic [10:0] timer, timer_next;
  logic [2:0]  cal_code, cal_code_next;
  logic [7:0]  win_count, win_count_next;
  logic        line_fast, line_fast_next;
  logic        switched, switched_next;   // a switch since the last lock
  logic        calibrated, calibrated_next;  // relock on the code after a kick stopped the line
  logic        after_kick, after_kick_next;  // a kick since the last lock or vctrl reset
  logic        hi_seen, hi_seen_next;
  logic        lo_seen, lo_seen_next;
  logic [1:0]  compare_history;           // comparing, one and two ticks back
  logic [6:0]  warm_ticks, warm_ticks_next;
  logic        hi_stale, hi_stale_next;   // asserted since a warm start handed over vctrl
  logic        lo_stale, lo_stale_next;

  // EDGE MONITOR STATE
  logic       edge_last;
  logic [3:0] edge_ticks, edge_ticks_next;
  logic [3:0] edge_toggles, edge_toggles_next;
  logic       edge_pending, edge_pending_next;  // one missing-edge event since the last lock
  logic [2:0] edge_quiet, edge_quiet_next;      // ticks since the last edge_clk toggle

  // STATUS
  logic       lost_flag, lost_flag_next;
  logic       cal_fail_flag, cal_fail_flag_next;
  logic       range_flag, range_flag_next;
  logic       missing_flag, missing_flag_next;
  logic [3:0] edge_events, edge_events_next;
  logic       write_code, write_code_fast;

  // SETTLE TIME AFTER A KICK
  function automatic logic [4:0] settle_ticks(input logic [2:0] level);
    case (level)
      3'd0:    settle_ticks = 5'd24;
      3'd1:    settle_ticks = 5'd12;
      3'd2:    settle_ticks = 5'd8;
      3'd3:    settle_ticks = 5'd6;
      3'd4:    settle_ticks = 5'd5;
      default: settle_ticks = 5'd4;
    endcase
  endfunction

  // STATE GROUPS
  function automatic logic loop_on(input state_t level);
    loop_on = level == FORCE || level == PHASE || level == KICK || level == SETTLE || level == CONFIRM || level == LOCK;
  endfunction

  function automatic logic pump_held(input state_t level);
    pump_held = level == VCTRL_RESET || level == SWITCH || level == HALT;
  endfunction

  function automatic logic pfd_phase(input state_t level);
    pfd_phase = level == FORCE || level == PHASE || level == CONFIRM || level == LOCK;
  endfunction

  logic running, comparing, monitoring, window_now;
  logic hi_trip, lo_trip, edge_trip, edge_toggle, edge_stopped, kick_window;
  logic [4:0] edge_total;
  logic [10:0] regulator_ticks;
  logic settle_last;

  always_comb begin
    running     = loop_on(state);
    comparing   = pfd_phase(state);
    monitoring  = running;
    kick_window = after_kick && (state == KICK || state == SETTLE || state == CONFIRM);
    window_now  = !upper_now && !under_now;

    // EDGE MONITOR
    edge_toggle     = edge_now ^ edge_last;
    edge_quiet_next = edge_toggle ? 3'd0 : (edge_quiet == 3'd7 ? 3'd7 : edge_quiet + 3'd1);
    edge_stopped    = edge_quiet_next >= 3'd4;

    // COMPARATOR QUALIFICATION
    // A weak loop (a(0) = 1/56) needs up to 85 ticks to pull vctrl from the top of the pump under the
    // release of cmp_hi, so a comparator asserted at a warm start's hand-over waits until it reads clear,
    // or 96 ticks.
    warm_ticks_next = warm_ticks == 7'd0 ? 7'd0 : warm_ticks - 7'd1;
    hi_stale_next   = hi_stale && warm_ticks != 7'd0 && !(compare_history[1] && !hi_now);
    lo_stale_next   = lo_stale && warm_ticks != 7'd0 && !(compare_history[1] && !lo_now);

    // A sample counts while the PFD is in control or the AFLC forces toward that rail. The samples are
    // two ticks old, so the state is taken two ticks back, and edges must be arriving because a stopped
    // line leaves the AFLC flops holding a stale region.
    hi_seen_next = compare_history[1] && edge_quiet_next < 3'd4 && !hi_stale_next && hi_now && !under_now;
    lo_seen_next = compare_history[1] && edge_quiet_next < 3'd4 && !lo_stale_next && lo_now && !upper_now;
    hi_trip      = hi_seen_next && hi_seen;
    lo_trip      = lo_seen_next && lo_seen;

    edge_total        = {1'b0, edge_toggles} + {4'd0, edge_toggle};
    edge_trip         = 1'b0;
    edge_ticks_next   = 4'd0;
    edge_toggles_next = 4'd0;
    if (monitoring) begin
      if (edge_ticks == EDGE_WINDOW) begin
        edge_trip = edge_total < EDGE_MINIMUM;
      end else begin
        edge_ticks_next   = edge_ticks + 4'd1;
        edge_toggles_next = edge_total[3:0];
      end
    end

    regulator_ticks = {regulator_wait, 3'b000};
    settle_last     = timer[4:0] == settle_ticks(cal_code) - 5'd1;

    state_next         = state;
    timer_next         = timer + 11'd1;
    cal_code_next      = cal_code;
    win_count_next     = 8'd0;
    line_fast_next     = line_fast;
    switched_next      = switched;
    calibrated_next    = calibrated;
    after_kick_next    = after_kick;
    edge_pending_next  = edge_pending;
    lost_flag_next     = lost_flag;
    cal_fail_flag_next = cal_fail_flag;
    range_flag_next    = range_flag;
    missing_flag_next  = missing_flag;
    edge_events_next   = edge_events;
    write_code         = 1'b0;
    write_code_fast    = line_fast;

    // STEPS
    case (state)
      OFF: begin
        timer_next = 11'd0;
        if (enable) begin
          state_next         = BIAS;
          line_fast_next     = force_enable ? force_fast : 1'b1;
          switched_next      = 1'b0;
          calibrated_next    = 1'b0;
          edge_pending_next  = 1'b0;
          cal_fail_flag_next = 1'b0;
          range_flag_next    = 1'b0;
        end
      end

      BIAS:
        if (timer[3:0] == BIAS_TICKS - 4'd1) begin
          state_next = REGULATE;
          timer_next = 11'd0;
        end

      // The first vctrl reset is skipped on a warm start, which keeps the last vctrl.
      REGULATE:
        if (timer + 11'd1 >= regulator_ticks) begin
          state_next = VCTRL_RESET;
          timer_next = 11'd0;
          if (warm_start) begin
            state_next      = FORCE;
            warm_ticks_next = 7'd95;
            hi_stale_next   = hi_now;
            lo_stale_next   = lo_now;
          end
        end

      VCTRL_RESET, SWITCH:
        if (timer[3:0] == RESET_TICKS - 4'd1) begin
          state_next = FORCE;
          timer_next = 11'd0;
        end

      FORCE:
        if (window_now) state_next = PHASE;

      PHASE:
        if (win_now) begin
          state_next    = CONFIRM;
          cal_code_next = 3'd0;
          if (cal_enable && !calibrated) begin
            state_next         = KICK;
            cal_fail_flag_next = 1'b0;
          end
        end

      KICK: begin
        state_next      = SETTLE;
        timer_next      = 11'd0;
        after_kick_next = 1'b1;
      end

      // A kick is late on either flag. late3 is only judged at code 0, where it means the loop is too strong.
      // A kick that stops the line has taken D beyond the line's edge-loss limit, which is above 8T/7, so it
      // is late as well.
      SETTLE:
        if (edge_stopped || edge_trip) begin
          write_code         = 1'b1;
          cal_fail_flag_next = cal_code == 3'd0 && late3_now;
        end else if (settle_last) begin
          if (late7_now || late3_now || cal_code == 3'd7) begin
            state_next         = CONFIRM;
            write_code         = 1'b1;
            cal_fail_flag_next = (cal_code == 3'd0 && late3_now) || !(late7_now || late3_now);
          end else begin
            state_next    = KICK;
            cal_code_next = cal_code + 3'd1;
          end
        end

      CONFIRM:
        if (win_now && !(kick_window && (edge_stopped || edge_trip))) begin
          win_count_next = win_count + 8'd1;
          if (win_count + 8'd1 >= lock_count) begin
            state_next        = LOCK;
            win_count_next    = 8'd0;
            switched_next     = 1'b0;
            calibrated_next   = 1'b0;
            edge_pending_next = 1'b0;
          end
        end

      LOCK:
        if (!win_now) begin
          win_count_next = win_count + 8'd1;
          if (win_count + 8'd1 >= loss_count) begin
            state_next     = VCTRL_RESET;
            timer_next     = 11'd0;
            win_count_next = 8'd0;
            lost_flag_next = 1'b1;
          end
        end

      default: timer_next = 11'd0;
    endcase

    // KICK THAT STOPPED THE LINE
    // vctrl stays where the kick left it, because a dead line neither forces nor compares. It is reset, and
    // the loop relocks on the calibrated code. The stop says nothing of the line's range.
    if (kick_window && (edge_stopped || edge_trip) && state != KICK) begin
      state_next        = VCTRL_RESET;
      calibrated_next   = 1'b1;
      missing_flag_next = 1'b1;
      if (edge_events != 4'hf) edge_events_next = edge_events + 4'd1;
    end

    // LINE SELECTION
    // A second missing-edge event before lock counts as cmp_hi: the line is too slow, or it
    // passes only part of the edges and would otherwise relock on them for ever.
    if (running && (hi_trip || (edge_trip && edge_pending && !kick_window))) begin
      if (line_fast || switched) begin
        state_next      = HALT;
        range_flag_next = 1'b1;
      end else begin
        state_next     = SWITCH;
        line_fast_next = 1'b1;
        switched_next  = 1'b1;
      end
    end else if (running && lo_trip) begin
      if (!line_fast || switched) begin
        state_next      = HALT;
        range_flag_next = 1'b1;
      end else begin
        state_next     = SWITCH;
        line_fast_next = 1'b0;
        switched_next  = 1'b1;
      end
    end else if (running && edge_trip && !kick_window) begin
      state_next        = VCTRL_RESET;
      edge_pending_next = 1'b1;
      missing_flag_next = 1'b1;
      if (edge_events != 4'hf) edge_events_next = edge_events + 4'd1;
    end

    if (state_next == LOCK || (state_next != state && pump_held(state_next))) after_kick_next = 1'b0;

    if (state_next != state && pump_held(state_next)) begin
      timer_next        = 11'd0;
      win_count_next    = 8'd0;
      edge_ticks_next   = 4'd0;
      edge_toggles_next = 4'd0;
      if (state_next == SWITCH) begin
        edge_pending_next = 1'b0;
        calibrated_next   = 1'b0;
      end
      if (state == LOCK) lost_flag_next = 1'b1;
    end

    if (!enable) begin
      state_next = OFF;
      timer_next = 11'd0;
    end
  end

  // SEQUENCER REGISTERS
  always_ff @(posedge clk_div or negedge reset_n)
    if (!reset_n) begin
      state           <= OFF;
      timer           <= 11'd0;
      cal_code        <= 3'd0;
      win_count       <= 8'd0;
      line_fast       <= 1'b1;
      switched        <= 1'b0;
      calibrated      <= 1'b0;
      after_kick      <= 1'b0;
      hi_seen         <= 1'b0;
      lo_seen         <= 1'b0;
      compare_history <= 2'b00;
      warm_ticks      <= 7'd0;
      hi_stale        <= 1'b0;
      lo_stale        <= 1'b0;
      edge_last       <= 1'b0;
      edge_quiet      <= 3'd7;
      edge_ticks      <= 4'd0;
      edge_toggles    <= 4'd0;
      edge_pending    <= 1'b0;
      cal_fail_flag   <= 1'b0;
      range_flag      <= 1'b0;
      edge_events     <= 4'd0;
    end else begin
      state           <= state_next;
      timer           <= timer_next;
      cal_code        <= cal_code_next;
      win_count       <= win_count_next;
      line_fast       <= line_fast_next;
      switched        <= switched_next;
      calibrated      <= calibrated_next;
      after_kick      <= after_kick_next;
      hi_seen         <= hi_seen_next;
      lo_seen         <= lo_seen_next;
      compare_history <= {compare_history[0], comparing};
      warm_ticks      <= warm_ticks_next;
      hi_stale        <= hi_stale_next;
      lo_stale        <= lo_stale_next;
      edge_last       <= edge_now;
      edge_quiet      <= edge_quiet_next;
      edge_ticks      <= edge_ticks_next;
      edge_toggles    <= edge_toggles_next;
      edge_pending    <= edge_pending_next;
      cal_fail_flag   <= cal_fail_flag_next;
      range_flag      <= range_flag_next;
      edge_events     <= edge_events_next;
    end

  // OUTPUTS
  // Every output is a flop so that no decode glitch reaches the one-shot or the pump.
  logic last_settle_next;
  assign last_settle_next = state_next == SETTLE && timer_next[4:0] == settle_ticks(cal_code_next) - 5'd1;

  always_ff @(posedge clk_div or negedge reset_n)
    if (!reset_n) begin
      bias_en   <= 1'b0;
      ldo_en    <= 1'b0;
      aflc_en   <= 1'b0;
      sel_fast  <= 1'b1;
      code      <= 3'd0;
      vctrl_rst <= 1'b1;
      kick      <= 1'b0;
      flag_clr  <= 1'b1;
      locked    <= 1'b0;
    end else begin
      bias_en   <= state_next != OFF;
      ldo_en    <= state_next != OFF && state_next != BIAS;
      aflc_en   <= loop_on(state_next);
      sel_fast  <= line_fast_next;
      vctrl_rst <= pump_held(state_next)
                   || ((state_next == OFF || state_next == BIAS || state_next == REGULATE) && !warm_start);
      kick      <= state_next == KICK;
      flag_clr  <= !(state_next == KICK || (state_next == SETTLE && !last_settle_next));
      locked    <= state_next == LOCK;
      if (state_next == KICK || state_next == SETTLE)       code <= cal_code_next;
      else if (write_code)                                  code <= cal_code;
      else if (state_next == CONFIRM || state_next == LOCK) code <= line_fast_next ? code_fast : code_slow;
      else                                                  code <= 3'd0;
    end

  assign lock_lost  = lost_flag;
  assign cal_fail   = cal_fail_flag;
  assign range_fail = range_flag;

  // REGISTER WRITES
  always_ff @(posedge clk_div or negedge reset_n)
    if (!reset_n) begin
      enable         <= 1'b1;
      cal_enable     <= 1'b1;
      force_enable   <= 1'b0;
      force_fast     <= 1'b0;
      warm_start     <= 1'b0;
      code_fast      <= 3'd0;
      code_slow      <= 3'd0;
      lock_count     <= 8'd16;
      loss_count     <= 8'd4;
      regulator_wait <= 8'd32;
      lost_flag      <= 1'b0;
      missing_flag   <= 1'b0;
    end else begin
      lost_flag    <= lost_flag_next;
      missing_flag <= missing_flag_next;

      // A write of 1 clears a sticky bit, unless the same tick sets it again.
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL: {warm_start, force_fast, force_enable, cal_enable, enable} <= reg_wdata[4:0];
          ADDR_CODE_FAST: code_fast <= reg_wdata[2:0];
          ADDR_CODE_SLOW: code_slow <= reg_wdata[2:0];
          ADDR_LOCK: lock_count <= reg_wdata;
          ADDR_LOSS: loss_count <= reg_wdata;
          ADDR_REGULATOR: regulator_wait <= reg_wdata;
          ADDR_STATUS: begin
            if (reg_wdata[1]) lost_flag <= lost_flag_next && !lost_flag;
            if (reg_wdata[5]) missing_flag <= missing_flag_next && !missing_flag;
          end
          default: ;
        endcase
      // The calibration result overrides a register write in the same tick.
      if (write_code && write_code_fast)  code_fast <= cal_code;
      if (write_code && !write_code_fast) code_slow <= cal_code;
    end

  // REGISTER READS
  always_comb
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {3'd0, warm_start, force_fast, force_enable, cal_enable, enable};
      ADDR_CODE_FAST: reg_rdata = {5'd0, code_fast};
      ADDR_CODE_SLOW: reg_rdata = {5'd0, code_slow};
      ADDR_LOCK:      reg_rdata = lock_count;
      ADDR_LOSS:      reg_rdata = loss_count;
      ADDR_REGULATOR: reg_rdata = regulator_wait;
      ADDR_STATUS:    reg_rdata = {2'd0, missing_flag, range_flag, cal_fail_flag, line_fast, lost_flag, state == LOCK};
      ADDR_STATE:     reg_rdata = {edge_events, state};
    endcase

endmodule
