// Full-length phase timer: OSC1 never starts, so the phase can only end by TIMEOUT

`timescale 1ns / 1ps

module hanoc_ctrl_timer_tb;
  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic        osc2 = 1'b0;
  logic        run, swap, busy, done, swapped, overflow, open, timeout;
  logic [13:0] count, count_b;
  longint      run_cycles = 0;

  hanoc_ctrl dut (
      .CLK(clk), .RST_N(reset_n), .START(start), .TEST(1'b0), .M_SEL(3'd0),
      .OSC1(1'b0), .OSC2(osc2),
      .RUN(run), .SWAP(swap), .BUSY(busy), .DONE(done), .SWAPPED(swapped), .OVF(overflow),
      .OPEN(open), .TIMEOUT(timeout), .COUNT(count), .COUNT_B(count_b)
  );

  // 1 MHz CLK, OSC2 at 3.3 MHz
  always #500 clk = ~clk;
  always #150 osc2 = ~osc2;

  always @(posedge clk) if (run) run_cycles <= run_cycles + 1;

  initial begin
    #3200 reset_n = 1'b1;
    #5000 start = 1'b1;
    #2000 start = 1'b0;
    wait (done);
    #2000;
    $display("run_cycles = %0d", run_cycles);
    $display("timeout = %0d", timeout);
    $display("run = %0d", run);
    $display("busy = %0d", busy);
    $finish;
  end

  initial begin
    #100ms $display("error: no DONE after 100 ms");
    $finish;
  end
endmodule
