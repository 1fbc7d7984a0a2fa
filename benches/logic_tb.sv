// Self-checking testbench: hanoc_ctrl around the real-number model

`timescale 1ns / 1ps

module logic_tb;
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic        TEST = 1'b0;
  logic [2:0]  M_SEL = 3'd0;
  logic [4:0]  TRIM = 5'd16;
  logic [4:0]  CTRIM = 5'd15;
  real         CX_PF = 20.0;
  logic        RUN, SWAP, BUSY, DONE, SWAPPED, OVF, OPEN, TIMEOUT;
  logic [13:0] COUNT, COUNT_B;
  logic        osc1_model, osc2_model;
  bit          osc1_dead = 1'b0;
  bit          osc2_dead = 1'b0;
  wire         OSC1 = osc1_model & ~osc1_dead;
  wire         OSC2 = osc2_model & ~osc2_dead;

  localparam real CLK_32K_NS = 1.0e9 / 32768.0;
  localparam real CLK_1M_NS = 1000.0;
  localparam int  FULL_SCALE = 16383;
  localparam int  OPEN_LIMIT_M = 12;

  real clk_period_ns = CLK_1M_NS;
  int  checks = 0;
  int  failures = 0;

  hanoc_model model (
      .RUN(RUN), .SWAP(SWAP), .TRIM(TRIM), .CTRIM(CTRIM), .CX_PF(CX_PF),
      .OSC1(osc1_model), .OSC2(osc2_model)
  );

  hanoc_ctrl ctrl (.*);

  always #(clk_period_ns / 2.0) CLK = ~CLK;

  // Checks
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.3f us)", name, detail, $realtime / 1000.0);
    end
  endtask

  // The model's own equations
  function automatic real t1_ns(input real load_pf);
    return 1000.0 * (model.osc1_t0_us + model.osc1_k_us_per_pf * load_pf
                     + model.osc1_q_us_per_pf2 * load_pf * load_pf);
  endfunction

  function automatic real t2_ns(input real load_pf, input int trim_code);
    return 1000.0 * (model.osc2_t0_us + model.osc2_k_us_per_pf * load_pf
                     + model.osc2_q_us_per_pf2 * load_pf * load_pf)
        * (1.0 + model.residual_gain) / model.trim_gain[trim_code];
  endfunction

  function automatic int window_m(input logic [2:0] select);
    return 32 << ((select > 3'd5) ? 5 : select);
  endfunction

  // The count is the number of OSC2 edges in a window of M OSC1 periods, so it lies within one of
  // M T1/T2. Jitter moves both ends of the window, and we allow six sigma of it on top.
  function automatic real tolerance(input int m, input real expected, input real period2_ns);
    real jitter_ns;
    jitter_ns = $sqrt(m * (model.osc1_jitter_ps * 1e-3) ** 2
                      + expected * (model.osc2_jitter_ps * 1e-3) ** 2);
    return 1.0 + 6.0 * jitter_ns / period2_ns;
  endfunction

  task automatic check_count(input string name, input int count, input int m, input real load1_pf,
                             input real load2_pf);
    real expected, period2;
    period2 = t2_ns(load2_pf, TRIM);
    expected = m * t1_ns(load1_pf) / period2;
    check($abs(count - expected) <= tolerance(m, expected, period2), name,
          $sformatf("count %0d, model gives %0.3f", count, expected));
  endtask

  // Sequencing
  task automatic clocks(input int cycles);
    repeat (cycles) @(posedge CLK);
  endtask

  task automatic reset_pulse();
    @(negedge CLK);
    RST_N = 1'b0;
    clocks(2);
    @(negedge CLK);
    RST_N = 1'b1;
    clocks(4);
  endtask

  // START is held over three rising edges, then we poll DONE on CLK. Two phases of the full timer
  // bound the wait by cycles, so a hung controller ends the case, not the run.
  task automatic start_conversion(input string name);
    @(negedge CLK);
    START = 1'b1;
    clocks(3);
    @(negedge CLK);
    START = 1'b0;
    check(BUSY === 1'b1 && DONE === 1'b0, {name, " busy"},
          $sformatf("BUSY %b DONE %b after START", BUSY, DONE));
  endtask

  task automatic wait_done(input string name);
    int cycles;
    cycles = 0;
    while (DONE !== 1'b1 && cycles < 2 * 65536 + 64) begin
      @(posedge CLK);
      cycles++;
    end
    check(DONE === 1'b1, {name, " done"}, $sformatf("no DONE after %0d CLK cycles", cycles));
    clocks(1);
    check(BUSY === 1'b0 && RUN === 1'b0, {name, " idle"}, $sformatf("BUSY %b RUN %b after DONE", BUSY, RUN));
  endtask

  task automatic wait_window(input string name, input bit swapped_phase);
    int cycles;
    cycles = 0;
    while (!(SWAP === swapped_phase && ctrl.window === 1'b1) && cycles < 2 * 65536) begin
      @(posedge CLK);
      cycles++;
    end
    check(SWAP === swapped_phase && ctrl.window === 1'b1, {name, " window"}, "the window never opened");
  endtask

  task automatic convert(input string name);
    start_conversion(name);
    wait_done(name);
  endtask

  // A normal conversion, checked against the model
  task automatic normal(input string name, input real cx_pf, input logic [2:0] select);
    real cref, direct, swapped_count;
    int  m;
    CX_PF = cx_pf;
    M_SEL = select;
    TEST = 1'b0;
    m = window_m(select);
    cref = model.cref_pf[CTRIM];
    direct = m * t1_ns(cx_pf) / t2_ns(cref, TRIM);
    swapped_count = m * t1_ns(cref) / t2_ns(cx_pf, TRIM);
    convert(name);
    check(TIMEOUT === 1'b0 && OVF === 1'b0, {name, " flags"}, $sformatf("TIMEOUT %b OVF %b", TIMEOUT, OVF));
    check(COUNT_B === 14'd0, {name, " COUNT_B"}, $sformatf("COUNT_B %0d outside the test mode", COUNT_B));
    if (direct >= m) begin
      check(SWAPPED === 1'b0, {name, " direct"},
            $sformatf("SWAPPED %b with a direct count near %0.1f", SWAPPED, direct));
      check_count({name, " count"}, COUNT, m, cx_pf, cref);
    end else begin
      check(SWAPPED === 1'b1, {name, " swapped"},
            $sformatf("SWAPPED %b with a direct count near %0.1f", SWAPPED, direct));
      check_count({name, " count"}, COUNT, m, cref, cx_pf);
      check(OPEN === (swapped_count > OPEN_LIMIT_M * m), {name, " OPEN"},
            $sformatf("OPEN %b with a swapped count near %0.1f", OPEN, swapped_count));
    end
  endtask

  task automatic test_mode(input string name, input real cx_pf, input logic [2:0] select);
    real cref;
    int  m;
    CX_PF = cx_pf;
    M_SEL = select;
    TEST = 1'b1;
    m = window_m(select);
    cref = model.cref_pf[CTRIM];
    convert(name);
    TEST = 1'b0;
    check(TIMEOUT === 1'b0 && OVF === 1'b0, {name, " flags"}, $sformatf("TIMEOUT %b OVF %b", TIMEOUT, OVF));
    check_count({name, " nA"}, COUNT, m, cx_pf, cref);
    check_count({name, " nB"}, COUNT_B, m, cref, cx_pf);
  endtask

  // Monitors
  // SWAP may move only while RUN is low, and RUN may fall only after OSC2's enable has closed and
  // the count is static, except on TIMEOUT or reset.
  always @(SWAP) begin
    if ($time > 0 && RST_N === 1'b1)
      check(RUN === 1'b0, "SWAP with RUN low", $sformatf("SWAP moved to %b with RUN %b", SWAP, RUN));
  end

  always @(negedge RUN) begin
    logic enable_open, closed;
    enable_open = ctrl.enable;
    closed = ctrl.count_closed;
    #1;
    if (RST_N === 1'b1 && TIMEOUT !== 1'b1)
      check(enable_open === 1'b0 && closed === 1'b1, "RUN after the count closed",
            $sformatf("RUN fell with OSC2's enable %b and count_closed %b", enable_open, closed));
  end

  // The window must open after the first period of both oscillators, which starts from VSS.
  int osc1_rises = 0;
  int osc2_rises = 0;
  always @(posedge RUN) begin
    osc1_rises = 0;
    osc2_rises = 0;
  end
  always @(posedge OSC1) osc1_rises++;
  always @(posedge OSC2) osc2_rises++;
  always @(posedge ctrl.window) begin
    check(osc1_rises >= 1 && osc2_rises >= 1, "window after the first periods",
          $sformatf("window opened after %0d OSC1 and %0d OSC2 rising edges", osc1_rises, osc2_rises));
  end

  // Cases
  initial begin
    real first_extra;
    int  m;

    wait (model.loaded);
    $display("logic_tb: corner %s, M_SEL 0 to 7, CLK 1 MHz and 32.768 kHz", model.corner);

    // Power-up
    clocks(3);
    @(negedge CLK);
    RST_N = 1'b1;
    clocks(4);
    check(BUSY === 1'b0 && DONE === 1'b0 && RUN === 1'b0 && COUNT === 14'd0, "power-up",
          $sformatf("BUSY %b DONE %b RUN %b COUNT %0d", BUSY, DONE, RUN, COUNT));

    // Direct and swapped conversions at 1 MHz
    normal("direct 20 pF M 32", 20.0, 3'd0);
    normal("direct 30 pF M 256", 30.0, 3'd3);
    TRIM = 5'd24;
    CTRIM = 5'd10;
    normal("direct 12 pF TRIM 24 CTRIM 10", 12.0, 3'd1);
    normal("swapped 3 pF M 128", 3.0, 3'd2);
    TRIM = 5'd8;
    CTRIM = 5'd20;
    normal("swapped 6 pF TRIM 8 CTRIM 20", 6.0, 3'd1);
    TRIM = 5'd16;
    CTRIM = 5'd15;
    normal("swapped 1 pF M 32", 1.0, 3'd0);

    // Every M_SEL, one direct and one swapped
    for (int select = 0; select < 8; select++) begin
      normal($sformatf("M_SEL %0d direct 20 pF", select), 20.0, select[2:0]);
      normal($sformatf("M_SEL %0d swapped 4 pF", select), 4.0, select[2:0]);
    end

    // Test mode
    test_mode("test mode 20 pF M 256", 20.0, 3'd3);
    test_mode("test mode 4 pF M 64", 4.0, 3'd1);
    TRIM = 5'd2;
    test_mode("test mode 10 pF TRIM 2 M 1024", 10.0, 3'd5);
    TRIM = 5'd16;

    // Open sensor and 1 pF
    normal("open sensor M 32", 0.0, 3'd0);
    check(OPEN === 1'b1 && SWAPPED === 1'b1, "open sensor OPEN",
          $sformatf("OPEN %b SWAPPED %b", OPEN, SWAPPED));
    normal("1 pF is not open, M 256", 1.0, 3'd3);
    check(OPEN === 1'b0, "1 pF OPEN", $sformatf("OPEN %b", OPEN));

    // The open sensor at M = 1024 counts past full scale in the swapped phase
    CX_PF = 0.0;
    M_SEL = 3'd5;
    convert("open sensor M 1024");
    check(OVF === 1'b1 && OPEN === 1'b1 && SWAPPED === 1'b1 && COUNT === FULL_SCALE,
          "open sensor M 1024 flags",
          $sformatf("OVF %b OPEN %b SWAPPED %b COUNT %0d", OVF, OPEN, SWAPPED, COUNT));

    // An oscillator that never runs
    osc1_dead = 1'b1;
    CX_PF = 20.0;
    M_SEL = 3'd0;
    convert("OSC1 stopped");
    check(TIMEOUT === 1'b1 && RUN === 1'b0, "OSC1 stopped TIMEOUT",
          $sformatf("TIMEOUT %b RUN %b", TIMEOUT, RUN));
    osc1_dead = 1'b0;
    osc2_dead = 1'b1;
    convert("OSC2 stopped");
    check(TIMEOUT === 1'b1 && RUN === 1'b0, "OSC2 stopped TIMEOUT",
          $sformatf("TIMEOUT %b RUN %b", TIMEOUT, RUN));
    osc2_dead = 1'b0;
    normal("after TIMEOUT", 20.0, 3'd0);

    // START during a conversion, with TEST and M_SEL moved as well; both were latched at START
    CX_PF = 20.0;
    M_SEL = 3'd2;
    start_conversion("second START");
    clocks(200);
    @(negedge CLK);
    START = 1'b1;
    TEST = 1'b1;
    M_SEL = 3'd0;
    clocks(3);
    @(negedge CLK);
    START = 1'b0;
    wait_done("second START");
    TEST = 1'b0;
    check(SWAPPED === 1'b0 && COUNT_B === 14'd0, "second START mode",
          $sformatf("SWAPPED %b COUNT_B %0d", SWAPPED, COUNT_B));
    check_count("second START count", COUNT, 128, 20.0, model.cref_pf[CTRIM]);
    clocks(300);
    check(BUSY === 1'b0 && DONE === 1'b1 && RUN === 1'b0, "second START ignored",
          $sformatf("BUSY %b DONE %b RUN %b", BUSY, DONE, RUN));

    // RST_N asserted in the middle of each phase; the next conversion must be right
    M_SEL = 3'd3;
    start_conversion("reset in the direct phase");
    wait_window("reset in the direct phase", 1'b0);
    #(3 * t1_ns(20.0));
    RST_N = 1'b0;
    #1;
    check(RUN === 1'b0 && BUSY === 1'b0 && DONE === 1'b0 && COUNT === 14'd0 && SWAP === 1'b0,
          "reset in the direct phase",
          $sformatf("RUN %b BUSY %b DONE %b COUNT %0d SWAP %b", RUN, BUSY, DONE, COUNT, SWAP));
    clocks(2);
    @(negedge CLK);
    RST_N = 1'b1;
    clocks(4);
    normal("after reset in the direct phase", 20.0, 3'd3);

    CX_PF = 3.0;
    start_conversion("reset in the swapped phase");
    wait_window("reset in the swapped phase", 1'b1);
    RST_N = 1'b0;
    #1;
    check(RUN === 1'b0 && BUSY === 1'b0 && SWAP === 1'b0 && SWAPPED === 1'b0,
          "reset in the swapped phase",
          $sformatf("RUN %b BUSY %b SWAP %b SWAPPED %b", RUN, BUSY, SWAP, SWAPPED));
    clocks(2);
    @(negedge CLK);
    RST_N = 1'b1;
    clocks(4);
    normal("after reset in the swapped phase", 3.0, 3'd3);

    // First periods from VSS four periods long: a count that took them in would be three short
    first_extra = model.first_extra;
    model.first_extra = 3.0;
    normal("long first period direct", 20.0, 3'd0);
    normal("long first period swapped", 2.0, 3'd0);
    test_mode("long first period test mode", 10.0, 3'd0);
    model.first_extra = first_extra;

    // CLK at 32.768 kHz
    clk_period_ns = CLK_32K_NS;
    clocks(2);
    normal("32 kHz direct 20 pF M 32", 20.0, 3'd0);
    normal("32 kHz swapped 5 pF M 256", 5.0, 3'd3);
    normal("32 kHz direct 25 pF M 1024", 25.0, 3'd6);
    test_mode("32 kHz test mode 12 pF M 128", 12.0, 3'd2);

    // Direct windows shorter than one CLK period (21 us at 1 pF and 5.4 us open, M = 32)
    check(32 * t1_ns(1.0) < CLK_32K_NS, "short window case", "the 1 pF window is not shorter than CLK");
    test_mode("32 kHz short window 1 pF", 1.0, 3'd0);
    normal("32 kHz short window 1 pF", 1.0, 3'd0);
    test_mode("32 kHz short window open", 0.0, 3'd0);

    // Full scale: only a slow CLK leaves the 65536-cycle timer longer than 16384 OSC2 periods
    normal("32 kHz M 1024 at 125 pF, near full scale", 125.0, 3'd7);
    check(COUNT > 15000, "near full scale count", $sformatf("COUNT %0d", COUNT));
    CX_PF = 200.0;
    M_SEL = 3'd5;
    convert("32 kHz OVF 200 pF");
    check(OVF === 1'b1 && COUNT === FULL_SCALE && SWAPPED === 1'b0 && TIMEOUT === 1'b0,
          "32 kHz OVF 200 pF flags",
          $sformatf("OVF %b COUNT %0d SWAPPED %b TIMEOUT %b", OVF, COUNT, SWAPPED, TIMEOUT));
    m = window_m(3'd7);
    check(m == 1024, "M_SEL 7 window", $sformatf("M %0d", m));

    // Reset at 32.768 kHz, then one more conversion
    reset_pulse();
    check(DONE === 1'b0 && COUNT === 14'd0 && OVF === 1'b0, "32 kHz reset",
          $sformatf("DONE %b COUNT %0d OVF %b", DONE, COUNT, OVF));
    normal("32 kHz after reset", 15.0, 3'd1);

    $display("logic_tb summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
