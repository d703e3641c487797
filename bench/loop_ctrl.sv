// Controller of the loop bench, started at the end of a relock search or from a saved state.
`timescale 1ps/1ps

module loop_ctrl #(
  parameter int          BAND   = 16,
  parameter int          TRIM   = 21,
  parameter logic [22:0] LEVELS = '0,  // every output at time 0, band0 in bit 0
  // The file names are untyped, because Icarus 13 cannot bind a string parameter to another
  // module's string parameter, which the wrapper's own testbench does.
  parameter              RESUME = "",  // state file of the run that this one continues
  parameter              SAVE   = "controller.state"
) (
  input  logic clk_ref,
  input  logic fb,
  input  logic ldw,
  input  logic rst_n,

  // d_cosim holds its outputs at ZERO through the operating point, so each port carries its
  // output's change from LEVELS, and the deck inverts the ports of outputs that start low.
  output logic band0, band1, band2, band3, band4,
  output logic trim0, trim1, trim2, trim3, trim4,
  output logic n0, n1, n2, n3,
  output logic en, fs, pfd_en, pre_en, pre_sel0, pre_sel1, clk_en, lock, lol
);

  localparam int N = 12;
  localparam int TARGET = 64;

  // CONTROLLER
  logic [15:0] rdata;
  logic [4:0]  band, trim;
  logic [3:0]  n;
  logic        fs_out, en_out, pfd_en_out, pre_en_out, clk_en_out, lock_out, lol_out;
  logic [1:0]  pre_sel;
  logic [22:0] outputs;

  ctrl controller (
    .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .ldw(ldw),
    .addr(4'h0), .wdata(16'h0000), .we(1'b0), .rdata(rdata),
    .band(band), .trim(trim), .n(n), .fs(fs_out), .en(en_out), .pfd_en(pfd_en_out),
    .pre_en(pre_en_out), .pre_sel(pre_sel), .clk_en(clk_en_out), .lock(lock_out), .lol(lol_out)
  );

  assign outputs = {lol_out, lock_out, clk_en_out, pre_sel, pre_en_out, pfd_en_out, fs_out, en_out, n, trim, band};
  assign {lol, lock, clk_en, pre_sel1, pre_sel0, pre_en, pfd_en, fs, en, n3, n2, n1, n0,
          trim4, trim3, trim2, trim1, trim0, band4, band3, band2, band1, band0} = outputs ^ LEVELS;

  // EVERY REGISTER OF THE CONTROLLER
  `define CONTROLLER_STATE { \
    controller.late, controller.ref_gray, \
    controller.reset_ref.stage, controller.reset_fb.stage, controller.reset_watch.stage, \
    controller.fb_counter.count, controller.fb_counter.gray, \
    controller.watchdog.sync.meta, controller.watchdog.sync.q, controller.watchdog.ref_last, \
    controller.watchdog.quiet, controller.watchdog.age, controller.watchdog.alarm, controller.watchdog.cut, \
    controller.sync_fb.meta, controller.sync_fb.q, controller.sync_flags.meta, controller.sync_flags.q, \
    controller.counter.base, controller.counter.remaining, controller.counter.busy, \
    controller.counter.done, controller.counter.count, \
    controller.fb_check.last, controller.fb_check.quiet, controller.fb_check.steady, \
    controller.lock_detect.run, controller.lock_detect.history, controller.lock_detect.lows, \
    controller.trim_unit.numerator, controller.trim_unit.denominator, controller.trim_unit.total, \
    controller.trim_unit.quotient, controller.trim_unit.busy, controller.trim_unit.done, \
    controller.trim_unit.valid, controller.trim_unit.trim, \
    controller.sequencer.state, controller.sequencer.timer, controller.sequencer.timeout, \
    controller.sequencer.step, controller.sequencer.trial, controller.sequencer.found, \
    controller.sequencer.accepted, controller.sequencer.low_count, controller.sequencer.high_count, \
    controller.sequencer.previous, controller.sequencer.have_previous, controller.sequencer.for_cal, \
    controller.sequencer.gain_step, controller.sequencer.gain_low, controller.sequencer.gain_high, \
    controller.sequencer.cal_n, controller.sequencer.trim, controller.sequencer.clk_en, \
    controller.sequencer.lock, controller.sequencer.watch, controller.sequencer.cal_fail, \
    controller.sequencer.cal_done, controller.sequencer.relock_pending, \
    controller.sequencer.recal_pending, controller.sequencer.table_valid, \
    controller.sequencer.table_band[0], controller.sequencer.table_band[1], \
    controller.sequencer.table_band[2], controller.sequencer.table_band[3], \
    controller.sequencer.table_band[4], controller.sequencer.table_band[5], \
    controller.sequencer.table_band[6], \
    controller.sequencer.table_trim[0], controller.sequencer.table_trim[1], \
    controller.sequencer.table_trim[2], controller.sequencer.table_trim[3], \
    controller.sequencer.table_trim[4], controller.sequencer.table_trim[5], \
    controller.sequencer.table_trim[6], \
    controller.sequencer.band, controller.sequencer.n, controller.sequencer.fs, \
    controller.sequencer.en, controller.sequencer.pfd_en, controller.sequencer.pre_en, \
    controller.sequencer.pre_sel, \
    controller.registers.n_request, controller.registers.relock_write, \
    controller.registers.recal_write, controller.registers.lol, controller.registers.err, \
    controller.registers.rdata }

  localparam int STATE_BITS = $bits(`CONTROLLER_STATE);

  logic [STATE_BITS-1:0] saved;
  integer                file;
  longint                saved_at;

  // START STATE
  // Nothing moves before the first REF edge, so every register is written at once at time 0
  // instead of through a reset, which would pass the reset values to the pins.
  initial begin
    wait (rst_n === 1'b1);
    if (RESUME == "") begin
      `CONTROLLER_STATE = '0;
      controller.late             = '1;
      controller.reset_ref.stage  = '1;
      controller.reset_fb.stage   = '1;
      controller.reset_watch.stage = '1;
      controller.fb_check.steady  = 5'd16;
      controller.registers.n_request = 4'(N);

      // last step of a relock search at N = 12, the table entry from calibration
      controller.sequencer.state      = controller.sequencer.S_SEARCH_DECIDE;
      controller.sequencer.step       = 3'd5;
      controller.sequencer.found      = 5'(BAND);
      controller.sequencer.trial      = 5'(BAND);
      controller.sequencer.accepted   = 1'b1;
      controller.sequencer.low_count  = 12'(TARGET);
      controller.sequencer.high_count = 12'(TARGET);
      controller.sequencer.cal_n      = 4'(N);
      controller.sequencer.cal_done   = 1'b1;
      controller.sequencer.table_valid[N - 6] = 1'b1;
      controller.sequencer.table_band[N - 6]  = 5'(BAND);
      controller.sequencer.table_trim[N - 6]  = 5'(TRIM);
      controller.sequencer.trim       = 5'(TRIM);

      // analog controls as the search leaves them
      controller.sequencer.band   = 5'(BAND);
      controller.sequencer.n      = 4'(N);
      controller.sequencer.en     = 1'b1;
      controller.sequencer.fs     = 1'b0;
      controller.sequencer.pfd_en = 1'b0;
      controller.sequencer.pre_en = 1'b1;
    end else begin
      file = $fopen(RESUME, "r");
      if (file == 0 || $fscanf(file, "%d %h", saved_at, saved) != 2)
        $error("loop_ctrl: no state in %s", RESUME);
      else
        `CONTROLLER_STATE = saved;
      if (file != 0) $fclose(file);
    end

    #1;
    if (outputs !== LEVELS)
      $error("loop_ctrl: outputs %b at the start, the deck expects %b", outputs, LEVELS);
  end

  // STATE FOR A CONTINUED RUN
  // REF is low and no FB edge is due a quarter period after its fall, where a lock run stops.
  always @(negedge clk_ref) begin
    file = $fopen(SAVE, "w");
    $fdisplay(file, "%0d %h", $time, `CONTROLLER_STATE);
    $fdisplay(file, "%b", outputs);
    $fclose(file);
  end

endmodule
