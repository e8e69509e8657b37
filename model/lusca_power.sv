// lusca-power real-number model

`timescale 1ns/1ps

// Words and numbers are parsed here by hand, because $sscanf counts matches differently
// in Icarus and Verilator, and Icarus reads no sign in atoi().
package lusca_power_text;

  typedef string words_t[$];

  // split a line at blanks
  function automatic words_t split(string line);
    words_t words;
    int start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      byte character = (i < line.len()) ? line[i] : 8'h20;
      bit blank = character == 8'h20 || character == 8'h09 || character == 8'h0a
                  || character == 8'h0d;
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        words.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
    return words;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // accept a signed decimal number with an optional point and exponent
  function automatic bit is_number(string word);
    int i = 0;
    int digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && is_digit(word[i])) begin
      i++;
      digits++;
    end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      digits = 0;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  // accept a signed whole number
  function automatic bit is_integer(string word);
    int i = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    if (i == word.len()) return 0;
    while (i < word.len() && is_digit(word[i])) i++;
    return i == word.len();
  endfunction

  function automatic int to_integer(string word);
    string digits;
    int magnitude;
    if (word.len() > 0 && (word[0] == "+" || word[0] == "-")) begin
      digits = word.substr(1, word.len() - 1);
      magnitude = digits.atoi();
      return word[0] == "-" ? -magnitude : magnitude;
    end
    return word.atoi();
  endfunction

  function automatic bit is_comment(string word);
    return word.len() > 0 && word[0] == "#";
  endfunction

  function automatic bit is_whole(real value);
    real nearest = $rtoi(value + 0.5);
    return value - nearest < 1e-6 && nearest - value < 1e-6;
  endfunction

  // an overflowing exponent reads as infinity, and inf - inf is NaN
  function automatic bit is_finite(real value);
    return value - value == 0.0;
  endfunction

endpackage

// The model is stepped every STEP_NS with exact exponential updates:
//
//   islow = IIN through one pole at fs                        splitter's slow path
//   ix    = (IIN - ds*(IIN - islow)) through one pole at fp   current into X
//   ia    = ix through one pole at fa                         stack top A
//   isq   = a0 + a1*ix + a2*ix^2 + a3*ix^3 + ga*(1 - ca*ix^2)*(ix - ia)
//   itrim = T[code]
//   tau*dVdet/dt = R*(isq + itrim) + Vos - Vdet, clipped to vdet_min..vdet_max
//
// Every parameter is measured on the blocks at the corner by the model bench.
module lusca_power #(
  parameter real STEP_NS = 1.0
) (
  input real IIN,
  input real VREF,
  input logic [5:0] TRIM,
  output real VOUT
);

  import lusca_power_text::*;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP_S = STEP_NS * 1e-9;

  real fs_hz, ds, fp_hz, fa_hz, a0_a, a1, a2_per_a, a3_per_a2, ga, ca_per_a2;
  real r_ohm, tau_s, vos_v, vdet_min_v, vdet_max_v;
  real trim_a[-31:31];
  real split_decay, pole_decay, top_decay, average_decay;

  words_t keys;

  real iin_held;
  int code_held;
  bit trim_unknown;
  real islow, ie, ix, ia, isq, itrim, target, vdet;
  bit loaded = 0;

  assign VOUT = VREF + vdet;

  function automatic string trim_key(int code);
    return $sformatf("trim_%0d_a", code);
  endfunction

  function automatic int find(string key);
    foreach (keys[i]) if (keys[i] == key) return i;
    return -1;
  endfunction

  // read and check the parameter file named by +params
  // Icarus 13 crashes on size() of a queue in an automatic task, so this one is static.
  task load_parameters();
    string path, line, key;
    words_t words;
    real values[$];
    bit given[$];
    int file, index, number;

    number = 0;
    keys = '{"fs_hz", "ds", "fp_hz", "fa_hz", "a0_a", "a1", "a2_per_a", "a3_per_a2", "ga", "ca_per_a2",
             "r_ohm", "tau_s", "vos_v", "vdet_min_v", "vdet_max_v"};
    for (int code = -31; code <= 31; code++) keys.push_back(trim_key(code));
    foreach (keys[i]) begin
      values.push_back(0.0);
      given.push_back(0);
    end

    if (!$value$plusargs("params=%s", path)) $fatal(1, "lusca_power: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lusca_power: cannot open parameter file %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      words = split(line);
      if (words.size() == 0 || is_comment(words[0])) continue;
      key = words[0];
      index = find(key);
      if (words.size() != 2) $fatal(1, "lusca_power: %s:%0d: expected 'name value'", path, number);
      if (index < 0) $fatal(1, "lusca_power: %s:%0d: unknown parameter %s", path, number, key);
      if (given[index]) $fatal(1, "lusca_power: %s:%0d: %s given twice", path, number, key);
      if (!is_number(words[1])) $fatal(1, "lusca_power: %s:%0d: %s has no number", path, number, key);
      values[index] = words[1].atoreal();
      given[index] = 1;
      if (!is_finite(values[index])) $fatal(1, "lusca_power: %s:%0d: %s is not finite", path, number, key);
    end
    $fclose(file);

    foreach (keys[i]) if (!given[i]) $fatal(1, "lusca_power: %s: missing parameter %s", path, keys[i]);

    fs_hz = values[find("fs_hz")];
    ds = values[find("ds")];
    fp_hz = values[find("fp_hz")];
    fa_hz = values[find("fa_hz")];
    a0_a = values[find("a0_a")];
    a1 = values[find("a1")];
    a2_per_a = values[find("a2_per_a")];
    a3_per_a2 = values[find("a3_per_a2")];
    ga = values[find("ga")];
    ca_per_a2 = values[find("ca_per_a2")];
    r_ohm = values[find("r_ohm")];
    tau_s = values[find("tau_s")];
    vos_v = values[find("vos_v")];
    vdet_min_v = values[find("vdet_min_v")];
    vdet_max_v = values[find("vdet_max_v")];
    for (int code = -31; code <= 31; code++) trim_a[code] = values[find(trim_key(code))];

    if (fs_hz <= 0) $fatal(1, "lusca_power: %s: fs_hz must be positive", path);
    if (fp_hz <= 0) $fatal(1, "lusca_power: %s: fp_hz must be positive", path);
    if (fa_hz <= 0) $fatal(1, "lusca_power: %s: fa_hz must be positive", path);
    if (ds <= -1 || ds >= 1) $fatal(1, "lusca_power: %s: ds must lie between -1 and 1", path);
    if (r_ohm <= 0) $fatal(1, "lusca_power: %s: r_ohm must be positive", path);
    if (tau_s <= 0) $fatal(1, "lusca_power: %s: tau_s must be positive", path);
    if (vdet_min_v >= vdet_max_v) $fatal(1, "lusca_power: %s: vdet_min_v must lie below vdet_max_v", path);
  endtask

  function automatic real clip(real value);
    if (value > vdet_max_v) return vdet_max_v;
    if (value < vdet_min_v) return vdet_min_v;
    return value;
  endfunction

  // hold the inputs over the coming step
  // An input that moves exactly on a step races with this sample, so drive inputs between steps.
  task automatic sample_inputs();
    iin_held = IIN;
    trim_unknown = $isunknown(TRIM);
    code_held = trim_unknown ? 0 : TRIM[5] ? int'(TRIM[4:0]) : -int'(TRIM[4:0]);
  endtask

  function automatic real square(real x, real top);
    return a0_a + a1 * x + a2_per_a * x * x + a3_per_a2 * x * x * x
           + ga * (1.0 - ca_per_a2 * x * x) * (x - top);
  endfunction

  // start settled for the inputs at time 0
  task automatic settle();
    sample_inputs();
    islow = iin_held;
    ie = iin_held;
    ix = iin_held;
    ia = iin_held;
    isq = square(ix, ia);
    itrim = trim_a[code_held];
    target = r_ohm * (isq + itrim) + vos_v;
    vdet = clip(target);
  endtask

  task automatic advance();
    if (trim_unknown) $fatal(1, "lusca_power: TRIM has unknown bits before %0t", $realtime);

    // lose the share ds of the input above fs, then follow the pre-square pole
    islow = iin_held + (islow - iin_held) * split_decay;
    ie = iin_held - ds * (iin_held - islow);
    ix = ie + (ix - ie) * pole_decay;

    // let the stack top follow, square and add the trim current
    ia = ix + (ia - ix) * top_decay;
    isq = square(ix, ia);
    itrim = trim_a[code_held];

    // average into R and C, then clip to the output range
    target = r_ohm * (isq + itrim) + vos_v;
    vdet = clip(target + (vdet - target) * average_decay);

    sample_inputs();
  endtask

  initial begin
    if (STEP_NS < 1e-3 || !is_whole(STEP_NS * 1e3))
      $fatal(1, "lusca_power: STEP_NS = %g is not a whole number of picoseconds", STEP_NS);
    load_parameters();
    split_decay = $exp(-2.0 * PI * fs_hz * STEP_S);
    pole_decay = $exp(-2.0 * PI * fp_hz * STEP_S);
    top_decay = $exp(-2.0 * PI * fa_hz * STEP_S);
    average_decay = $exp(-STEP_S / tau_s);
    loaded = 1;
    settle();
    forever begin
      #(STEP_NS);
      advance();
    end
  end

  // settle again when an input moves at time 0, whichever process ran first
  initial
    while ($realtime == 0) begin
      @(IIN, TRIM);
      if (loaded && $realtime == 0) settle();
    end

endmodule
