`timescale 1ps/1ps

module ctrl_bench;

  localparam int HALF_PERIOD = 2000;  // 250 MHz
  localparam int FB_HIGH     = 400;   // FB pulse, under half the fastest FB period
  localparam int LDW_DELAY   = 1000;  // LDW settles after the comparison
  localparam int SLOTS       = 6;

  // REFERENCE
  // tick runs always and paces the plant, clk_ref is tick gated while the reference runs.
  logic tick = 1'b0;
  logic ref_run = 1'b1;
  logic ref_gate = 1'b1;

  always #HALF_PERIOD tick = ~tick;
  always @(negedge tick) ref_gate <= ref_run;

  wire clk_ref = tick & ref_gate;

  // FB AND LDW FROM THE PLANT
  // plan holds LDW, the edge count and the rise time of each FB edge (ps after the next tick).
  logic [16*SLOTS+3:0] plan = '0;
  logic                fb = 1'b0;
  logic                ldw = 1'b0;

  always @(posedge tick) begin
    ldw <= #(LDW_DELAY) plan[16*SLOTS+3];
    for (int i = 0; i < SLOTS; i++) begin
      if (i < plan[16*SLOTS+2:16*SLOTS]) begin
        fb <= #(plan[16*i +: 16]) 1'b1;
        fb <= #(plan[16*i +: 16] + FB_HIGH) 1'b0;
      end
    end
  end

  // CONTROLLER
  logic        rst_n;  // unknown until the test drives it, so that its first low is an edge
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic [4:0]  band, trim;
  logic [3:0]  n;
  logic        fs, en, pfd_en, pre_en, clk_en, lock, lol;
  logic [1:0]  pre_sel;

  ctrl controller (
    .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .ldw(ldw),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .trim(trim), .n(n), .fs(fs), .en(en), .pfd_en(pfd_en), .pre_en(pre_en),
    .pre_sel(pre_sel), .clk_en(clk_en), .lock(lock), .lol(lol)
  );

  // one vector, so that the plant reads every output at once
  wire [22:0] outputs = {band, trim, n, fs, en, pfd_en, pre_en, pre_sel, clk_en, lock, lol};

endmodule
