// Lock and loss of lock from the synchronised LDW.
module ctrl_lock_detect #(
  parameter int LOCK_CYCLES = 64,  // consecutive LDW cycles for lock
  parameter int WINDOW      = 16,  // loss window
  parameter int LOSS_LOWS   = 4    // LDW lows in the window that mean loss
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ldw,      // already synchronised
  input  logic restart,  // clears the run at the start of acquisition
  output logic acquired,
  output logic lost
);

  logic [6:0]        run;
  logic [WINDOW-1:0] history;  // 1 marks a low cycle
  logic [4:0]        lows;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run     <= '0;
      history <= '0;
      lows    <= '0;
    end else begin
      history <= {history[WINDOW-2:0], !ldw};
      lows    <= lows + 5'(!ldw) - 5'(history[WINDOW-1]);

      if (restart || !ldw)
        run <= '0;
      else if (run != LOCK_CYCLES[6:0])
        run <= run + 1'b1;
    end
  end

  assign acquired = run == LOCK_CYCLES[6:0];
  assign lost     = lows >= LOSS_LOWS[4:0];

endmodule
