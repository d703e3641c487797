// Reference watchdog clocked by FB.
module ctrl_watchdog #(
  parameter int QUIET_LIMIT = 4,  // FB edges without a reference edge
  parameter int CUT_DELAY   = 3   // FB edges from the alarm to the PFD cut
) (
  input  logic       fb,
  input  logic       rst_n,
  input  logic [1:0] ref_gray,    // reference-domain Gray count, one step a cycle
  input  logic       watch,       // reference-domain arm
  output logic       alarm,       // gates CLK_EN and LOCK
  output logic       cut          // gates PFD_EN
);

  logic [1:0] ref_seen;
  logic [1:0] ref_last;
  logic       watch_seen;
  logic [2:0] quiet;
  logic [1:0] age;

  ctrl_sync #(.WIDTH(3)) sync (
    .clk(fb), .rst_n(rst_n), .d({watch, ref_gray}), .q({watch_seen, ref_seen})
  );

  // ALARM AND CUT
  // Both stay set until the reference side drops watch, so that CLK_EN cannot rise again
  // before the sequencer has seen the alarm and cleared its own enable.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      ref_last <= '0;
      quiet    <= '0;
      age      <= '0;
      alarm    <= 1'b0;
      cut      <= 1'b0;
    end else begin
      ref_last <= ref_seen;
      if (!watch_seen) begin
        quiet <= '0;
        age   <= '0;
        alarm <= 1'b0;
        cut   <= 1'b0;
      end else begin
        if (ref_seen != ref_last)
          quiet <= '0;
        else if (quiet != QUIET_LIMIT[2:0])
          quiet <= quiet + 1'b1;

        if (ref_seen == ref_last && quiet == QUIET_LIMIT[2:0] - 1'b1)
          alarm <= 1'b1;

        if (alarm && !cut) begin
          age <= age + 1'b1;
          if (age == CUT_DELAY[1:0] - 1'b1) cut <= 1'b1;
        end
      end
    end
  end

endmodule
