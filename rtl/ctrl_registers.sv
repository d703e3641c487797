// Register port of the controller, synchronous to the reference.
module ctrl_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  input  logic        lock,
  input  logic        lol_set,
  input  logic        cal_fail,
  input  logic        cal_done,
  input  logic        busy,
  input  logic        pending,
  input  logic [4:0]  band,
  input  logic [4:0]  trim,
  input  logic [76:0] table_entries,  // 11 bits for each N from 6 to 12: valid, TRIM, BAND

  output logic [3:0]  n_request,
  output logic        relock_write,
  output logic        recal_write,
  output logic        lol,
  output logic        err
);

  // ADDRESSES
  localparam logic [3:0] ADDR_N       = 4'h0;
  localparam logic [3:0] ADDR_COMMAND = 4'h1;
  localparam logic [3:0] ADDR_STATUS  = 4'h2;
  localparam logic [3:0] ADDR_BAND    = 4'h3;
  localparam logic [3:0] ADDR_TRIM    = 4'h4;
  localparam logic [3:0] ADDR_TABLE   = 4'h8;  // 0x8 to 0xE hold N = 6 to 12

  logic write_n;
  logic write_command;
  logic write_status;
  logic n_in_range;

  assign n_in_range    = wdata >= 16'd6 && wdata <= 16'd12;
  assign write_n       = we && addr == ADDR_N;
  assign write_command = we && addr == ADDR_COMMAND;
  assign write_status  = we && addr == ADDR_STATUS;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_request    <= 4'd12;
      relock_write <= 1'b0;
      recal_write  <= 1'b0;
      lol          <= 1'b0;
      err          <= 1'b0;
    end else begin
      relock_write <= write_n && n_in_range;
      recal_write  <= write_command && wdata[0];
      if (write_n && n_in_range)
        n_request <= wdata[3:0];

      // sticky bits clear on a write of one, and a new event in the same cycle wins
      if (lol_set)
        lol <= 1'b1;
      else if (write_status && wdata[1])
        lol <= 1'b0;

      if ((write_n && !n_in_range) || (we && !write_n && !write_command && !write_status))
        err <= 1'b1;
      else if (write_status && wdata[3])
        err <= 1'b0;
    end
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      rdata <= '0;
      case (addr)
        ADDR_N:      rdata <= {12'd0, n_request};
        ADDR_STATUS: rdata <= {9'd0, pending, busy, cal_done, err, cal_fail, lol, lock};
        ADDR_BAND:   rdata <= {11'd0, band};
        ADDR_TRIM:   rdata <= {11'd0, trim};
        default:
          if (addr >= ADDR_TABLE && addr <= ADDR_TABLE + 4'd6)
            rdata <= {5'd0, table_entries[11 * (addr - ADDR_TABLE) +: 11]};
      endcase
    end
  end

endmodule
