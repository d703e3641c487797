// FB edges counted over 64 or 1024 reference cycles from the synchronised Gray count.
module ctrl_frequency_counter #(
  parameter int WIDTH = 12,
  parameter int SHORT = 64,
  parameter int LONG  = 1024
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] fb_gray,  // already synchronised
  input  logic             start,
  input  logic             long_window,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] base;
  logic [10:0]      remaining;
  logic             busy;

  // GRAY TO BINARY
  for (genvar i = 0; i < WIDTH; i++) begin : decode
    assign fb_binary[i] = ^(fb_gray >> i);
  end

  // WINDOW
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base      <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        base      <= fb_binary;
        remaining <= long_window ? 11'(LONG - 1) : 11'(SHORT - 1);
        busy      <= 1'b1;
      end else if (busy) begin
        if (remaining == '0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= fb_binary - base;
        end else begin
          remaining <= remaining - 1'b1;
        end
      end
    end
  end

endmodule
