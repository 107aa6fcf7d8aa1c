`timescale 1ns / 1ps

// Self-checking bench of the calibration logic around the behavioural front end
module cal_logic_tb;

  localparam real PERIOD_NS = 40.0;
  localparam int CAL_CYCLES = 17;
  localparam real CAL_TIME_NS = 680.0;
  localparam int RANDOM_CASES = 12;
  localparam int RANDOM_SEED = 2718;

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

  front_end model (
      .clk   (clk),
      .code  (code),
      .swap  (swap),
      .cmp_en(cmp_en),
      .cmp   (cmp)
  );

  // 25 MHz clock
  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Edges, done and restore_en since reset release
  integer edges;
  integer done_edge;
  integer restore_edge;
  integer restore_rises;
  real    release_ns;
  real    done_ns;

  always @(posedge clk) edges = edges + 1;

  always @(posedge done) begin
    if (done_edge < 0) begin
      done_edge = edges;
      done_ns = $realtime;
    end
  end

  // Every rise is counted, so that a pulse between two samples is seen.
  always @(posedge restore_en) begin
    restore_rises = restore_rises + 1;
    if (restore_edge < 0) restore_edge = edges;
  end

  // Failures
  integer failures = 0;

  task automatic check(input string case_name, input bit passed, input string what);
    if (!passed) begin
      failures = failures + 1;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // Reference search
  // The classic form of successive approximation on the model's static transfer: try each bit from
  // the MSB down on top of those kept, and keep it when the decision (inverted in search B) says so.
  function automatic int reference_search(input bit swapped);
    int result;
    int trial;
    logic raw;
    result = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = result | (1 << bit_index);
      raw = model.decision(6'(trial), swapped);
      if (swapped ? !raw : raw) result = trial;
    end
    return result;
  endfunction

  task automatic reference(output int expected_code, output bit expected_clip);
    int code_a;
    int code_b;
    code_a = reference_search(1'b0);
    code_b = reference_search(1'b1);
    expected_code = (code_a + code_b + 1) / 2;
    expected_clip = code_a == 0 || code_a == 63 || code_b == 0 || code_b == 63;
  endtask

  // One calibration
  // Reset is released 1 ns after a rising edge, so that the edges up to done take the longest time.
  task automatic run_case(input string case_name, input int expected_code, input bit expected_clip,
                          input bit expected_done);
    bit restore_early;

    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(case_name, restore_en === 1'b0, $sformatf("restore_en %b in reset", restore_en));
    edges = 0;
    done_edge = -1;
    restore_edge = -1;
    restore_rises = 0;
    release_ns = $realtime;
    rst_n = 1'b1;

    restore_early = 1'b0;
    while (edges < CAL_CYCLES + 23 && done !== 1'b1) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 && restore_en !== 1'b0) restore_early = 1'b1;
    end
    check(case_name, !restore_early, "restore_en was not low on every edge before done");

    if (!expected_done) check_failed(case_name, expected_code, expected_clip);
    else check_finished(case_name, expected_code, expected_clip);
  endtask

  task automatic check_failed(input string case_name, input int expected_code, input bit expected_clip);
    check(case_name, done === 1'b0, $sformatf("done is %b after %0d cycles, expected 0", done, edges));
    check(case_name, done_edge < 0, $sformatf("done rose on edge %0d", done_edge));
    check(case_name, code === 6'(expected_code), $sformatf("code %0d, expected %0d", code, expected_code));
    check(case_name, clip === expected_clip, $sformatf("clip %b, expected %b", clip, expected_clip));
    check(case_name, swap === 1'b0, $sformatf("swap %b after a failed calibration", swap));
    check(case_name, cmp_en === 1'b0, $sformatf("cmp_en %b after a failed calibration", cmp_en));
    check(case_name, restore_en === 1'b0 && restore_rises == 0,
          $sformatf("restore_en %b, %0d rises, after a failed calibration", restore_en, restore_rises));
    $display("case %s: failed calibration, code %0d, clip %b, done %b, restore_en %b", case_name, code, clip,
             done, restore_en);
  endtask

  task automatic check_finished(input string case_name, input int expected_code, input bit expected_clip);
    logic [5:0] final_code;
    bit moved;

    check(case_name, done === 1'b1, $sformatf("done is %b after %0d cycles", done, edges));
    if (done === 1'b1) begin
      check(case_name, code === 6'(expected_code), $sformatf("code %0d, expected %0d", code, expected_code));
      check(case_name, clip === expected_clip, $sformatf("clip %b, expected %b", clip, expected_clip));
      // Exactly 17 edges, so that a synchroniser one flop short is caught
      check(case_name, done_edge == CAL_CYCLES,
            $sformatf("done on rising edge %0d after reset release, expected %0d", done_edge, CAL_CYCLES));
      check(case_name, done_ns - release_ns <= CAL_TIME_NS,
            $sformatf("done %.1f ns after reset release, expected at most %.1f", done_ns - release_ns,
                      CAL_TIME_NS));
      check(case_name, swap === 1'b0, $sformatf("swap %b when done", swap));
      check(case_name, cmp_en === 1'b0, $sformatf("cmp_en %b when done", cmp_en));
      check(case_name, restore_en === 1'b1, $sformatf("restore_en %b when done", restore_en));

      // Hold after done
      final_code = code;
      moved = 1'b0;
      repeat (5) begin
        @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== final_code || swap !== 1'b0 || cmp_en !== 1'b0 || restore_en !== 1'b1)
          moved = 1'b1;
      end
      check(case_name, !moved, "code, done, swap, cmp_en or restore_en moved after done");
      check(case_name, restore_rises == 1 && restore_edge == done_edge,
            $sformatf("restore_en rise count %0d, first on edge %0d, expected 1 on done's edge %0d",
                      restore_rises, restore_edge, done_edge));

      $display("case %s: code %0d, clip %b, done on edge %0d, %.1f ns after reset release, restore_en on edge %0d",
               case_name, code, clip, done_edge, done_ns - release_ns, restore_edge);
    end
  endtask

  // Known cases from the case file
  task automatic known_case(input string line, input integer line_number, output bit ran);
    integer fields;
    string  case_name;
    string  unknown;
    real    offset_mv;
    real    comparator_mv;
    real    step_mv;
    real    msb_error_pct;
    integer expected_code;
    integer expected_clip;
    integer expected_done;
    integer reference_code;
    bit     reference_clip;
    byte    unknown_kind;
    integer unknown_firing;

    ran = 1'b0;
    unknown_kind = "x";
    unknown_firing = 0;
    fields = $sscanf(line, "%s %f %f %f %f %s %d %d %d", case_name, offset_mv, comparator_mv, step_mv,
                     msb_error_pct, unknown, expected_code, expected_clip, expected_done);
    if (fields != 9) begin
      check("case file", 1'b0, $sformatf("line %0d has %0d fields, expected 9", line_number, fields));
    end else if (unknown != "none" &&
                 ($sscanf(unknown, "%c%d", unknown_kind, unknown_firing) != 2 ||
                  (unknown_kind != "x" && unknown_kind != "z") || unknown_firing < 1)) begin
      check("case file", 1'b0, $sformatf("line %0d: unknown decision '%s' not understood", line_number, unknown));
    end else begin
      model.power_up(offset_mv, comparator_mv, step_mv);
      model.weight_error[5] = msb_error_pct / 100.0;
      model.unknown_firing = unknown_firing;
      model.unknown_value = unknown_kind == "z" ? 1'bz : 1'bx;

      // The worked answer must agree with the reference wherever the calibration completes
      if (expected_done) begin
        reference(reference_code, reference_clip);
        check(case_name, reference_code == expected_code && reference_clip == expected_clip,
              $sformatf("worked answer %0d, clip %0d, but the reference gives %0d, clip %0d", expected_code,
                        expected_clip, reference_code, reference_clip));
      end

      run_case(case_name, expected_code, expected_clip != 0, expected_done != 0);
      ran = 1'b1;
    end
  endtask

  task automatic known_cases(input string path);
    integer file;
    integer cases;
    integer line_number;
    reg     [8*256-1:0] text;
    string  line;
    string  first_word;
    bit     ran;

    file = $fopen(path, "r");
    cases = 0;
    line_number = 0;
    if (file == 0) begin
      check("case file", 1'b0, $sformatf("cannot open %s", path));
    end else begin
      while ($fgets(text, file) != 0) begin
        line = $sformatf("%0s", text);
        line_number = line_number + 1;
        if ($sscanf(line, "%s", first_word) == 1 && first_word.substr(0, 0) != "#") begin
          known_case(line, line_number, ran);
          if (ran) cases = cases + 1;
        end
      end
      $fclose(file);
      check("case file", cases > 0, $sformatf("no case read from %s", path));
    end
  endtask

  // Seeded random cases
  // Offsets reach past both ends of the range, the comparator offset is up to twice its 5 mV sigma, and
  // every bit weight is off by up to 0.5 %.
  task automatic random_cases();
    integer seed;
    real    offset_mv;
    real    comparator_mv;
    real    step_mv;
    integer expected_code;
    bit     expected_clip;
    string  case_name;

    seed = RANDOM_SEED;
    for (int index = 1; index <= RANDOM_CASES; index++) begin
      offset_mv = $itor($random(seed) % 75000) / 1000.0;
      comparator_mv = $itor($random(seed) % 10000) / 1000.0;
      step_mv = 1.9 + $itor($unsigned($random(seed)) % 2001) / 10000.0;
      model.power_up(offset_mv, comparator_mv, step_mv);
      for (int bit_index = 0; bit_index < 6; bit_index++)
        model.weight_error[bit_index] = $itor($random(seed) % 5001) / 1.0e6;
      reference(expected_code, expected_clip);
      case_name = $sformatf("random_%0d", index);
      $display("draw %s: Vos %.3f mV, Vc %.3f mV, step %.4f mV, reference code %0d, clip %b", case_name,
               model.offset_mv, model.comparator_offset_mv, model.step_mv, expected_code, expected_clip);
      run_case(case_name, expected_code, expected_clip, 1'b1);
    end
  endtask

  // Cases
  initial begin
    string path;

    rst_n = 1'b0;
    if (!$value$plusargs("cases=%s", path)) begin
      check("case file", 1'b0, "no +cases=FILE given");
    end else begin
      known_cases(path);
    end
    random_cases();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
