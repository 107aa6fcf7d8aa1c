`timescale 1ns / 1ps

// Behavioural front end around the calibration logic: output offset, offset DAC, swap gates, comparator
module front_end (
    input  logic       clk,
    input  logic [5:0] code,
    input  logic       swap,
    input  logic       cmp_en,
    output logic       cmp
);

  // DAC and comparator timing
  // The DAC output and the swap gates settle in 12 ns, inside the 20 ns between a code update on the
  // rising edge and the firing on the falling edge. The latch follows the firing by 3 ns.
  localparam real SETTLE_NS = 12.0;
  localparam real LATCH_NS = 3.0;

  // Case settings
  real    offset_mv;
  real    comparator_offset_mv;
  real    step_mv;
  real    weight_error[6];
  integer unknown_firing;
  logic   unknown_value;
  integer firings;

  wire [5:0] code_settled;
  wire       swap_settled;

  initial begin
    offset_mv = 0.0;
    comparator_offset_mv = 0.0;
    step_mv = 2.0;
    foreach (weight_error[bit_index]) weight_error[bit_index] = 0.0;
    unknown_firing = 0;
    unknown_value = 1'bx;
    firings = 0;
    cmp = 1'bx;
  end

  // Power-up
  // The comparator's latch holds no known decision until its first firing.
  task automatic power_up(input real offset, input real comparator_offset, input real step);
    offset_mv = offset;
    comparator_offset_mv = comparator_offset;
    step_mv = step;
    foreach (weight_error[bit_index]) weight_error[bit_index] = 0.0;
    unknown_firing = 0;
    firings = 0;
    cmp = 1'bx;
  endtask

  // Static transfer
  // Bit i carries 2^i units, steered to the signal side when set and to the dummy side when clear,
  // so code k corrects by (2k - 63)/2 steps. A weight error on a bit gives the DNL at its carries.
  function automatic real correction_mv(input logic [5:0] trial);
    real units;
    units = 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      units += (trial[bit_index] ? 1.0 : -1.0) * (2.0 ** bit_index) * (1.0 + weight_error[bit_index]);
    return units * step_mv / 2.0;
  endfunction

  function automatic real output_mv(input logic [5:0] trial);
    return offset_mv - correction_mv(trial);
  endfunction

  // Comparator decision, the comparator's own offset sitting behind the swap gates
  function automatic logic decision(input logic [5:0] trial, input logic swapped);
    real input_mv;
    input_mv = (swapped ? -output_mv(trial) : output_mv(trial)) + comparator_offset_mv;
    return input_mv > 0.0;
  endfunction

  // Settling
  assign #(SETTLE_NS) code_settled = code;
  assign #(SETTLE_NS) swap_settled = swap;

  // Firing on the falling edge while enabled
  // A code or swap that is x or z gives an unknown decision. We test it with a reduction, because
  // Icarus's $isunknown reports a concatenation of nets as unknown even when every bit is known.
  always @(negedge clk) begin
    if (cmp_en === 1'b1) begin
      firings = firings + 1;
      if (firings == unknown_firing) cmp <= #(LATCH_NS) unknown_value;
      else if (^{code_settled, swap_settled} === 1'bx) cmp <= #(LATCH_NS) 1'bx;
      else cmp <= #(LATCH_NS) decision(code_settled, swap_settled);
    end
  end

endmodule
