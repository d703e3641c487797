// Start-up, calibration, relock and lock sequencer of the controller.
module ctrl_sequencer #(
  parameter int WIDTH         = 12,
  parameter int TARGET        = 64,     // FB count of a 64-cycle window at the right band
  parameter int END_TOLERANCE = TARGET / 32,  // counts an end band may lie beyond the target
  parameter int SETTLE_CYCLES = 4,
  parameter int GUARD_CYCLES  = 2,      // CLK_EN low before any analog control moves, at least 2
  parameter int SETTLE_WAIT   = 1325,   // cycles after FS falls, five bias low-pass time constants
  parameter int FAIL_CYCLES   = 16384,  // start-up phase without agreement before CAL_FAIL
  parameter int FS_COUNT_MIN  = 17,     // plausible 64-cycle counts at N = 12, 0.8 to 5.0 GHz
  parameter int FS_COUNT_MAX  = 106,
  parameter int START_N       = 12,
  parameter int START_BAND    = 16
) (
  input  logic             clk,
  input  logic             rst_n,       // reference domain, releases first
  input  logic             rst_late_n,  // analog controls and watch, asserts 3 edges after rst_n

  // MEASUREMENTS
  output logic             count_start,
  output logic             count_long,
  input  logic             count_done,
  input  logic [WIDTH-1:0] count,
  output logic             trim_start,
  output logic [WIDTH-1:0] gain_low,
  output logic [WIDTH-1:0] gain_high,
  input  logic             trim_done,
  input  logic             trim_valid,
  input  logic [4:0]       trim_value,
  output logic             lock_restart,
  input  logic             acquired,
  input  logic             lost,
  input  logic             stalled,
  input  logic             alive,
  input  logic             alarm,       // synchronised watchdog alarm
  output logic             watch,

  // REGISTERS
  input  logic [3:0]       n_request,
  input  logic             relock_write,
  input  logic             recal_write,
  output logic             lol_set,
  output logic             cal_fail,
  output logic             cal_done,
  output logic             busy,
  output logic             pending,
  output logic [76:0]      table_entries,

  // ANALOG CONTROLS
  output logic [4:0]       band,
  output logic [4:0]       trim,
  output logic [3:0]       n,
  output logic             fs,
  output logic             en,
  output logic             pfd_en,
  output logic             pre_en,
  output logic [1:0]       pre_sel,
  output logic             clk_en,
  output logic             lock
);

  localparam int RESET_WAIT = 3;  // rst_late_n is released by then

  localparam logic [1:0] PRESET_MID  = 2'd0;  // 0.30 V
  localparam logic [1:0] PRESET_LOW  = 2'd1;  // 0.20 V
  localparam logic [1:0] PRESET_HIGH = 2'd2;  // 0.40 V

  typedef enum logic [4:0] {
    S_RESET, S_FS_START, S_FS_COUNT, S_FS_WAIT, S_AGREE, S_CAL_N,
    S_SEARCH_SET, S_SEARCH_SETTLE, S_SEARCH_COUNT, S_SEARCH_DECIDE,
    S_GAIN_SETTLE, S_GAIN_COUNT, S_TRIM_START, S_TRIM_WAIT, S_CAL_END,
    S_RELOCK, S_ACQUIRE, S_ACQUIRING, S_LOCKED, S_LEAVE, S_LOSS, S_WAIT_CLOCKS,
    S_RESTART, S_FAIL, S_FAILED
  } state_t;

  // SEQUENCER STATE
  state_t           state, state_d;
  logic [10:0]      timer, timer_d;
  logic [14:0]      timeout, timeout_d;
  logic [2:0]       step, step_d;
  logic [4:0]       trial, trial_d;
  logic [4:0]       found, found_d;
  logic             accepted, accepted_d;
  logic [WIDTH-1:0] low_count, low_count_d;
  logic [WIDTH-1:0] high_count, high_count_d;
  logic [WIDTH-1:0] previous, previous_d;
  logic             have_previous, have_previous_d;
  logic             for_cal, for_cal_d;
  logic             gain_step, gain_step_d;
  logic [WIDTH-1:0] gain_low_d, gain_high_d;
  logic [3:0]       cal_n, cal_n_d;
  logic [4:0]       trim_d;
  logic             clk_en_d, lock_d, watch_d, cal_fail_d, cal_done_d;
  logic             relock_pending, relock_pending_d;
  logic             recal_pending, recal_pending_d;
  logic             table_write, table_clear;

  // ANALOG CONTROLS, NEXT VALUES
  logic [4:0] band_d;
  logic [3:0] n_d;
  logic       fs_d, en_d, pfd_en_d, pre_en_d;
  logic [1:0] pre_sel_d;

  // TRIM TABLE, INDEX N - 6
  logic [4:0] table_band  [0:6];
  logic [4:0] table_trim  [0:6];
  logic [6:0] table_valid;

  logic [2:0] index_cal;
  logic [2:0] index_request;
  logic [2:0] index_now;
  assign index_cal     = 3'(cal_n - 4'd6);
  assign index_request = 3'(n_request - 4'd6);
  assign index_now     = 3'(n - 4'd6);

  // SEARCH HELPERS
  logic [4:0]       next_trial;
  logic [WIDTH-1:0] low_distance, high_distance;
  logic             at_top, at_bottom, search_failed, take_upper;

  assign next_trial = step < 3'd5 ? (found | (5'd16 >> step))
                    : (accepted && found != 5'd31) ? found + 5'd1 : found;

  assign low_distance  = low_count  >= WIDTH'(TARGET) ? low_count - WIDTH'(TARGET)  : WIDTH'(TARGET) - low_count;
  assign high_distance = high_count >= WIDTH'(TARGET) ? high_count - WIDTH'(TARGET) : WIDTH'(TARGET) - high_count;
  assign at_top        = accepted && found == 5'd31;
  assign at_bottom     = !accepted && found == 5'd0;
  assign search_failed = (at_top && low_count < WIDTH'(TARGET - END_TOLERANCE))
                      || (at_bottom && low_count > WIDTH'(TARGET + END_TOLERANCE));
  assign take_upper    = !at_top && high_distance < low_distance;

  // AGREEMENT OF TWO COUNTS
  logic [WIDTH-1:0] count_step;
  logic             agrees;

  assign count_step = count >= previous ? count - previous : previous - count;
  assign agrees     = have_previous && count_step <= WIDTH'(1);

  // NEXT STATE
  always_comb begin
    state_d          = state;
    timer_d          = timer;
    timeout_d        = timeout;
    step_d           = step;
    trial_d          = trial;
    found_d          = found;
    accepted_d       = accepted;
    low_count_d      = low_count;
    high_count_d     = high_count;
    previous_d       = previous;
    have_previous_d  = have_previous;
    for_cal_d        = for_cal;
    gain_step_d      = gain_step;
    gain_low_d       = gain_low;
    gain_high_d      = gain_high;
    cal_n_d          = cal_n;
    trim_d           = trim;
    clk_en_d         = clk_en;
    lock_d           = lock;
    watch_d          = watch;
    cal_fail_d       = cal_fail;
    cal_done_d       = cal_done;
    relock_pending_d = relock_pending;
    recal_pending_d  = recal_pending;
    band_d           = band;
    n_d              = n;
    fs_d             = fs;
    en_d             = en;
    pfd_en_d         = pfd_en;
    pre_en_d         = pre_en;
    pre_sel_d        = pre_sel;
    count_start      = 1'b0;
    count_long       = 1'b0;
    trim_start       = 1'b0;
    lock_restart     = 1'b0;
    lol_set          = 1'b0;
    table_write      = 1'b0;
    table_clear      = 1'b0;

    case (state)
      // START-UP
      S_RESET: begin
        timer_d = timer + 1'b1;
        if (timer == 11'(RESET_WAIT)) begin
          en_d      = 1'b1;
          fs_d      = 1'b1;
          band_d    = 5'(START_BAND);
          n_d       = 4'(START_N);
          pre_en_d  = 1'b1;
          pre_sel_d = PRESET_MID;
          pfd_en_d  = 1'b0;
          state_d   = S_FS_START;
        end
      end

      S_FS_START: begin
        count_start     = 1'b1;
        timeout_d       = '0;
        have_previous_d = 1'b0;
        state_d         = S_FS_COUNT;
      end

      S_FS_COUNT: begin
        timeout_d = timeout + 1'b1;
        if (timeout == 15'(FAIL_CYCLES - 1)) begin
          timer_d = '0;
          state_d = S_FAIL;
        end else if (count_done) begin
          if (count >= WIDTH'(FS_COUNT_MIN) && count <= WIDTH'(FS_COUNT_MAX)
              && agrees) begin
            fs_d    = 1'b0;
            timer_d = '0;
            state_d = S_FS_WAIT;
          end else begin
            previous_d      = count;
            have_previous_d = count >= WIDTH'(FS_COUNT_MIN) && count <= WIDTH'(FS_COUNT_MAX);
            count_start     = 1'b1;
          end
        end
      end

      S_FS_WAIT: begin
        timer_d = timer + 1'b1;
        if (timer == 11'(SETTLE_WAIT - 1)) begin
          count_start     = 1'b1;
          count_long      = 1'b1;
          timeout_d       = '0;
          have_previous_d = 1'b0;
          state_d         = S_AGREE;
        end
      end

      S_AGREE: begin
        timeout_d = timeout + 1'b1;
        if (timeout == 15'(FAIL_CYCLES - 1)) begin
          timer_d = '0;
          state_d = S_FAIL;
        end else if (count_done) begin
          if (count != '0 && agrees) begin
            cal_n_d = 4'd6;
            state_d = S_CAL_N;
          end else begin
            previous_d      = count;
            have_previous_d = count != '0;
            count_start     = 1'b1;
            count_long      = 1'b1;
          end
        end
      end

      // CALIBRATION OF ONE N
      S_CAL_N: begin
        n_d       = cal_n;
        pre_sel_d = PRESET_MID;
        for_cal_d = 1'b1;
        step_d    = '0;
        found_d   = '0;
        state_d   = S_SEARCH_SET;
      end

      // BAND SEARCH
      // Five binary steps, then a sixth count of whichever of found and found + 1 the fifth
      // step did not count, and the nearer of the pair is kept.
      S_SEARCH_SET: begin
        band_d  = next_trial;
        trial_d = next_trial;
        timer_d = '0;
        state_d = S_SEARCH_SETTLE;
      end

      S_SEARCH_SETTLE: begin
        timer_d = timer + 1'b1;
        if (timer == 11'(SETTLE_CYCLES - 1)) begin
          count_start = 1'b1;
          state_d     = S_SEARCH_COUNT;
        end
      end

      S_SEARCH_COUNT: begin
        if (count_done) begin
          if (step < 3'd5) begin
            if (count <= WIDTH'(TARGET)) begin
              found_d     = trial;
              low_count_d = count;
              accepted_d  = 1'b1;
            end else begin
              high_count_d = count;
              accepted_d   = 1'b0;
            end
            step_d  = step + 1'b1;
            state_d = S_SEARCH_SET;
          end else begin
            if (accepted && found != 5'd31)
              high_count_d = count;
            else
              low_count_d = count;
            state_d = S_SEARCH_DECIDE;
          end
        end
      end

      S_SEARCH_DECIDE: begin
        band_d  = take_upper ? found + 5'd1 : found;
        found_d = take_upper ? found + 5'd1 : found;
        timer_d = '0;
        if (search_failed) begin
          state_d = S_FAIL;
        end else if (for_cal) begin
          gain_step_d = 1'b0;
          pre_sel_d   = PRESET_LOW;
          state_d     = S_GAIN_SETTLE;
        end else begin
          state_d = S_ACQUIRE;
        end
      end

      // GAIN AND TRIM
      S_GAIN_SETTLE: begin
        timer_d = timer + 1'b1;
        if (timer == 11'(SETTLE_CYCLES - 1)) begin
          count_start = 1'b1;
          count_long  = 1'b1;
          state_d     = S_GAIN_COUNT;
        end
      end

      S_GAIN_COUNT: begin
        if (count_done) begin
          timer_d = '0;
          if (!gain_step) begin
            gain_low_d  = count;
            gain_step_d = 1'b1;
            pre_sel_d   = PRESET_HIGH;
            state_d     = S_GAIN_SETTLE;
          end else begin
            gain_high_d = count;
            pre_sel_d   = PRESET_MID;
            state_d     = S_TRIM_START;
          end
        end
      end

      S_TRIM_START: begin
        trim_start = 1'b1;
        state_d    = S_TRIM_WAIT;
      end

      S_TRIM_WAIT: begin
        if (trim_done) begin
          timer_d = '0;
          if (!trim_valid) begin
            state_d = S_FAIL;
          end else begin
            table_write = 1'b1;
            trim_d      = trim_value;
            if (cal_n == 4'd12) begin
              state_d = S_CAL_END;
            end else begin
              cal_n_d = cal_n + 1'b1;
              state_d = S_CAL_N;
            end
          end
        end
      end

      S_CAL_END: begin
        cal_done_d = 1'b1;
        if (recal_pending) state_d = S_RESTART;
        else               state_d = S_RELOCK;
      end

      // RELOCK AND ACQUISITION
      // Every way in leaves CLK_EN low for GUARD_CYCLES first.
      S_RELOCK: begin
        relock_pending_d = 1'b0;
        n_d              = n_request;
        pre_en_d         = 1'b1;
        pre_sel_d        = PRESET_MID;
        pfd_en_d         = 1'b0;
        watch_d          = 1'b0;
        timer_d          = '0;
        if (!table_valid[index_request]) begin
          state_d = S_FAIL;
        end else begin
          for_cal_d = 1'b0;
          step_d    = '0;
          found_d   = '0;
          state_d   = S_SEARCH_SET;
        end
      end

      S_ACQUIRE: begin
        trim_d       = table_trim[index_now];
        pre_en_d     = 1'b0;
        pfd_en_d     = 1'b1;
        watch_d      = 1'b1;
        lock_restart = 1'b1;
        state_d      = S_ACQUIRING;
      end

      S_ACQUIRING: begin
        timer_d = '0;
        if (stalled || alarm) begin
          state_d = S_LOSS;
        end else if (relock_pending || recal_pending) begin
          state_d = S_LEAVE;
        end else if (acquired) begin
          lock_d  = 1'b1;
          state_d = S_LOCKED;
        end
      end

      S_LOCKED: begin
        if (lost || stalled || alarm) begin
          lock_d   = 1'b0;
          clk_en_d = 1'b0;
          lol_set  = 1'b1;
          timer_d  = '0;
          state_d  = S_LOSS;
        end else if (relock_pending || recal_pending) begin
          lock_d   = 1'b0;
          clk_en_d = 1'b0;
          timer_d  = '0;
          state_d  = S_LEAVE;
        end else if (!clk_en) begin
          timer_d = timer + 1'b1;
          if (timer == 11'(GUARD_CYCLES - 1)) clk_en_d = 1'b1;
        end
      end

      // The next state moves the controls, so leave one cycle early.
      S_LEAVE: begin
        timer_d = timer + 1'b1;
        if (timer >= 11'(GUARD_CYCLES - 2)) begin
          if (recal_pending) state_d = S_RESTART;
          else               state_d = S_RELOCK;
        end
      end

      // LOSS OF LOCK
      S_LOSS: begin
        timer_d = timer + 1'b1;
        if (timer == 11'(GUARD_CYCLES - 1)) begin
          pfd_en_d = 1'b0;
          watch_d  = 1'b0;
          state_d  = S_WAIT_CLOCKS;
        end
      end

      S_WAIT_CLOCKS: begin
        if (!alarm && alive) begin
          if (recal_pending) state_d = S_RESTART;
          else               state_d = S_RELOCK;
        end
      end

      // RECALIBRATION AND FAILURE
      S_RESTART: begin
        recal_pending_d = 1'b0;
        table_clear     = 1'b1;
        cal_done_d      = 1'b0;
        cal_fail_d      = 1'b0;
        watch_d         = 1'b0;
        fs_d            = 1'b1;
        en_d            = 1'b1;
        band_d          = 5'(START_BAND);
        n_d             = 4'(START_N);
        pre_en_d        = 1'b1;
        pre_sel_d       = PRESET_MID;
        pfd_en_d        = 1'b0;
        state_d         = S_FS_START;
      end

      S_FAIL: begin
        cal_fail_d = 1'b1;
        lock_d     = 1'b0;
        clk_en_d   = 1'b0;
        timer_d    = timer + 1'b1;
        if (timer == 11'(GUARD_CYCLES - 1)) begin
          pfd_en_d  = 1'b0;
          pre_en_d  = 1'b1;
          pre_sel_d = PRESET_MID;
          watch_d   = 1'b0;
          state_d   = S_FAILED;
        end
      end

      S_FAILED: begin
        if (recal_pending) state_d = S_RESTART;
      end

      default: state_d = S_RESET;
    endcase

    // a write in the same cycle as a consumed request stays pending
    if (relock_write) relock_pending_d = 1'b1;
    if (recal_write)  recal_pending_d  = 1'b1;
  end

  // SEQUENCER REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_RESET;
      timer          <= '0;
      timeout        <= '0;
      step           <= '0;
      trial          <= '0;
      found          <= '0;
      accepted       <= 1'b0;
      low_count      <= '0;
      high_count     <= '0;
      previous       <= '0;
      have_previous  <= 1'b0;
      for_cal        <= 1'b0;
      gain_step      <= 1'b0;
      gain_low       <= '0;
      gain_high      <= '0;
      cal_n          <= 4'd6;
      trim           <= 5'd21;
      clk_en         <= 1'b0;
      lock           <= 1'b0;
      cal_fail       <= 1'b0;
      cal_done       <= 1'b0;
      relock_pending <= 1'b0;
      recal_pending  <= 1'b0;
    end else begin
      state          <= state_d;
      timer          <= timer_d;
      timeout        <= timeout_d;
      step           <= step_d;
      trial          <= trial_d;
      found          <= found_d;
      accepted       <= accepted_d;
      low_count      <= low_count_d;
      high_count     <= high_count_d;
      previous       <= previous_d;
      have_previous  <= have_previous_d;
      for_cal        <= for_cal_d;
      gain_step      <= gain_step_d;
      gain_low       <= gain_low_d;
      gain_high      <= gain_high_d;
      cal_n          <= cal_n_d;
      trim           <= trim_d;
      clk_en         <= clk_en_d;
      lock           <= lock_d;
      cal_fail       <= cal_fail_d;
      cal_done       <= cal_done_d;
      relock_pending <= relock_pending_d;
      recal_pending  <= recal_pending_d;
    end
  end

  // TABLE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      table_valid <= '0;
      for (int i = 0; i < 7; i++) begin
        table_band[i] <= '0;
        table_trim[i] <= '0;
      end
    end else if (table_clear) begin
      table_valid <= '0;
    end else if (table_write) begin
      table_valid[index_cal] <= 1'b1;
      table_band[index_cal]  <= found;
      table_trim[index_cal]  <= trim_value;
    end
  end

  always_comb begin
    for (int i = 0; i < 7; i++)
      table_entries[11 * i +: 11] = {table_valid[i], table_trim[i], table_band[i]};
  end

  // ANALOG CONTROL REGISTERS
  // These take their reset values 3 edges after rst_n falls, so that CLK_EN, cleared at
  // once, has been low for 2 whole cycles before any of them moves. watch drops with PFD_EN,
  // because the watchdog releases its cut on PFD_EN when it sees watch low.
  always_ff @(posedge clk or negedge rst_late_n) begin
    if (!rst_late_n) begin
      watch   <= 1'b0;
      band    <= 5'(START_BAND);
      n       <= 4'(START_N);
      fs      <= 1'b1;
      en      <= 1'b0;
      pfd_en  <= 1'b0;
      pre_en  <= 1'b1;
      pre_sel <= PRESET_MID;
    end else begin
      watch   <= watch_d;
      band    <= band_d;
      n       <= n_d;
      fs      <= fs_d;
      en      <= en_d;
      pfd_en  <= pfd_en_d;
      pre_en  <= pre_en_d;
      pre_sel <= pre_sel_d;
    end
  end

  // STATUS
  always_comb begin
    case (state)
      S_RESET, S_FS_START, S_FS_COUNT, S_FS_WAIT, S_AGREE, S_CAL_N, S_GAIN_SETTLE,
      S_GAIN_COUNT, S_TRIM_START, S_TRIM_WAIT, S_CAL_END:
        busy = 1'b1;
      S_SEARCH_SET, S_SEARCH_SETTLE, S_SEARCH_COUNT, S_SEARCH_DECIDE:
        busy = for_cal;
      default:
        busy = 1'b0;
    endcase
  end

  assign pending = relock_pending || recal_pending;

endmodule
