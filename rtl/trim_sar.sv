// trim_sar: successive-approximation search of the 5-bit regulator trim code.
// VSTORE domain, one clock (TRIM_CLK, 100 kHz from the tester).
//
// RST_N low (asynchronous) sets TRIM_CODE = 10000 (mid scale) and clears TRIM_DONE.
// TRIM_EN high starts a search from code 10000. For each bit, MSB to LSB: the bit is set,
// the regulator settles for 4 TRIM_CLK cycles, and on the 4th rising edge the bit is kept if
// CMP is high (VOUT below the tester's target) or cleared otherwise; the next lower bit is set
// on that same edge. TRIM_DONE rises with the last decision (20 cycles after the start).
// TRIM_EN low holds the code (and TRIM_DONE); a new search needs TRIM_EN low, then high.
//
// CMP comes from the trim comparator (tcomp), which decides on every rising TRIM_CLK edge and
// holds its result until the next one: the value sampled here on edge n is the decision of
// edge n-1, taken 3 cycles (30 us) after the bit was set.
`timescale 1ns / 1ps
module trim_sar (
    input  logic       TRIM_CLK,
    input  logic       RST_N,
    input  logic       TRIM_EN,
    input  logic       CMP,
    output logic [4:0] TRIM_CODE,
    output logic       TRIM_DONE
);
  typedef enum logic [1:0] {IDLE = 2'd0, RUN = 2'd1, HOLD = 2'd2} state_t;
  state_t     state;
  logic [2:0] bit_idx;  // bit under test, 4 (MSB) .. 0
  logic [1:0] wait_cnt; // cycles since the bit was set, 0 .. 3

  always_ff @(posedge TRIM_CLK or negedge RST_N) begin
    if (!RST_N) begin
      state     <= IDLE;
      bit_idx   <= 3'd4;
      wait_cnt  <= 2'd0;
      TRIM_CODE <= 5'b10000;
      TRIM_DONE <= 1'b0;
    end else begin
      case (state)
        IDLE: if (TRIM_EN) begin
          state     <= RUN;
          bit_idx   <= 3'd4;
          wait_cnt  <= 2'd0;
          TRIM_CODE <= 5'b10000;
          TRIM_DONE <= 1'b0;
        end
        RUN: if (!TRIM_EN) begin
          state <= IDLE;  // search abandoned: the code is held as it is
        end else if (wait_cnt != 2'd3) begin
          wait_cnt <= wait_cnt + 2'd1;
        end else begin
          wait_cnt <= 2'd0;
          if (!CMP) TRIM_CODE[bit_idx] <= 1'b0;
          if (bit_idx == 3'd0) begin
            state     <= HOLD;
            TRIM_DONE <= 1'b1;
          end else begin
            TRIM_CODE[bit_idx - 3'd1] <= 1'b1;
            bit_idx <= bit_idx - 3'd1;
          end
        end
        HOLD: if (!TRIM_EN) state <= IDLE;
        default: state <= IDLE;
      endcase
    end
  end
endmodule
