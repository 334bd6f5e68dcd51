// Continuous conversion of the routed control with a seeded comparator stand-in.
`timescale 1ns / 1ps

module workload_tb;

  parameter int CONVERSIONS = 200;
  parameter int SEED = 1;

  localparam real PERIOD = 25.0;
  localparam real DECISION_DELAY = 2.0;  // after the falling edge, inside the 2.5 ns limit
  localparam int RESET_CYCLES = 4;
  localparam int SETTLE_CYCLES = 20;  // release, synchroniser and the first, cut conversion

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  logic       DECISION = 1'b0;
  wire        SAMPLE;
  wire        CMP_EN;
  wire  [6:0] DOWN_P;
  wire  [6:0] DOWN_N;
  wire  [7:0] DOUT;
  wire        VALID;

  sar_control dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // COMPARATOR STAND-IN
  // A new decision every cycle; the ones taken while CMP_EN is high make up the code.
  int   seed = SEED;
  logic bit_next;
  logic [7:0] code = 8'd0;

  always @(negedge CLK) begin
    bit_next = $random(seed);
    if (CMP_EN) code = {code[6:0], bit_next};
    DECISION <= #(DECISION_DELAY) bit_next;
  end

  // CODE CHECK
  int checked = 0;
  int mismatches = 0;

  always @(negedge CLK)
    if (RST_N && VALID) begin
      checked++;
      if (DOUT !== code) begin
        mismatches++;
        $display("mismatch at %0t ns: DOUT %b, decisions %b", $time, DOUT, code);
      end
    end

  // SEQUENCE
  string vcd;

  initial begin
    repeat (RESET_CYCLES) @(negedge CLK);
    RST_N = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge CLK);
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "workload.vcd";
    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (10 * CONVERSIONS) @(posedge CLK);
    $display("conversions checked = %0d, mismatches = %0d", checked, mismatches);
    if (checked < CONVERSIONS - 1 || mismatches != 0) $fatal(1, "workload: codes do not match the decisions");
    $finish;
  end

endmodule
