`timescale 1ns / 1ps

// Calibration logic with one input and one output vector for d_cosim
module cal_logic_cosim (
    input  logic [2:0]  inputs,   // {clk, rst_n, cmp}
    output logic [10:0] outputs  // {code[5:0], swap, cmp_en, done, clip, restore_en}
);

  logic clk;
  logic rst_n;

  // The input bridge reports x while a level crosses the band between its thresholds, and 0 to x to 1
  // would be two rising edges. Hold clk and rst_n at their last known level. cmp passes as it is, so
  // that an unknown decision still fails the calibration.
  always @(inputs[2]) if (inputs[2] === 1'b0 || inputs[2] === 1'b1) clk = inputs[2];
  always @(inputs[1]) if (inputs[1] === 1'b0 || inputs[1] === 1'b1) rst_n = inputs[1];

  cal_logic logic_core (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (inputs[0]),
      .code      (outputs[10:5]),
      .swap      (outputs[4]),
      .cmp_en    (outputs[3]),
      .done      (outputs[2]),
      .clip      (outputs[1]),
      .restore_en(outputs[0])
  );

endmodule
