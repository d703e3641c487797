`timescale 1ps/1ps

module loop_ctrl_tb #(
  parameter logic [22:0] LEVELS     = '0,
  parameter              RESUME     = "",
  parameter              SAVE       = "controller.state",
  parameter int          FIRST_EDGE = 2000,    // first rise of REF
  parameter int          LDW_AT     = 151000,
  parameter int          STOP       = 301000
);

  // STIMULI
  // REF at 250 MHz, FB 100 ps ahead of it, LDW high from LDW_AT on
  logic clk_ref = 1'b0;
  logic fb = 1'b0;
  logic ldw = 1'b0;
  logic rst_n = 1'b1;

  initial begin
    #(FIRST_EDGE);
    forever begin
      clk_ref = 1'b1;
      #2000 clk_ref = 1'b0;
      #2000;
    end
  end

  initial begin
    #(FIRST_EDGE - 100);
    forever begin
      fb = 1'b1;
      #2000 fb = 1'b0;
      #2000;
    end
  end

  initial #(LDW_AT) ldw = 1'b1;

  // WRAPPER
  wire band0, band1, band2, band3, band4, trim0, trim1, trim2, trim3, trim4, n0, n1, n2, n3;
  wire en, fs, pfd_en, pre_en, pre_sel0, pre_sel1, clk_en, lock, lol;

  loop_ctrl #(.BAND(19), .TRIM(22), .LEVELS(LEVELS), .RESUME(RESUME), .SAVE(SAVE)) wrapper (.*);

  // PORT CHANGES
  wire [22:0] ports = {lol, lock, clk_en, pre_sel1, pre_sel0, pre_en, pfd_en, fs, en, n3, n2, n1, n0,
                       trim4, trim3, trim2, trim1, trim0, band4, band3, band2, band1, band0};

  always @(ports) $display("ports %0d %b", $time, ports);

  initial begin
    #(STOP);
    $finish;
  end

endmodule
