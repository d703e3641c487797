// Reference-clocked check that the FB Gray count keeps moving.
module ctrl_fb_check #(
  parameter int WIDTH        = 12,
  parameter int STALL_CYCLES = 4,   // unchanged cycles that count as a stopped FB
  parameter int ALIVE_CYCLES = 16   // cycles without a stall before FB counts as back
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] fb_gray,  // already synchronised
  output logic             stalled,
  output logic             alive
);

  logic [WIDTH-1:0] last;
  logic [2:0]       quiet;
  logic [4:0]       steady;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last   <= '0;
      quiet  <= '0;
      steady <= '0;
    end else begin
      last <= fb_gray;
      if (fb_gray != last)
        quiet <= '0;
      else if (quiet != STALL_CYCLES[2:0])
        quiet <= quiet + 1'b1;

      if (stalled)
        steady <= '0;
      else if (steady != ALIVE_CYCLES[4:0])
        steady <= steady + 1'b1;
    end
  end

  assign stalled = quiet == STALL_CYCLES[2:0];
  assign alive   = steady == ALIVE_CYCLES[4:0];

endmodule
