`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD_NS = 25.0;
  localparam real EDGE_NS = 0.2;                // 10 to 90 % as in the transistor benches
  localparam real RELEASE_NS = 110.1;           // RST_N low over the first five rising edges
  localparam real INPUT_STEP_NS = 0.1;          // update interval of the sine
  localparam real DC_HOLD_NS = 120.0;           // a DC input moves on this long after its sampling instant
  localparam real CONVERSION_RATE_GHZ = 0.004;  // 4 MS/s

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  real        VINP;
  real        VINN;
  logic [7:0] DOUT;
  logic       VALID;

  caurel_model dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .PD    (PD),
    .VINP  (VINP),
    .VINN  (VINN),
    .DOUT  (DOUT),
    .VALID (VALID)
  );

  // RUN SETTINGS
  string codes_path;
  string dc_path;
  string trace_path;
  real   common_mode = 0.6;
  real   sine_vppd;
  int    tone_bin;
  int    sample_count;
  bit    sine_mode;
  real   dc_inputs [$];
  int    conversions;
  int    codes_file = 0;
  int    codes_written = 0;
  int    trace_file = 0;
  int    traced = 0;

  function automatic real read_real(string name, real fallback, bit required);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "model_tb: +%s is required", name);
      return fallback;
    end
    if (!dut.analog.is_decimal(text)) $fatal(1, "model_tb: +%s is not a decimal number: '%s'", name, text);
    return text.atoreal();
  endfunction

  function automatic int read_count(string name);
    real value;
    value = read_real(name, 0.0, 1'b1);
    if (value != $floor(value) || value < 1.0 || value > 1.0e6)
      $fatal(1, "model_tb: +%s must be a whole number from 1 to 1000000", name);
    return int'(value);
  endfunction

  task automatic read_dc_inputs(string path);
    int    file, line_number;
    string line, text;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open the input list '%s'", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      text = dut.analog.trim(line);
      if (text.len() == 0 || text.getc(0) == "#") continue;
      if (!dut.analog.is_decimal(text))
        $fatal(1, "model_tb: %s line %0d is not a decimal number: '%s'", path, line_number, text);
      dc_inputs.push_back(text.atoreal());
    end
    $fclose(file);
    if (dc_inputs.size() == 0) $fatal(1, "model_tb: %s holds no input", path);
  endtask

  function automatic real sine(real instant);
    return 0.5 * sine_vppd * $sin(2.0 * 3.14159265358979323846 * tone_bin * CONVERSION_RATE_GHZ
                                  / sample_count * instant);
  endfunction

  function automatic real sine_slope(real instant);
    real omega;
    omega = 2.0 * 3.14159265358979323846 * tone_bin * CONVERSION_RATE_GHZ / sample_count;
    return 0.5 * sine_vppd * omega * $cos(omega * instant);
  endfunction

  task automatic drive(real difference);
    VINP = common_mode + 0.5 * difference;
    VINN = common_mode - 0.5 * difference;
  endtask

  initial begin
    bit has_sine, has_dc;

    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: +codes=FILE is required");
    common_mode = read_real("cm", 0.6, 1'b0);
    has_sine = $test$plusargs("sine_vppd=");
    has_dc = $value$plusargs("dc=%s", dc_path);
    if (has_sine == has_dc) $fatal(1, "model_tb: give either +sine_vppd, +bin and +samples or +dc=FILE");

    sine_mode = has_sine;
    if (sine_mode) begin
      sine_vppd = read_real("sine_vppd", 0.0, 1'b1);
      tone_bin = read_count("bin");
      sample_count = read_count("samples");
      if (sine_vppd < 0.0) $fatal(1, "model_tb: +sine_vppd must not be negative");
      if (2 * tone_bin >= sample_count) $fatal(1, "model_tb: +bin must lie below +samples / 2");
      conversions = sample_count;
    end else begin
      read_dc_inputs(dc_path);
      conversions = dc_inputs.size();
    end
    drive(sine_mode ? sine(0.0) : dc_inputs[0]);

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write '%s'", codes_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_tb: cannot write '%s'", trace_path);
      $fdisplay(trace_file, "# time_ns input_v slope_v_per_ns stored_v exact_input_v exact_slope_v_per_ns");
    end
  end

  // CLOCK AND RESET
  // Edges are placed at their 50 % crossings, 0.1 ns after each ramp starts.
  initial begin
    #(0.5 * EDGE_NS);
    forever begin
      CLK = 1'b1;
      #(0.5 * PERIOD_NS);
      CLK = 1'b0;
      #(0.5 * PERIOD_NS);
    end
  end

  initial #(RELEASE_NS) RST_N = 1'b1;

  // STIMULUS
  // The sine is updated between the clock edges, so the model fits it from instants that
  // never coincide with a sampling instant.
  initial begin
    #0.05;
    forever begin
      if (sine_mode) drive(sine($realtime));
      #(INPUT_STEP_NS);
    end
  end

  initial begin
    int index;
    #0.01;
    index = 0;
    if (!sine_mode)
      forever begin
        @(negedge dut.sample);
        #(DC_HOLD_NS);
        index++;
        if (index < dc_inputs.size()) drive(dc_inputs[index]);
      end
  end

  // TRACE OF THE SAMPLING INSTANTS
  always @(negedge dut.sample)
    if (trace_file != 0) begin
      real exact, exact_slope;
      #0.001;
      exact = sine_mode ? sine(dut.analog.sample_time)
                        : dc_inputs[traced < dc_inputs.size() ? traced : dc_inputs.size() - 1];
      exact_slope = sine_mode ? sine_slope(dut.analog.sample_time) : 0.0;
      $fdisplay(trace_file, "%.4f %.12e %.12e %.12e %.12e %.12e", dut.analog.sample_time,
                dut.analog.input_at_sample, dut.analog.slope_at_sample, dut.analog.stored_sample,
                exact, exact_slope);
      traced++;
    end

  // CODES
  always @(posedge VALID) begin
    #1;
    $fdisplay(codes_file, "%0d", DOUT);
    codes_written++;
    if (codes_written == conversions) begin
      $fclose(codes_file);
      if (trace_file != 0) $fclose(trace_file);
      $finish;
    end
  end

  // A missing VALID must end the run, so the run is limited to three conversions more than it needs.
  initial begin
    #1;
    repeat (10 * (conversions + 3) + 10) @(posedge CLK);
    $fatal(1, "model_tb: only %0d of %0d codes after %0d cycles", codes_written, conversions,
           10 * (conversions + 3) + 10);
  end

endmodule
