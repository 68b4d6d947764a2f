// Production self-test: modulator reset, settling, a 4096-cycle count of DOUT and its window check.
module selftest #(
    parameter int WINDOW_HALF_WIDTH = 20  // counts either side of the level's centre, inclusive
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic test_sel,
    input  logic dout,
    output logic tm_en,
    output logic tm_sel,
    output logic mod_rst,
    output logic test_pass
);

  // ---- MEASUREMENT AND WINDOW ----
  localparam int RESET_CYCLES = 4;
  localparam int SETTLE_CYCLES = 64;
  localparam int COUNT_CYCLES = 4096;
  localparam int CYCLE_BITS = $clog2(COUNT_CYCLES);
  localparam int COUNT_BITS = $clog2(COUNT_CYCLES + 1);

  localparam int POS_CENTRE = 3072;  // tm_sel 0, +0.5 FS
  localparam int NEG_CENTRE = 1024;  // tm_sel 1, -0.5 FS
  localparam logic [COUNT_BITS-1:0] POS_LOW = COUNT_BITS'(POS_CENTRE - WINDOW_HALF_WIDTH);
  localparam logic [COUNT_BITS-1:0] POS_HIGH = COUNT_BITS'(POS_CENTRE + WINDOW_HALF_WIDTH);
  localparam logic [COUNT_BITS-1:0] NEG_LOW = COUNT_BITS'(NEG_CENTRE - WINDOW_HALF_WIDTH);
  localparam logic [COUNT_BITS-1:0] NEG_HIGH = COUNT_BITS'(NEG_CENTRE + WINDOW_HALF_WIDTH);

  localparam logic [CYCLE_BITS-1:0] RESET_LAST = CYCLE_BITS'(RESET_CYCLES - 1);
  localparam logic [CYCLE_BITS-1:0] SETTLE_LAST = CYCLE_BITS'(SETTLE_CYCLES - 1);
  localparam logic [CYCLE_BITS-1:0] COUNT_LAST = CYCLE_BITS'(COUNT_CYCLES - 1);

  // ---- RESET RELEASE ----
  // rst_n asserts every flop at once, but its release is retimed to clk so that no flop sees it
  // inside its recovery window.
  logic [1:0] rst_pipe;
  logic rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // ---- TESTER PIN SYNCHRONISERS ----
  logic [1:0] en_pipe, sel_pipe;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      en_pipe  <= 2'b00;
      sel_pipe <= 2'b00;
    end else begin
      en_pipe  <= {en_pipe[0], test_en};
      sel_pipe <= {sel_pipe[0], test_sel};
    end

  assign tm_en  = en_pipe[1];
  assign tm_sel = sel_pipe[1];

  // ---- SEQUENCER ----
  typedef enum logic [2:0] {
    IDLE,
    RESET,
    SETTLE,
    COUNT,
    CHECK,
    DONE
  } state_t;

  state_t state;
  logic [CYCLE_BITS-1:0] cycle;
  logic [COUNT_BITS-1:0] count;
  logic level;  // tm_sel of the measurement under way
  logic reset_pulse;
  logic was_en;
  logic restart;
  logic in_window;

  // mod_rst follows rst_n at once, before the retimed reset reaches the sequencer.
  assign mod_rst = reset_pulse | !rst_n;
  assign restart = tm_en && (!was_en || tm_sel != level);
  assign in_window = level ? (count >= NEG_LOW && count <= NEG_HIGH)
                           : (count >= POS_LOW && count <= POS_HIGH);

  // A reset pulse, once started, runs to its end even when test mode is left, so that the
  // modulator never comes out of a partial reset.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state       <= RESET;
      cycle       <= '0;
      count       <= '0;
      level       <= 1'b0;
      was_en      <= 1'b0;
      reset_pulse <= 1'b1;
      test_pass   <= 1'b0;
    end else begin
      was_en <= tm_en;
      if (restart) begin
        state       <= RESET;
        cycle       <= '0;
        count       <= '0;
        level       <= tm_sel;
        reset_pulse <= 1'b1;
        test_pass   <= 1'b0;
      end else if (!tm_en && state != RESET) begin
        state     <= IDLE;
        cycle     <= '0;
        test_pass <= 1'b0;
      end else begin
        case (state)
          RESET:
          if (cycle == RESET_LAST) begin
            if (tm_en) state <= SETTLE;
            else state <= IDLE;
            cycle       <= '0;
            reset_pulse <= 1'b0;
          end else cycle <= cycle + 1'b1;
          SETTLE:
          if (cycle == SETTLE_LAST) begin
            state <= COUNT;
            cycle <= '0;
          end else cycle <= cycle + 1'b1;
          COUNT: begin
            count <= count + COUNT_BITS'(dout);
            if (cycle == COUNT_LAST) begin
              state <= CHECK;
              cycle <= '0;
            end else cycle <= cycle + 1'b1;
          end
          CHECK: begin
            test_pass <= in_window;
            state     <= DONE;
          end
          default: ;
        endcase
      end
    end

endmodule
