// lusca-power model testbench

`timescale 1ns/1ps

module tb;

  import lusca_power_text::*;

  parameter real STEP_NS = 1.0;
  localparam real STEP_S = STEP_NS * 1e-9;
  localparam real VREF_V = 0.95;
  localparam string DONE = "tb: done";

  real iin = 0.0;
  real vref = VREF_V;
  logic [5:0] trim = 6'b000000;
  real vout;

  lusca_power #(.STEP_NS(STEP_NS)) dut (.IIN(iin), .VREF(vref), .TRIM(trim), .VOUT(vout));

  real point_time[$];
  real point_iin[$];
  int point_code[$];
  int segment;
  real start_time, start_iin, end_time, end_iin;
  logic [5:0] segment_trim;
  bit final_segment;

  // read and check the pattern named by +pattern
  // Icarus 13 crashes on size() of a queue in an automatic task, so this one is static.
  task read_pattern(string path);
    string line;
    words_t words;
    int file, number, code;
    real time_s, iin_a;

    number = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb: cannot open pattern file %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      words = split(line);
      if (words.size() == 0 || is_comment(words[0])) continue;
      if (words.size() != 3) $fatal(1, "tb: %s:%0d: expected 't_s iin_a code'", path, number);
      if (!is_number(words[0]) || !is_number(words[1]) || !is_integer(words[2]) || words[2].len() > 3)
        $fatal(1, "tb: %s:%0d: garbled point", path, number);
      time_s = words[0].atoreal();
      iin_a = words[1].atoreal();
      code = to_integer(words[2]);
      if (!is_finite(time_s) || !is_finite(iin_a))
        $fatal(1, "tb: %s:%0d: value is not finite", path, number);
      if (code < -31 || code > 31)
        $fatal(1, "tb: %s:%0d: code %0d outside -31..31", path, number, code);
      if (point_time.size() == 0 && time_s != 0.0)
        $fatal(1, "tb: %s:%0d: the first point is not at 0", path, number);
      if (point_time.size() > 0 && time_s <= point_time[$])
        $fatal(1, "tb: %s:%0d: time does not increase", path, number);
      point_time.push_back(time_s);
      point_iin.push_back(iin_a);
      point_code.push_back(code);
    end
    $fclose(file);

    if (point_time.size() == 0) $fatal(1, "tb: %s holds no points", path);
  endtask

  function automatic logic [5:0] code_bits(int code);
    return {code > 0, 5'(code < 0 ? -code : code)};
  endfunction

  // take the pattern from a point to the next
  task automatic enter_segment(int index);
    segment = index;
    start_time = point_time[index];
    start_iin = point_iin[index];
    segment_trim = code_bits(point_code[index]);
    final_segment = index + 1 == point_time.size();
    if (!final_segment) begin
      end_time = point_time[index + 1];
      end_iin = point_iin[index + 1];
    end
  endtask

  // set IIN and TRIM for a step, IIN linear between points and the code from its point on
  task automatic apply(longint step);
    real now = step * STEP_S;
    while (!final_segment && end_time <= now + 1e-6 * STEP_S) enter_segment(segment + 1);
    if (final_segment)
      iin = start_iin;
    else
      iin = start_iin + (end_iin - start_iin) * (now - start_time) / (end_time - start_time);
    trim = segment_trim;
  endtask

  initial begin
    string pattern_path, out_path, every_word;
    int every, out_file;
    longint last_step, samples;

    // The inputs change half a step away from the model's steps, so the step must halve in picoseconds.
    if (STEP_NS < 2e-3 || !is_whole(STEP_NS * 500.0))
      $fatal(1, "tb: STEP_NS = %g is not a whole number of 2 ps", STEP_NS);

    if (!$value$plusargs("pattern=%s", pattern_path)) $fatal(1, "tb: no +pattern=FILE given");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb: no +out=FILE given");
    every = 1;
    if ($value$plusargs("every=%s", every_word)) begin
      if (!is_integer(every_word) || every_word.len() > 9 || to_integer(every_word) < 1)
        $fatal(1, "tb: +every=%s is not a positive whole number", every_word);
      every = to_integer(every_word);
    end

    read_pattern(pattern_path);
    last_step = longint'($floor(point_time[$] / STEP_S + 1e-6));

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "tb: cannot write %s", out_path);
    $display("tb: %0d points, %0d steps of %g ns, a sample every %0d",
             point_time.size(), last_step, STEP_NS, every);

    // drive each step's inputs half a step before the model takes them
    // In Verilator 5.046 a break with a delay after it drops earlier updates, so the loop has none.
    samples = 0;
    enter_segment(0);
    apply(0);
    #(STEP_NS / 2.0);
    for (longint step = 0; step <= last_step; step++) begin
      if (step % longint'(every) == 0) begin
        $fwrite(out_file, "%.15e %.15e\n", step * STEP_S, vout - vref);
        samples++;
      end
      if (step < last_step) begin
        apply(step + 1);
        #(STEP_NS);
      end
    end
    $fclose(out_file);

    $display("%s, %0d samples", DONE, samples);
    $finish;
  end

endmodule
