`timescale 1ns / 1ps

// This block nulls the front end's output offset with the 6-bit DAC code at start-up. Once reset is released
// through a two-flop synchroniser, it runs one successive-approximation search with the comparator inputs
// straight and a second one with them swapped and the decision inverted, then loads the rounded-up mean of
// the two codes, so that the comparator's own offset cancels. Each trial code is applied on a rising clock
// edge, the comparator fires on the falling edge and its decision is read on the next rising edge.
// restore_en rises with done, so the restore loop stays cleared through reset, calibration and a failed
// calibration.
module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       swap,
    output logic       cmp_en,
    output logic       done,
    output logic       clip,
    output logic       restore_en
);

  localparam logic [5:0] MID_SCALE = 6'd32;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE_A,
    SEARCH_A,
    SETTLE_B,
    SEARCH_B,
    FINISHED,
    FAILED
  } state_t;

  state_t     state;
  logic [1:0] sync;
  logic       rst_sync_n;
  logic [5:0] trial;
  logic [5:0] code_a;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign rst_sync_n = sync[1];

  // Decision as read on this edge
  // A decision that reads x or z fails the calibration. The code then returns to mid-scale, swap and cmp_en
  // drop and done and restore_en stay low until the next reset. In hardware the check is always true.
  logic decision_known;
  logic keep;
  logic [5:0] resolved;
  logic [5:0] mean;

  assign decision_known = (cmp === 1'b0) || (cmp === 1'b1);
  assign keep = (state == SEARCH_B) ? !cmp : cmp;
  assign resolved = keep ? code : (code & ~trial);
  assign mean = 6'(({1'b0, code_a} + {1'b0, resolved} + 7'd1) >> 1);

  // Sequencer
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state  <= IDLE;
      code   <= MID_SCALE;
      trial  <= 6'b100000;
      code_a <= 6'd0;
      swap   <= 1'b0;
      cmp_en <= 1'b0;
      done   <= 1'b0;
      clip   <= 1'b0;
      restore_en <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= SETTLE_A;
          cmp_en <= 1'b1;
        end

        SETTLE_A: state <= SEARCH_A;

        SEARCH_A, SEARCH_B: begin
          if (!decision_known) begin
            state  <= FAILED;
            code   <= MID_SCALE;
            swap   <= 1'b0;
            cmp_en <= 1'b0;
          end else if (trial[0]) begin
            if (resolved == 6'd0 || resolved == 6'd63) clip <= 1'b1;
            if (state == SEARCH_A) begin
              state  <= SETTLE_B;
              code_a <= resolved;
              code   <= MID_SCALE;
              trial  <= 6'b100000;
              swap   <= 1'b1;
            end else begin
              state  <= FINISHED;
              code   <= mean;
              swap   <= 1'b0;
              cmp_en <= 1'b0;
              done   <= 1'b1;
              restore_en <= 1'b1;
            end
          end else begin
            code  <= resolved | (trial >> 1);
            trial <= trial >> 1;
          end
        end

        SETTLE_B: state <= SEARCH_B;

        default: ;
      endcase
    end
  end

endmodule
