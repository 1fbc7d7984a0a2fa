// Conversions of hanoc_ctrl around the real-number model, one for each line of a job file

`timescale 1ns / 1ps

module model_tb;
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic        TEST = 1'b0;
  logic [2:0]  M_SEL = 3'd0;
  logic [4:0]  TRIM = 5'd16;
  logic [4:0]  CTRIM = 5'd16;
  real         CX_PF = 8.0;
  logic        OSC1, OSC2;
  logic        RUN, SWAP, BUSY, DONE, SWAPPED, OVF, OPEN, TIMEOUT;
  logic [13:0] COUNT, COUNT_B;

  localparam real CLK_NS = 1000.0;
  // the longest conversion, M = 1024 with both halves at 30 pF and the slow corner, is near 60 ms
  localparam real DONE_WITHIN_NS = 200.0e6;

  hanoc_model model (.RUN(RUN), .SWAP(SWAP), .TRIM(TRIM), .CTRIM(CTRIM), .CX_PF(CX_PF), .OSC1(OSC1), .OSC2(OSC2));
  hanoc_ctrl ctrl (.*);

  always #(CLK_NS / 2.0) CLK = ~CLK;

  initial begin
    string path, line;
    int    file, fields, index, test, m_sel, trim, ctrim;
    real   load_pf;

    if (!$value$plusargs("model_jobs=%s", path)) $fatal(1, "model_tb: no +model_jobs=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);

    // reset
    repeat (3) @(posedge CLK);
    RST_N = 1'b1;
    repeat (3) @(posedge CLK);

    index = 0;
    while ($fgets(line, file) != 0) begin
      fields = $sscanf(line, "%d %d %d %d %f", test, m_sel, trim, ctrim, load_pf);
      if (fields <= 0) continue;
      if (fields != 5) $fatal(1, "model_tb: %s line %0d is not 'test m_sel trim ctrim cx_pf'", path, index + 1);
      TEST = test[0];
      M_SEL = m_sel[2:0];
      TRIM = trim[4:0];
      CTRIM = ctrim[4:0];
      CX_PF = load_pf;

      // START over two rising edges, then DONE
      @(negedge CLK);
      START = 1'b1;
      repeat (3) @(negedge CLK);
      START = 1'b0;
      fork : wait_done
        @(posedge DONE) disable wait_done;
        begin
          #(DONE_WITHIN_NS);
          $fatal(1, "model_tb: conversion %0d at %g pF did not finish", index, load_pf);
        end
      join
      repeat (2) @(posedge CLK);
      $display("conversion %0d count %0d count_b %0d swapped %0d overflow %0d open %0d timeout %0d",
               index, COUNT, COUNT_B, SWAPPED, OVF, OPEN, TIMEOUT);
      index++;
    end
    $fclose(file);
    $display("conversions %0d", index);
    $finish;
  end
endmodule
