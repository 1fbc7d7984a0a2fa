// One conversion at CLK 1 MHz and M = 32, with the oscillators at fixed periods, dumped for report_power
`timescale 1ns / 1ps

module power_tb #(
    parameter real OSC1_PERIOD_NS = 14750.0,
    parameter real OSC2_PERIOD_NS = 4190.0
);
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic        TEST = 1'b0;
  logic [2:0]  M_SEL = 3'd0;
  logic        OSC1 = 1'b0;
  logic        OSC2 = 1'b0;
  logic        RUN, SWAP, BUSY, DONE, SWAPPED, OVF, OPEN, TIMEOUT;
  logic [13:0] COUNT, COUNT_B;

  hanoc_ctrl dut (.*);

  always #500 CLK = ~CLK;

  // The oscillators run only while RUN is high and stop low, as the core's hold switches do
  always begin
    if (RUN) begin
      #(OSC1_PERIOD_NS / 2.0) OSC1 = 1'b1;
      #(OSC1_PERIOD_NS / 2.0) OSC1 = 1'b0;
    end else begin
      @(posedge RUN);
    end
  end

  always begin
    if (RUN) begin
      #(OSC2_PERIOD_NS / 2.0) OSC2 = 1'b1;
      #(OSC2_PERIOD_NS / 2.0) OSC2 = 1'b0;
    end else begin
      @(posedge RUN);
    end
  end

  initial begin
    if (OSC1_PERIOD_NS <= 0.0 || OSC2_PERIOD_NS <= 0.0) $fatal(1, "oscillator periods must be positive");
    #5000 RST_N = 1'b1;
    #25000 START = 1'b1;
    #3000 START = 1'b0;
  end

  // The dump spans BUSY high, the interval over which the supply is averaged
  initial begin
    @(posedge BUSY);
    $dumpfile("power_tb.vcd");
    $dumpvars(0, dut);
    @(posedge DONE);
    #10;
    $display("count = %0d swapped = %0b time_us = %0.1f", COUNT, SWAPPED, $realtime / 1000.0);
    $finish;
  end

  initial begin
    #20_000_000 $fatal(1, "no DONE within 20 ms");
  end
endmodule
