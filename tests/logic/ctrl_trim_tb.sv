`timescale 1ns/1ps

module ctrl_trim_tb;

  localparam int LIMIT = 4096;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  n = '0;
  logic [11:0] count_low = '0, count_high = '0;
  logic        done, valid;
  logic [4:0]  trim;
  logic [27:0] vectors [0:LIMIT-1];
  string       path;
  integer      count;
  integer      cycles;

  always #2 clk = ~clk;

  ctrl_trim dut (
    .clk(clk), .rst_n(rst_n), .start(start), .n(n), .count_low(count_low),
    .count_high(count_high), .done(done), .valid(valid), .trim(trim)
  );

  // Each vector holds N, the count at 0.20 V and the count at 0.40 V.
  initial begin
    if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count) || count > LIMIT)
      $fatal(1, "give +vectors=FILE and +count=N, at most %0d", LIMIT);
    $readmemh(path, vectors, 0, count - 1);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < count; i++) begin
      @(negedge clk);
      {n, count_low, count_high} = vectors[i];
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (!done && cycles < 100) begin
        @(negedge clk);
        cycles = cycles + 1;
      end
      $display("result %0d %0d %0d %0d %0d %0d", n, count_low, count_high, valid, trim, cycles);
    end
    $display("trim vectors done");
    $finish;
  end

endmodule
