`timescale 1ns / 1ps

// Reset test of the calibration logic: no output bit may be x or z once reset has taken effect
module cal_logic_reset_tb;

  localparam real PERIOD_NS = 40.0;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [5:0] code;
  logic       swap;
  logic       cmp_en;
  logic       done;
  logic       clip;
  logic       restore_en;

  cal_logic dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (cmp),
      .code      (code),
      .swap      (swap),
      .cmp_en    (cmp_en),
      .done      (done),
      .clip      (clip),
      .restore_en(restore_en)
  );

  // The model's latch reads x until the comparator first fires.
  front_end model (
      .clk   (clk),
      .code  (code),
      .swap  (swap),
      .cmp_en(cmp_en),
      .cmp   (cmp)
  );

  // Clock running from time 0, reset asserted from time 0
  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  initial rst_n = 1'b0;

  // Unknown output bits, each counted once in each phase
  localparam int BITS = 11;

  logic [BITS-1:0] outputs;
  bit              watching;
  integer          phase;
  bit              unknown_seen[2][BITS];

  assign outputs = {code, swap, cmp_en, done, clip, restore_en};

  function automatic string bit_name(input int index);
    if (index >= 5) return $sformatf("code[%0d]", index - 5);
    case (index)
      4: return "swap";
      3: return "cmp_en";
      2: return "done";
      1: return "clip";
      default: return "restore_en";
    endcase
  endfunction

  task automatic sample();
    string phase_name;
    phase_name = phase ? "after release" : "in reset";
    for (int index = 0; index < BITS; index++) begin
      if ((outputs[index] !== 1'b0 && outputs[index] !== 1'b1) && !unknown_seen[phase][index]) begin
        unknown_seen[phase][index] = 1'b1;
        $display("UNKNOWN %s %s is %b at %.1f ns", phase_name, bit_name(index), outputs[index], $realtime);
      end
    end
  endtask

  // Any change while watching, and every falling edge
  always @(outputs) if (watching) sample();
  always @(negedge clk) if (watching) sample();

  initial begin
    integer unknown_outputs;

    watching = 1'b0;
    phase = 0;
    model.power_up(12.3, -1.1, 2.0);

    // Reset takes effect by the first rising edge at the latest
    @(posedge clk);
    #1;
    watching = 1'b1;
    sample();
    repeat (5) @(posedge clk);

    // First release, through a whole calibration
    #1;
    phase = 1;
    rst_n = 1'b1;
    repeat (25) @(posedge clk);
    $display("first calibration: done %b, restore_en %b, code %0d, clip %b", done, restore_en, code, clip);

    // Short reset with the comparator's latch unknown again, release, and reset in the middle of search A
    #1;
    phase = 0;
    rst_n = 1'b0;
    model.power_up(-20.7, 3.4, 2.0);
    #1;
    sample();
    repeat (2) @(posedge clk);
    #1;
    phase = 1;
    rst_n = 1'b1;
    repeat (7) @(posedge clk);
    #7;
    phase = 0;
    rst_n = 1'b0;
    #1;
    sample();
    repeat (4) @(posedge clk);
    #1;
    phase = 1;
    rst_n = 1'b1;
    repeat (25) @(posedge clk);
    $display("second calibration: done %b, restore_en %b, code %0d, clip %b", done, restore_en, code, clip);

    unknown_outputs = 0;
    foreach (unknown_seen[phase_index, index]) if (unknown_seen[phase_index][index]) unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
