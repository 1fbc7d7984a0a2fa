// Reset test: every output of hanoc_ctrl known in reset and after it, from power-up

`timescale 1ns / 1ps

module reset_tb;
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic        TEST = 1'b0;
  logic [2:0]  M_SEL = 3'd0;
  logic        OSC1 = 1'b0;
  logic        OSC2 = 1'b0;
  logic        RUN, SWAP, BUSY, DONE, SWAPPED, OVF, OPEN, TIMEOUT;
  logic [13:0] COUNT, COUNT_B;

  real clk_period_ns = 1000.0;
  int  checks = 0;
  int  unknown = 0;

  hanoc_ctrl ctrl (.*);

  // The oscillators run free through the whole reset, faster than CLK and unrelated to it, so
  // their domains leave reset while edges arrive.
  always #(clk_period_ns / 2.0) CLK = ~CLK;
  always #157.3 OSC1 = ~OSC1;
  always #131.9 OSC2 = ~OSC2;

  task automatic check_port(input string moment, input string port, input logic [13:0] value,
                            input int width);
    int    bits;
    string shown;
    bits = 0;
    shown = "";
    for (int index = width - 1; index >= 0; index--) begin
      if ($isunknown(value[index])) bits++;
      shown = {shown, $sformatf("%b", value[index])};
    end
    if (bits > 0) begin
      unknown += bits;
      $display("FAIL %s: %s has %0d unknown bits (%s)", moment, port, bits, shown);
    end
  endtask

  task automatic check_outputs(input string moment);
    checks++;
    check_port(moment, "RUN", 14'(RUN), 1);
    check_port(moment, "SWAP", 14'(SWAP), 1);
    check_port(moment, "BUSY", 14'(BUSY), 1);
    check_port(moment, "DONE", 14'(DONE), 1);
    check_port(moment, "SWAPPED", 14'(SWAPPED), 1);
    check_port(moment, "OVF", 14'(OVF), 1);
    check_port(moment, "OPEN", 14'(OPEN), 1);
    check_port(moment, "TIMEOUT", 14'(TIMEOUT), 1);
    check_port(moment, "COUNT", COUNT, 14);
    check_port(moment, "COUNT_B", COUNT_B, 14);
  endtask

  task automatic reset_and_check(input string rate);
    @(negedge CLK);
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #1;
    check_outputs({"in reset at ", rate});
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    #1;
    check_outputs({"after reset at ", rate});
  endtask

  initial begin
    int cycles;

    // Power-up with RST_N low from time 0
    repeat (3) @(posedge CLK);
    #1;
    check_outputs("in reset from power-up");
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    #1;
    check_outputs("after reset from power-up");

    // One conversion, which must end with every output known
    @(negedge CLK);
    START = 1'b1;
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    START = 1'b0;
    cycles = 0;
    while (DONE !== 1'b1 && cycles < 2 * 65536 + 64) begin
      @(posedge CLK);
      cycles++;
    end
    #1;
    check_outputs("after a conversion");

    reset_and_check("1 MHz");
    clk_period_ns = 1.0e9 / 32768.0;
    repeat (2) @(posedge CLK);
    reset_and_check("32.768 kHz");

    $display("reset_tb summary: %0d checks, %0d unknown output bits", checks, unknown);
    $finish;
  end

endmodule
