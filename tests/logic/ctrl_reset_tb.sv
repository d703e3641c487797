`timescale 1ps/1ps

module ctrl_reset_tb;

  // STIMULI
  logic        clk_free = 1'b0;
  logic        ref_run = 1'b1;
  logic        ref_gate = 1'b1;
  logic        fb = 1'b0;
  logic        fb_run = 1'b1;
  logic        rst_n;
  logic        ldw = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  integer      seed = 7;

  always #2000 clk_free = ~clk_free;
  always @(negedge clk_free) ref_gate <= ref_run;

  wire clk_ref = clk_free & ref_gate;

  always #2085 fb = fb_run ? ~fb : 1'b0;  // FB near the reference, in its own phase
  always @(negedge clk_ref) begin
    ldw  <= $random(seed);
    addr <= $random(seed);
  end

  // CONTROLLER
  logic [15:0] rdata;
  logic [4:0]  band, trim;
  logic [3:0]  n;
  logic        fs, en, pfd_en, pre_en, clk_en, lock, lol;
  logic [1:0]  pre_sel;

  ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .ldw(ldw),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .trim(trim), .n(n), .fs(fs), .en(en), .pfd_en(pfd_en), .pre_en(pre_en),
    .pre_sel(pre_sel), .clk_en(clk_en), .lock(lock), .lol(lol)
  );

  // CHECKS
  // CLK_EN, LOCK, LOL, TRIM and RDATA clear with rst_n. The analog controls follow on the
  // third reference edge, so that CLK_EN leads them by 2 cycles.
  integer checks = 0;
  integer unknown = 0;
  integer wrong = 0;
  integer edges = 0;

  always @(posedge clk_ref) edges = edges + 1;

  task automatic look(input string phase, input bit controls, input bit cleared, input bit reset_values);
    checks = checks + 1;
    if ($isunknown({clk_en, lock, lol, trim, rdata})) begin
      unknown = unknown + 1;
      if (unknown <= 10)
        $display("%0t ps, %s: unknown CLK_EN %b LOCK %b LOL %b TRIM %b RDATA %b",
                 $time, phase, clk_en, lock, lol, trim, rdata);
    end
    if (controls && $isunknown({band, n, fs, en, pfd_en, pre_en, pre_sel})) begin
      unknown = unknown + 1;
      if (unknown <= 10)
        $display("%0t ps, %s: unknown BAND %b N %b FS %b EN %b PFD_EN %b PRE_EN %b PRE_SEL %b",
                 $time, phase, band, n, fs, en, pfd_en, pre_en, pre_sel);
    end
    if (cleared && (clk_en !== 1'b0 || lock !== 1'b0 || lol !== 1'b0)) begin
      wrong = wrong + 1;
      if (wrong <= 10) $display("%0t ps, %s: CLK_EN, LOCK or LOL not low", $time, phase);
    end
    if (reset_values && (band !== 5'd16 || n !== 4'd12 || fs !== 1'b1 || en !== 1'b0
                         || pfd_en !== 1'b0 || pre_en !== 1'b1 || pre_sel !== 2'd0)) begin
      wrong = wrong + 1;
      if (wrong <= 10) $display("%0t ps, %s: analog controls not at their reset values", $time, phase);
    end
  endtask

  task automatic watch(input string phase, input integer cycles, input bit controls, input bit in_reset);
    repeat (cycles * 40) begin
      #100;
      look(phase, controls, in_reset, in_reset);
    end
  endtask

  // from the fall of rst_n to its third reference edge, with the analog controls known or not
  task automatic entering_reset(input string phase, input bit controls);
    integer first;
    first = edges;
    #1;
    while (edges < first + 3) begin
      look(phase, controls, 1'b1, 1'b0);
      #100;
    end
    #1;
  endtask

  initial begin
    // POWER-UP IN RESET
    rst_n = 1'b0;
    entering_reset("power-up reset, first edges", 1'b0);
    watch("power-up reset", 20, 1'b1, 1'b1);

    // RUNNING
    #1234 rst_n = 1'b1;
    watch("running", 3000, 1'b1, 1'b0);

    // RESET WHILE RUNNING
    #777 rst_n = 1'b0;
    entering_reset("reset while running, first edges", 1'b1);
    watch("reset while running", 20, 1'b1, 1'b1);

    // RELEASE WITH FB STOPPED
    fb_run = 1'b0;
    #3333 rst_n = 1'b1;
    watch("FB stopped", 200, 1'b1, 1'b0);
    fb_run = 1'b1;
    watch("FB back", 500, 1'b1, 1'b0);

    // RESET WITH THE REFERENCE STOPPED
    // The analog controls hold until the third reference edge after it returns.
    ref_run = 1'b0;
    #20000 rst_n = 1'b0;
    repeat (50 * 40) begin
      #100;
      look("reset, reference stopped", 1'b1, 1'b1, 1'b0);
    end
    rst_n = 1'b1;
    watch("released, reference stopped", 50, 1'b1, 1'b0);
    ref_run = 1'b1;
    watch("reference back", 500, 1'b1, 1'b0);

    $display("reset test: checks = %0d, unknown = %0d, wrong = %0d", checks, unknown, wrong);
    $finish;
  end

endmodule
