// Controller of the dalrail PLL, clocked by the reference.
module ctrl #(
  parameter int SETTLE_WAIT = 1325,   // cycles after FS falls before the 1024-cycle counts
  parameter int FAIL_CYCLES = 16384
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        ldw,

  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic [3:0]  n,
  output logic        fs,
  output logic        en,
  output logic        pfd_en,
  output logic        pre_en,
  output logic [1:0]  pre_sel,
  output logic        clk_en,
  output logic        lock,
  output logic        lol
);

  localparam int WIDTH = 12;

  // RESETS
  logic       rst_ref_n;
  logic       rst_fb_n;
  logic [3:0] late;          // no reset of its own, so that its assertion waits for the clock
  logic       rst_watch_ref_n;
  logic       rst_watch_n;

  ctrl_reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  ctrl_reset_sync reset_fb  (.clk(fb),      .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  always_ff @(posedge clk_ref)
    late <= {late[2:0], rst_ref_n};

  // The watchdog is reset one reference edge after the analog controls. With the reference
  // stopped a reset then leaves its cut on PFD_EN in place, and once the reference is back the
  // cut clears a cycle after the sequencer's PFD_EN has fallen, so the two never race.
  assign rst_watch_ref_n = late[3];

  ctrl_reset_sync reset_watch (.clk(fb), .rst_n(rst_watch_ref_n), .rst_sync_n(rst_watch_n));

  // FB DOMAIN
  logic [WIDTH-1:0] fb_gray;
  logic [1:0]       ref_gray;
  logic             watch;
  logic             alarm;
  logic             cut;

  ctrl_fb_counter #(.WIDTH(WIDTH)) fb_counter (.fb(fb), .rst_n(rst_fb_n), .gray(fb_gray));

  ctrl_watchdog watchdog (
    .fb(fb), .rst_n(rst_watch_n), .ref_gray(ref_gray), .watch(watch), .alarm(alarm), .cut(cut)
  );

  // CROSSINGS INTO THE REFERENCE DOMAIN
  logic [WIDTH-1:0] fb_gray_seen;
  logic             alarm_seen;
  logic             ldw_seen;

  ctrl_sync #(.WIDTH(WIDTH)) sync_fb (.clk(clk_ref), .rst_n(rst_ref_n), .d(fb_gray), .q(fb_gray_seen));
  ctrl_sync #(.WIDTH(2)) sync_flags (
    .clk(clk_ref), .rst_n(rst_ref_n), .d({alarm, ldw}), .q({alarm_seen, ldw_seen})
  );

  // steps on through the first reference edges of a reset, until the watchdog is reset too
  always_ff @(posedge clk_ref or negedge rst_watch_ref_n) begin
    if (!rst_watch_ref_n) ref_gray <= 2'b00;
    else                  ref_gray <= {ref_gray[0], !ref_gray[1]};
  end

  // MEASUREMENTS
  logic             count_start, count_long, count_done;
  logic [WIDTH-1:0] count;
  logic             stalled, alive;
  logic             lock_restart, acquired, lost;
  logic             trim_start, trim_done, trim_valid;
  logic [WIDTH-1:0] gain_low, gain_high;
  logic [4:0]       trim_value;

  ctrl_frequency_counter #(.WIDTH(WIDTH)) counter (
    .clk(clk_ref), .rst_n(rst_ref_n), .fb_gray(fb_gray_seen), .start(count_start),
    .long_window(count_long), .done(count_done), .count(count)
  );

  ctrl_fb_check #(.WIDTH(WIDTH)) fb_check (
    .clk(clk_ref), .rst_n(rst_ref_n), .fb_gray(fb_gray_seen), .stalled(stalled), .alive(alive)
  );

  ctrl_lock_detect lock_detect (
    .clk(clk_ref), .rst_n(rst_ref_n), .ldw(ldw_seen), .restart(lock_restart),
    .acquired(acquired), .lost(lost)
  );

  ctrl_trim #(.WIDTH(WIDTH)) trim_unit (
    .clk(clk_ref), .rst_n(rst_ref_n), .start(trim_start), .n(n), .count_low(gain_low),
    .count_high(gain_high), .done(trim_done), .valid(trim_valid), .trim(trim_value)
  );

  // SEQUENCER AND REGISTERS
  logic [3:0]  n_request;
  logic        relock_write, recal_write;
  logic        lol_set, lol_sticky, err;
  logic        cal_fail, cal_done, busy, pending;
  logic [76:0] table_entries;
  logic        pfd_en_sequencer, clk_en_sequencer, lock_sequencer;

  ctrl_sequencer #(
    .WIDTH(WIDTH), .SETTLE_WAIT(SETTLE_WAIT), .FAIL_CYCLES(FAIL_CYCLES)
  ) sequencer (
    .clk(clk_ref), .rst_n(rst_ref_n), .rst_late_n(late[2]),
    .count_start(count_start), .count_long(count_long), .count_done(count_done), .count(count),
    .trim_start(trim_start), .gain_low(gain_low), .gain_high(gain_high), .trim_done(trim_done),
    .trim_valid(trim_valid), .trim_value(trim_value),
    .lock_restart(lock_restart), .acquired(acquired), .lost(lost), .stalled(stalled),
    .alive(alive), .alarm(alarm_seen), .watch(watch),
    .n_request(n_request), .relock_write(relock_write), .recal_write(recal_write),
    .lol_set(lol_set), .cal_fail(cal_fail), .cal_done(cal_done), .busy(busy), .pending(pending),
    .table_entries(table_entries),
    .band(band), .trim(trim), .n(n), .fs(fs), .en(en), .pfd_en(pfd_en_sequencer),
    .pre_en(pre_en), .pre_sel(pre_sel), .clk_en(clk_en_sequencer), .lock(lock_sequencer)
  );

  ctrl_registers registers (
    .clk(clk_ref), .rst_n(rst_ref_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .lock(lock_sequencer), .lol_set(lol_set), .cal_fail(cal_fail), .cal_done(cal_done),
    .busy(busy), .pending(pending), .band(band), .trim(trim), .table_entries(table_entries),
    .n_request(n_request), .relock_write(relock_write), .recal_write(recal_write),
    .lol(lol_sticky), .err(err)
  );

  // OUTPUT GATING
  // With the reference stopped the sequencer is frozen, so the FB-clocked watchdog gates
  // CLK_EN and LOCK itself, and PFD_EN CUT_DELAY FB edges later.
  assign clk_en = clk_en_sequencer && !alarm;
  assign lock   = lock_sequencer && !alarm;
  assign lol    = lol_sticky || (alarm && lock_sequencer);
  assign pfd_en = pfd_en_sequencer && !cut;

endmodule
