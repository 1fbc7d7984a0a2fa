// Second top level for a debug build: dumps every controller signal while ngspice drives it

`timescale 1ns / 1ps

module hanoc_ctrl_dump;
  initial begin
    $dumpfile("hanoc_ctrl.vcd");
    $dumpvars(0, hanoc_ctrl);
  end
endmodule
