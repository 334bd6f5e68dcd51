// Real-number model of the Caurel sampling network, DAC arrays and comparator.
`timescale 1ns/1ps

module caurel_analog_model (
  input  logic       CLK,
  input  logic       PD,
  input  logic       SAMPLE,
  input  logic       CMP_EN,
  input  logic [6:0] DOWN_P,
  input  logic [6:0] DOWN_N,
  input  real        VINP,
  input  real        VINN,
  output logic       DECISION
);

  localparam int  SIDES = 2;            // 0 is the P array, 1 the N array
  localparam int  HALVES = 16;          // a6..a0 in slots 0 to 6, b6..b0 in 7 to 13, dummy_a, dummy_b
  localparam real VX_RATIO = 0.70;
  localparam real BOLTZMANN = 1.380649e-23;   // J/K
  localparam real ZERO_CELSIUS = 273.15;      // K

  // An input that has changed at intervals of at most this up to the sampling instant is
  // fitted as a waveform. One held for longer is taken as constant, so a DC input is
  // stored with a slope of exactly zero.
  localparam real STREAM_GAP_NS = 1.0;

  // RUN SETTINGS
  string parameter_path;
  int    seed = 1;
  bit    noise_on = 1'b1;
  bit    mismatch_on = 1'b1;
  real   vref = 1.0;

  // PARAMETERS
  string key_names[$];
  real   parameter_value[string];

  real offset_mv;
  real noise_mv;
  real decision_delay_ns;
  real decision_overdrive_mv;
  real regeneration_tau_ns;
  real unit_ff;
  real unit_sigma_pct;
  real top_parasitic_ff;
  real track_offset_mv;
  real track_tau_ns;
  real track_tau2_ns_per_v2;
  real track_tau4_ns_per_v4;
  real temperature_c;
  real units [HALVES];

  // DAC STATE
  real capacitance [SIDES][HALVES];    // fF
  real sampled_bottom [SIDES];         // every bottom plate of a side holds the same level
  real sampled_noise [SIDES];          // kT/C of the top plate, V

  // SAMPLING INSTANT, KEPT FOR TRACES
  real sample_time = -1.0;
  real input_at_sample = 0.0;
  real slope_at_sample = 0.0;
  real stored_sample = 0.0;
  int  samples_taken = 0;

  // RANDOM STREAMS
  longint unsigned mismatch_state;
  longint unsigned noise_state;

  function automatic longint unsigned next_random(inout longint unsigned state);
    longint unsigned mixed;
    state = state + 64'h9E37_79B9_7F4A_7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic real uniform(inout longint unsigned state);
    longint unsigned bits;
    bits = next_random(state) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(inout longint unsigned state);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform(state)));
    angle = 2.0 * 3.14159265358979323846 * uniform(state);
    return radius * $cos(angle);
  endfunction

  // TEXT CHECKS
  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic string trim(string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text.getc(first))) first++;
    while (last >= first && is_space(text.getc(last))) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accepts [+-]digits[.digits][e[+-]digits], with digits on at least one side of the point.
  function automatic bit is_decimal(string text);
    int position, mantissa_digits, exponent_digits;
    position = 0;
    mantissa_digits = 0;
    exponent_digits = 0;
    if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-"))
      position++;
    while (position < text.len() && is_digit(text.getc(position))) begin
      position++;
      mantissa_digits++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && is_digit(text.getc(position))) begin
        position++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 1'b0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-"))
        position++;
      while (position < text.len() && is_digit(text.getc(position))) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_known_key(string name);
    foreach (key_names[index])
      if (key_names[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  // PARAMETER FILE
  task automatic read_parameters(string path);
    int    file, line_number, equals, count;
    string line, text, name, value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file '%s'", path);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      text = trim(line);
      if (text.len() == 0 || text.getc(0) == "#") continue;

      equals = -1;
      count = 0;
      for (int position = 0; position < text.len(); position++)
        if (text.getc(position) == "=") begin
          if (count == 0) equals = position;
          count++;
        end
      if (count != 1 || equals == 0 || equals == text.len() - 1)
        $fatal(1, "model: %s line %0d is not of the form name = value: '%s'", path, line_number, text);

      name = trim(text.substr(0, equals - 1));
      value = trim(text.substr(equals + 1, text.len() - 1));
      if (!is_known_key(name))
        $fatal(1, "model: %s line %0d has the unknown key '%s'", path, line_number, name);
      if (parameter_value.exists(name))
        $fatal(1, "model: %s line %0d repeats the key '%s'", path, line_number, name);
      if (!is_decimal(value))
        $fatal(1, "model: %s line %0d gives '%s' a value that is not a decimal number: '%s'",
               path, line_number, name, value);
      parameter_value[name] = value.atoreal();
    end
    $fclose(file);

    foreach (key_names[index])
      if (!parameter_value.exists(key_names[index]))
        $fatal(1, "model: %s lacks the key '%s'", path, key_names[index]);
  endtask

  function automatic real require_at_least(string name, real lowest, bit inclusive);
    real value;
    value = parameter_value[name];
    if (inclusive ? value < lowest : value <= lowest)
      $fatal(1, "model: %s = %g is out of range (%s %g)", name, value, inclusive ? ">=" : ">", lowest);
    return value;
  endfunction

  task automatic take_parameters();
    string suffix [HALVES];
    real   total_units;
    for (int j = 6; j >= 0; j--) begin
      suffix[6 - j] = $sformatf("a%0d", j);
      suffix[13 - j] = $sformatf("b%0d", j);
    end
    suffix[14] = "dummy_a";
    suffix[15] = "dummy_b";

    offset_mv             = parameter_value["offset_mv"];
    noise_mv              = require_at_least("noise_mv", 0.0, 1'b1);
    decision_delay_ns     = require_at_least("decision_delay_ns", 0.0, 1'b1);
    decision_overdrive_mv = require_at_least("decision_overdrive_mv", 0.0, 1'b0);
    regeneration_tau_ns   = require_at_least("regeneration_tau_ns", 0.0, 1'b1);
    unit_ff               = require_at_least("unit_ff", 0.0, 1'b0);
    unit_sigma_pct        = require_at_least("unit_sigma_pct", 0.0, 1'b1);
    top_parasitic_ff      = require_at_least("top_parasitic_ff", 0.0, 1'b1);
    track_offset_mv       = parameter_value["track_offset_mv"];
    track_tau_ns          = parameter_value["track_tau_ns"];
    track_tau2_ns_per_v2  = parameter_value["track_tau2_ns_per_v2"];
    track_tau4_ns_per_v4  = parameter_value["track_tau4_ns_per_v4"];
    temperature_c         = require_at_least("temperature_c", -ZERO_CELSIUS, 1'b1);

    total_units = 0.0;
    for (int slot = 0; slot < HALVES; slot++) begin
      units[slot] = require_at_least({"units_", suffix[slot]}, 0.0, 1'b1);
      if (units[slot] != $floor(units[slot]))
        $fatal(1, "model: units_%s = %g is not a whole count", suffix[slot], units[slot]);
      total_units += units[slot];
    end
    if (total_units == 0.0) $fatal(1, "model: the arrays hold no unit");
  endtask

  // CAPACITOR MISMATCH
  task automatic draw_capacitors();
    real sigma;
    for (int side = 0; side < SIDES; side++)
      for (int slot = 0; slot < HALVES; slot++) begin
        sigma = 0.0;
        if (mismatch_on && units[slot] > 0.0)
          sigma = unit_sigma_pct / 100.0 / $sqrt(units[slot]);
        capacitance[side][slot] = units[slot] * unit_ff * (1.0 + sigma * gaussian(mismatch_state));
      end
  endtask

  // SET-UP
  function automatic bit read_switch(string name, bit fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (text == "0") return 1'b0;
    if (text == "1") return 1'b1;
    $fatal(1, "model: +%s must be 0 or 1, not '%s'", name, text);
    return fallback;
  endfunction

  function automatic bit read_number(string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return 1'b0;
    if (!is_decimal(text)) $fatal(1, "model: +%s is not a decimal number: '%s'", name, text);
    value = text.atoreal();
    return 1'b1;
  endfunction

  initial begin
    real number;

    key_names = '{"offset_mv", "noise_mv", "decision_delay_ns", "decision_overdrive_mv",
                  "regeneration_tau_ns", "unit_ff", "unit_sigma_pct"};
    for (int j = 6; j >= 0; j--) key_names.push_back($sformatf("units_a%0d", j));
    for (int j = 6; j >= 0; j--) key_names.push_back($sformatf("units_b%0d", j));
    key_names.push_back("units_dummy_a");
    key_names.push_back("units_dummy_b");
    key_names.push_back("top_parasitic_ff");
    key_names.push_back("track_offset_mv");
    key_names.push_back("track_tau_ns");
    key_names.push_back("track_tau2_ns_per_v2");
    key_names.push_back("track_tau4_ns_per_v4");
    key_names.push_back("temperature_c");

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "model: no parameter file given (+params=FILE)");
    read_parameters(parameter_path);
    take_parameters();

    if (read_number("seed", number)) begin
      if (number != $floor(number) || number < 0.0 || number > 2147483647.0)
        $fatal(1, "model: +seed must be a whole number from 0 to 2147483647");
      seed = int'(number);
    end
    noise_on = read_switch("noise", 1'b1);
    mismatch_on = read_switch("mismatch", 1'b1);
    if (read_number("offset_mv", number)) offset_mv = number;
    if (read_number("vref", number)) begin
      if (number <= 0.0) $fatal(1, "model: +vref must be positive");
      vref = number;
    end

    mismatch_state = 64'h5EED_0000_0000_0001 ^ longint'(seed);
    noise_state = 64'hC0DE_0000_0000_0002 ^ (longint'(seed) << 17);
    draw_capacitors();
  end

  // INPUT HISTORY
  // The last three distinct instants of each input, newest in index 2.
  real history_time [3] = '{-1.0e9, -1.0e9, -1.0e9};
  real history_p [3];
  real history_n [3];
  int  history_count = 0;

  always @(VINP or VINN) begin
    if (history_count > 0 && history_time[2] == $realtime) begin
      history_p[2] = VINP;
      history_n[2] = VINN;
    end else begin
      for (int index = 0; index < 2; index++) begin
        history_time[index] = history_time[index + 1];
        history_p[index] = history_p[index + 1];
        history_n[index] = history_n[index + 1];
      end
      history_time[2] = $realtime;
      history_p[2] = VINP;
      history_n[2] = VINN;
      history_count++;
    end
  end

  // Value and slope at the instant of the quadratic through the last three instants.
  function automatic void fit(input real value [3], input real instant,
                              output real level, output real slope);
    real t0, t1, t2, weight0, weight1, weight2, slope0, slope1, slope2;
    t0 = history_time[0];
    t1 = history_time[1];
    t2 = history_time[2];
    weight0 = (instant - t1) * (instant - t2) / ((t0 - t1) * (t0 - t2));
    weight1 = (instant - t0) * (instant - t2) / ((t1 - t0) * (t1 - t2));
    weight2 = (instant - t0) * (instant - t1) / ((t2 - t0) * (t2 - t1));
    slope0 = ((instant - t1) + (instant - t2)) / ((t0 - t1) * (t0 - t2));
    slope1 = ((instant - t0) + (instant - t2)) / ((t1 - t0) * (t1 - t2));
    slope2 = ((instant - t0) + (instant - t1)) / ((t2 - t0) * (t2 - t1));
    level = weight0 * value[0] + weight1 * value[1] + weight2 * value[2];
    slope = slope0 * value[0] + slope1 * value[1] + slope2 * value[2];
  endfunction

  // SAMPLING NETWORK
  task automatic take_sample();
    real now, level_p, level_n, slope_p, slope_n, input_level, input_slope, common_mode, square, stored;
    now = $realtime;

    if (history_count >= 3 && now - history_time[2] <= STREAM_GAP_NS
        && history_time[2] - history_time[1] <= STREAM_GAP_NS
        && history_time[1] - history_time[0] <= STREAM_GAP_NS) begin
      fit(history_p, now, level_p, slope_p);
      fit(history_n, now, level_n, slope_n);
    end else begin
      level_p = VINP;
      level_n = VINN;
      slope_p = 0.0;
      slope_n = 0.0;
    end

    input_level = level_p - level_n;
    input_slope = slope_p - slope_n;
    common_mode = 0.5 * (level_p + level_n);
    square = input_level * input_level;
    stored = input_level
             - (track_tau_ns + track_tau2_ns_per_v2 * square + track_tau4_ns_per_v4 * square * square) * input_slope
             + track_offset_mv * 1.0e-3;

    sampled_bottom[0] = common_mode + 0.5 * stored;
    sampled_bottom[1] = common_mode - 0.5 * stored;

    // The top switch opens first and leaves each top plate with the thermal charge of its
    // capacitance: kT/C in voltage, with C the side's whole top-plate capacitance. The bottom
    // switches open after it and add nothing, since the floating top plate keeps its charge.
    for (int side = 0; side < SIDES; side++) begin
      sampled_noise[side] = 0.0;
      if (noise_on)
        sampled_noise[side] = $sqrt(BOLTZMANN * (temperature_c + ZERO_CELSIUS)
                                    / (top_capacitance(side) * 1.0e-15)) * gaussian(noise_state);
    end

    sample_time = now;
    input_at_sample = input_level;
    slope_at_sample = input_slope;
    stored_sample = stored;
    samples_taken++;
  endtask

  // DAC ARRAYS
  // In the P array DOWN_P moves a_j to ground and DOWN_N moves b_j to VREF. The N array takes
  // the lines the other way round.
  function automatic real bottom_level(int side, int slot);
    logic [6:0] lower, raise;
    lower = side == 0 ? DOWN_P : DOWN_N;
    raise = side == 0 ? DOWN_N : DOWN_P;
    if (slot < 7) return lower[6 - slot] ? 0.0 : vref;
    if (slot < 14) return raise[13 - slot] ? vref : 0.0;
    return slot == 14 ? vref : 0.0;
  endfunction

  function automatic real top_capacitance(int side);
    real total;
    total = top_parasitic_ff;
    for (int slot = 0; slot < HALVES; slot++) total += capacitance[side][slot];
    return total;
  endfunction

  // Charge on the floating top plate is conserved from the sampling instant.
  function automatic real plate(int side);
    real charge;
    if (SAMPLE || samples_taken == 0) return VX_RATIO * vref;
    charge = 0.0;
    for (int slot = 0; slot < HALVES; slot++)
      charge += capacitance[side][slot] * (bottom_level(side, slot) - sampled_bottom[side]);
    return VX_RATIO * vref + charge / top_capacitance(side) + sampled_noise[side];
  endfunction

  always @(negedge SAMPLE) take_sample();

  // COMPARATOR
  // The StrongARM resets on every rising CLK edge and on PD. A decision still pending then
  // is dropped, so the S-R latch keeps its previous state.
  real last_reset = 0.0;

  initial DECISION = 1'b0;

  always @(posedge CLK) last_reset = $realtime;

  always @(posedge PD) begin
    last_reset = $realtime;
    DECISION = 1'b0;
  end

  task automatic settle(logic level, real delay, real start);
    #(delay);
    if (!PD && last_reset <= start) DECISION = level;
  endtask

  task automatic fire();
    real difference_mv, excess_mv, delay;
    logic level;
    difference_mv = (plate(1) - plate(0)) * 1.0e3;
    if (noise_on && noise_mv > 0.0) difference_mv += noise_mv * gaussian(noise_state);
    level = difference_mv > offset_mv;
    excess_mv = difference_mv > offset_mv ? difference_mv - offset_mv : offset_mv - difference_mv;

    // A balanced input never resolves.
    if (excess_mv == 0.0) return;
    // The log law falls below zero at a large overdrive, where the delay is held at zero.
    delay = decision_delay_ns + regeneration_tau_ns * $ln(decision_overdrive_mv / excess_mv);
    if (delay < 0.0) delay = 0.0;

    fork
      automatic logic held_level = level;
      automatic real held_delay = delay;
      automatic real start = $realtime;
      settle(held_level, held_delay, start);
    join_none
  endtask

  always @(negedge CLK)
    if (CMP_EN && !PD) fire();

endmodule
