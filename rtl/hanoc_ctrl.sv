// HANOC conversion controller.
//
// OSC1 clocks an 11-bit window counter and OSC2 a 14-bit saturating up-counter, each in its own
// clock domain, while a state machine on CLK starts and stops the oscillators and reads the
// result. A conversion counts in the direct connection and repeats in the swapped one when the
// count is below M, and the test mode always runs both. Flags cross between the domains through
// two-flop synchronisers, and the count is read only once a handshake shows that it is static.

`timescale 1ns / 1ps

module hanoc_ctrl #(
    parameter int unsigned TIMER_WIDTH = 16
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        TEST,
    input  logic [2:0]  M_SEL,
    input  logic        OSC1,
    input  logic        OSC2,
    output logic        RUN,
    output logic        SWAP,
    output logic        BUSY,
    output logic        DONE,
    output logic        SWAPPED,
    output logic        OVF,
    output logic        OPEN,
    output logic        TIMEOUT,
    output logic [13:0] COUNT,
    output logic [13:0] COUNT_B
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    CLEAR,
    ARM,
    MEASURE,
    READ
  } state_t;

  state_t      state;
  logic        reset_meta;
  logic        reset_n;
  logic        start_meta;
  logic        start_sync;
  logic        start_last;
  logic        closed_meta;
  logic        closed_sync;
  logic        settle_count;
  logic [TIMER_WIDTH-1:0] phase_timer;
  logic        swap_phase;
  logic        test_mode;
  logic [2:0]  m_select;
  logic        counters_clear;

  // A swapped count above 12 M sets OPEN. 1 pF reads 6 to 7.5 M and an open sensor more than 18 M.
  localparam int unsigned OPEN_LIMIT_M = 12;

  logic [10:0] window_length;
  logic [14:0] open_limit;

  logic        started_meta;
  logic        started_seen;
  logic        window;
  logic        window_done;
  logic [10:0] window_count;

  logic        osc2_started;
  logic        enable_meta;
  logic        enable;
  logic        done_meta;
  logic        done_seen;
  logic        count_closed;
  logic [13:0] up_count;
  logic        up_overflow;

  // Window length and open-sensor limit
  assign window_length = 11'd32 << ((m_select > 3'd5) ? 3'd5 : m_select);
  assign open_limit    = 15'(window_length * OPEN_LIMIT_M);

  // Reset release
  // RST_N asserts everything at once but is released through two CLK flops, so no CLK-domain
  // flop sees its reset removed close to a clock edge.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // OSC1 domain: start detection and window
  // The window opens once OSC2's start flag has crossed into this domain, which takes at least
  // two OSC1 edges, so the first period of both oscillators (from VSS) is never inside it.
  always_ff @(posedge OSC1 or posedge counters_clear) begin
    if (counters_clear) begin
      started_meta <= 1'b0;
      started_seen <= 1'b0;
      window       <= 1'b0;
      window_done  <= 1'b0;
      window_count <= 11'd0;
    end else begin
      started_meta <= osc2_started;
      started_seen <= started_meta;
      if (window) begin
        window_count <= window_count + 11'd1;
        if (window_count + 11'd1 == window_length) begin
          window      <= 1'b0;
          window_done <= 1'b1;
        end
      end else if (started_seen && !window_done) begin
        window <= 1'b1;
      end
    end
  end

  // OSC2 domain: enable and up-counter
  // Opening and closing go through the same two flops, so their latencies cancel. The count is
  // reported closed only when the close has been seen here and the enable is already low.
  always_ff @(posedge OSC2 or posedge counters_clear) begin
    if (counters_clear) begin
      osc2_started <= 1'b0;
      enable_meta  <= 1'b0;
      enable       <= 1'b0;
      done_meta    <= 1'b0;
      done_seen    <= 1'b0;
      count_closed <= 1'b0;
      up_count     <= 14'd0;
      up_overflow  <= 1'b0;
    end else begin
      osc2_started <= 1'b1;
      enable_meta  <= window;
      enable       <= enable_meta;
      done_meta    <= window_done;
      done_seen    <= done_meta;
      if (done_seen && !enable) begin
        count_closed <= 1'b1;
      end
      if (enable) begin
        if (&up_count) begin
          up_overflow <= 1'b1;
        end else begin
          up_count <= up_count + 14'd1;
        end
      end
    end
  end

  // CLK domain: sequencer
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state          <= IDLE;
      start_meta     <= 1'b0;
      start_sync     <= 1'b0;
      start_last     <= 1'b0;
      closed_meta    <= 1'b0;
      closed_sync    <= 1'b0;
      settle_count   <= 1'b0;
      phase_timer    <= '0;
      swap_phase     <= 1'b0;
      test_mode      <= 1'b0;
      m_select       <= 3'd0;
      counters_clear <= 1'b1;
      RUN            <= 1'b0;
      SWAP           <= 1'b0;
      BUSY           <= 1'b0;
      DONE           <= 1'b0;
      SWAPPED        <= 1'b0;
      OVF            <= 1'b0;
      OPEN           <= 1'b0;
      TIMEOUT        <= 1'b0;
      COUNT          <= 14'd0;
      COUNT_B        <= 14'd0;
    end else begin
      start_meta  <= START;
      start_sync  <= start_meta;
      start_last  <= start_sync;
      closed_meta <= count_closed;
      closed_sync <= closed_meta;

      case (state)
        IDLE: begin
          if (start_sync && !start_last) begin
            test_mode    <= TEST;
            m_select     <= M_SEL;
            swap_phase   <= 1'b0;
            settle_count <= 1'b0;
            BUSY         <= 1'b1;
            DONE         <= 1'b0;
            SWAPPED      <= 1'b0;
            OVF          <= 1'b0;
            OPEN         <= 1'b0;
            TIMEOUT      <= 1'b0;
            COUNT        <= 14'd0;
            COUNT_B      <= 14'd0;
            state        <= SETTLE;
          end
        end

        // The hold switches need two CLK cycles with RUN low to bring both nodes and both
        // capacitors to VSS. Only then may SWAP move, so the swap never shares charge.
        SETTLE: begin
          settle_count <= 1'b1;
          if (settle_count) begin
            counters_clear <= 1'b1;
            SWAP           <= swap_phase;
            state          <= CLEAR;
          end
        end

        CLEAR: begin
          counters_clear <= 1'b0;
          state          <= ARM;
        end

        ARM: begin
          RUN         <= 1'b1;
          phase_timer <= '0;
          state       <= MEASURE;
        end

        // RUN stays high until OSC2's own enable has fallen and that has reached CLK, so the
        // trailing OSC2 edges are always counted.
        MEASURE: begin
          phase_timer <= phase_timer + 1'b1;
          if (closed_sync) begin
            RUN   <= 1'b0;
            state <= READ;
          end else if (&phase_timer) begin
            RUN     <= 1'b0;
            TIMEOUT <= 1'b1;
            BUSY    <= 1'b0;
            DONE    <= 1'b1;
            state   <= IDLE;
          end
        end

        // The up-counter has been static since count_closed rose, at least two CLK cycles ago.
        READ: begin
          settle_count <= 1'b0;
          if (!swap_phase) begin
            if (test_mode) begin
              COUNT      <= up_count;
              OVF        <= up_overflow;
              swap_phase <= 1'b1;
              state      <= SETTLE;
            end else if (!up_overflow && up_count < {3'd0, window_length}) begin
              swap_phase <= 1'b1;
              state      <= SETTLE;
            end else begin
              COUNT <= up_count;
              OVF   <= up_overflow;
              BUSY  <= 1'b0;
              DONE  <= 1'b1;
              state <= IDLE;
            end
          end else begin
            if (test_mode) begin
              COUNT_B <= up_count;
            end else begin
              COUNT   <= up_count;
              SWAPPED <= 1'b1;
            end
            OVF   <= OVF | up_overflow;
            OPEN  <= up_overflow || ({1'b0, up_count} > open_limit);
            BUSY  <= 1'b0;
            DONE  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
