`timescale 1ns/1ps

module logic_tb;

  localparam real         PERIOD_NS = 25.0;
  localparam real         FIRST_RISE_NS = 0.1;     // 50 % crossing of a 200 ps edge
  localparam real         RELEASE_NS = 110.1;
  localparam real         COMMON_MODE = 0.6;
  localparam int          VALID_EDGE = 13;         // first VALID, counted in rising edges after release
  localparam int          VALID_LIMIT = 40;
  localparam int          CYCLE_LIMIT = 20000;
  localparam int unsigned BENCH_SEED = 32'd12345;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  real        VINP = COMMON_MODE;
  real        VINN = COMMON_MODE;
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

  // CLOCK
  real rise_time = 0.0;
  int  cycles = 0;

  initial begin
    #(FIRST_RISE_NS);
    forever begin
      CLK = 1'b1;
      #(0.5 * PERIOD_NS);
      CLK = 1'b0;
      #(0.5 * PERIOD_NS);
    end
  end

  always @(posedge CLK) begin
    rise_time = $realtime;
    cycles++;
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  function automatic void check(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  function automatic void finish_report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endfunction

  // A bench that hangs is stopped by count, and that is an error rather than a result.
  initial begin
    repeat (CYCLE_LIMIT) @(posedge CLK);
    $display("FAIL the bench did not finish within %0d cycles", CYCLE_LIMIT);
    finish_report();
    $fatal(1, "logic_tb: time-out");
  end

  // INPUT AND IDEAL CODE
  real difference = 0.0;
  real lsb;

  task automatic drive(real value);
    difference = value;
    VINP = COMMON_MODE + 0.5 * value;
    VINN = COMMON_MODE - 0.5 * value;
  endtask

  function automatic int ideal_code(real value);
    real level;
    level = $floor(value / lsb + 128.0);
    if (level < 0.0) return 0;
    if (level > 255.0) return 255;
    return int'(level);
  endfunction

  function automatic real distance_to_transition(real value);
    real steps;
    steps = value / lsb - $floor(value / lsb + 0.5);
    return steps < 0.0 ? -steps : steps;
  endfunction

  function automatic real centre(int code);
    return (code - 127.5) * lsb;
  endfunction

  // RANDOM STREAM
  int unsigned random_state = BENCH_SEED;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic real uniform(real low, real high);
    return low + (high - low) * real'(next_random()) / 4294967296.0;
  endfunction

  function automatic int other_code(int code);
    int pick;
    do pick = int'(next_random() % 256); while (pick == code);
    return pick;
  endfunction

  // SCOREBOARD
  // Each sampling instant sets the code that the next VALID must carry. Reset and PD cut the
  // conversion in flight, so a VALID without a sampling instant since then is a failure.
  int pending = -1;

  always @(negedge dut.sample) pending = ideal_code(difference);
  always @(negedge RST_N) pending = -1;
  always @(posedge PD) pending = -1;

  always @(posedge VALID) begin
    #0.01;
    if (pending < 0)
      check(1'b0, $sformatf("VALID rose at %0.2f ns for a cut conversion or with no conversion (DOUT %0d)",
                            $realtime, DOUT));
    else
      check(int'(DOUT) == pending, $sformatf("code %0d at %0.2f ns, expected %0d", DOUT, $realtime, pending));
    pending = -1;
  end

  // DECISION WHILE PD IS HIGH
  wire decision = dut.decision;
  int  decision_high_in_pd = 0;

  always @(posedge decision) if (PD) decision_high_in_pd++;
  always @(CLK) if (PD && decision) decision_high_in_pd++;

  // WAITS
  // Returns the number of rising edges up to the one that raised VALID, or -1.
  task automatic wait_valid(output int edges);
    edges = 0;
    repeat (VALID_LIMIT) begin
      @(posedge CLK);
      edges++;
      #0.05;
      if (VALID) return;
    end
    edges = -1;
  endtask

  task automatic wait_until(real instant);
    if (instant > $realtime) #(instant - $realtime);
  endtask

  // Moves a release off the rising edges, so that its edge count is not ambiguous.
  function automatic real clear_of_edges(real instant);
    real phase;
    phase = instant - FIRST_RISE_NS - PERIOD_NS * $floor((instant - FIRST_RISE_NS) / PERIOD_NS);
    if (phase < 0.5 || phase > PERIOD_NS - 0.5) return instant + 1.0;
    return instant;
  endfunction

  function automatic bit at_reset_values();
    return dut.sample == 1'b1 && dut.cmp_en == 1'b0 && dut.down_p == 7'd0 && dut.down_n == 7'd0
           && DOUT == 8'd0 && VALID == 1'b0;
  endfunction

  function automatic string outputs_text();
    return $sformatf("SAMPLE %b CMP_EN %b DOWN_P %b DOWN_N %b DOUT %0d VALID %b", dut.sample,
                     dut.cmp_en, dut.down_p, dut.down_n, DOUT, VALID);
  endfunction

  // Watches the outputs after every rising edge until just before the release, and keeps
  // them as text at the first instant that they are off their reset values.
  task automatic watch_reset_values(real release_time, inout string seen);
    real instant;
    do begin
      instant = rise_time + PERIOD_NS + 0.05;
      if (instant > release_time - 0.01) instant = release_time - 0.01;
      wait_until(instant);
      if (seen == "" && !at_reset_values()) seen = outputs_text();
    end while (instant < release_time - 0.01);
  endtask

  // Checks the first VALID after a release and leaves the bench at that VALID.
  task automatic check_restart(string name);
    int edges;
    wait_valid(edges);
    check(edges == VALID_EDGE, $sformatf("%s: first VALID at rising edge %0d after release, expected %0d",
                                         name, edges, VALID_EDGE));
    if (edges < 0) wait_valid(edges);
  endtask

  // SEQUENCES
  task automatic reset_case(int cycle, real offset, real duration);
    string name;
    string seen;                        // outputs at the first instant off their reset values
    real   start, release_time;
    int    edges;
    name = $sformatf("reset in cycle %0d at %0.2f ns for %0.2f ns", cycle, offset, duration);

    wait_valid(edges);
    start = rise_time + cycle * PERIOD_NS + offset;
    wait_until(start);
    drive(centre(other_code(ideal_code(difference))));
    RST_N = 1'b0;
    #0.01;
    seen = at_reset_values() ? "" : outputs_text();
    release_time = clear_of_edges(start + duration);
    watch_reset_values(release_time, seen);
    check(seen == "", $sformatf("%s: outputs left their reset values (%s)", name, seen));
    wait_until(release_time);
    RST_N = 1'b1;
    check_restart(name);
  endtask

  task automatic power_down_case(int cycle, real offset, real duration, inout int met_high);
    string name;
    string seen;                        // outputs at the first instant off their reset values
    real   start, release_time;
    int    edges;
    name = $sformatf("PD in cycle %0d at %0.2f ns for %0.2f ns", cycle, offset, duration);

    wait_valid(edges);
    start = rise_time + cycle * PERIOD_NS + offset;
    wait_until(start);
    if (decision) met_high++;
    drive(centre(other_code(ideal_code(difference))));
    decision_high_in_pd = 0;
    PD = 1'b1;
    #0.01;
    seen = at_reset_values() ? "" : outputs_text();
    check(!decision, $sformatf("%s: DECISION still high after PD rose", name));
    release_time = clear_of_edges(start + duration);
    watch_reset_values(release_time, seen);
    check(seen == "", $sformatf("%s: outputs left their reset values (%s)", name, seen));
    check(decision_high_in_pd == 0, $sformatf("%s: DECISION high %0d times while PD was high",
                                              name, decision_high_in_pd));
    wait_until(release_time);
    PD = 1'b0;
    check_restart(name);
  endtask

  // MAIN
  initial begin
    int  edges;
    int  met_high;
    static real offsets [5] = '{0.3, 6.2, 12.9, 18.8, 24.7};
    real   value, release_time;
    string seen;

    #0.01;
    lsb = 2.0 * dut.analog.vref / 256.0;
    drive(centre(128));

    // Power-up reset
    wait_until(RELEASE_NS - 10.0);
    check(at_reset_values(), $sformatf("power-up reset: outputs not at their reset values (%s)",
                                       outputs_text()));
    wait_until(RELEASE_NS);
    RST_N = 1'b1;
    check_restart("power-up reset");

    // Range: code centres from end to end, beyond both ends, then random inputs away from the
    // transitions. Each input is set at a VALID, so the conversion that follows samples it.
    for (int code = 0; code <= 255; code += 3) begin
      drive(centre(code));
      wait_valid(edges);
    end
    drive(-1.2);
    wait_valid(edges);
    drive(1.2);
    wait_valid(edges);
    for (int count = 0; count < 32; count++) begin
      do value = uniform(-1.0, 1.0);
      while (distance_to_transition(value) < 0.02);
      drive(value);
      wait_valid(edges);
    end
    wait_valid(edges);

    // Reset in every cycle
    for (int cycle = 0; cycle < 10; cycle++)
      foreach (offsets[index])
        reset_case(cycle, offsets[index], uniform(2.0, 3.0 * PERIOD_NS));

    // Power-down in every cycle
    met_high = 0;
    for (int cycle = 0; cycle < 10; cycle++)
      for (int count = 0; count < 4; count++)
        power_down_case(cycle, uniform(0.1, PERIOD_NS - 0.1), uniform(2.0, 3.0 * PERIOD_NS), met_high);
    check(met_high > 0, "no PD case met DECISION high, so none showed it forced low");

    // PD 1 ns after rise 8 with an input at the centre of code 131
    drive(centre(131));
    wait_valid(edges);
    wait_until(rise_time + 8 * PERIOD_NS + 1.0);
    drive(centre(44));
    decision_high_in_pd = 0;
    PD = 1'b1;
    release_time = rise_time + 60.0;
    #0.01;
    seen = at_reset_values() ? "" : outputs_text();
    watch_reset_values(release_time, seen);
    check(seen == "", $sformatf("PD after rise 8: outputs left their reset values (%s)", seen));
    check(decision_high_in_pd == 0, $sformatf("PD after rise 8: DECISION high %0d times while PD was high",
                                              decision_high_in_pd));
    wait_until(release_time);
    PD = 1'b0;
    check_restart("PD after rise 8");
    wait_valid(edges);

    finish_report();
    $finish;
  end

endmodule
