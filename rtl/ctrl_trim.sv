// Pump trim from the two gain counts by repeated subtraction.
module ctrl_trim #(
  parameter int WIDTH     = 12,
  parameter int NUMERATOR = 2560,
  parameter int TRIM_MAX  = 31
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [3:0]       n,
  input  logic [WIDTH-1:0] count_low,   // FB counts at VCTRL 0.20 V
  input  logic [WIDTH-1:0] count_high,  // FB counts at VCTRL 0.40 V
  output logic             done,
  output logic             valid,
  output logic [4:0]       trim
);

  // The rule works on counts of the output clock, which are N times the FB counts, so
  // TRIM = (2 x NUMERATOR x N + N x d) / (2 x N x d), rounded half up and clamped to 1..31.
  logic signed [WIDTH:0] difference;
  logic [18:0]           scaled;
  logic [18:0]           numerator;
  logic [18:0]           denominator;
  logic [18:0]           total;
  logic [5:0]            quotient;
  logic                  busy;

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign scaled     = 19'(n) * 19'(difference[WIDTH-1:0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      numerator   <= '0;
      denominator <= '0;
      total       <= '0;
      quotient    <= '0;
      busy        <= 1'b0;
      done        <= 1'b0;
      valid       <= 1'b0;
      trim        <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        if (difference <= 0) begin
          done  <= 1'b1;
          valid <= 1'b0;
          trim  <= '0;
        end else begin
          numerator   <= 19'(2 * NUMERATOR) * 19'(n) + scaled;
          denominator <= scaled << 1;
          total       <= '0;
          quotient    <= '0;
          busy        <= 1'b1;
        end
      end else if (busy) begin
        if (quotient != 6'(TRIM_MAX + 1) && total + denominator <= numerator) begin
          total    <= total + denominator;
          quotient <= quotient + 1'b1;
        end else begin
          busy  <= 1'b0;
          done  <= 1'b1;
          valid <= 1'b1;
          if (quotient == '0)
            trim <= 5'd1;
          else if (quotient > 6'(TRIM_MAX))
            trim <= 5'(TRIM_MAX);
          else
            trim <= quotient[4:0];
        end
      end
    end
  end

endmodule
