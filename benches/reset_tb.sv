`timescale 1ns/1ps

module reset_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  logic       DECISION = 1'b0;
  logic       SAMPLE;
  logic       CMP_EN;
  logic [6:0] DOWN_P;
  logic [6:0] DOWN_N;
  logic [7:0] DOUT;
  logic       VALID;

  sar_control control (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .PD       (PD),
    .DECISION (DECISION),
    .SAMPLE   (SAMPLE),
    .CMP_EN   (CMP_EN),
    .DOWN_P   (DOWN_P),
    .DOWN_N   (DOWN_N),
    .DOUT     (DOUT),
    .VALID    (VALID)
  );

  // 40 MHz, rising at 0.1 ns and every 25 ns after
  initial begin
    #0.1;
    forever begin
      CLK = 1'b1;
      #12.5;
      CLK = 1'b0;
      #12.5;
    end
  end

  // A fixed pattern on DECISION, changed on the falling edges as the comparator does.
  logic [7:0] pattern = 8'b1011_0010;

  always @(negedge CLK) begin
    DECISION <= pattern[0];
    pattern <= {pattern[6:0], pattern[7] ^ pattern[5]};
  end

  // CHECKS
  int unknown = 0;
  int points = 0;

  task automatic check_bits(string name, logic [7:0] value, int width, string when);
    for (int bit_index = 0; bit_index < width; bit_index++)
      if ($isunknown(value[bit_index])) begin
        unknown++;
        if (width == 1) $display("unknown output %s (%b) %s", name, value[bit_index], when);
        else $display("unknown output %s[%0d] (%b) %s", name, bit_index, value[bit_index], when);
      end
  endtask

  task automatic check_outputs(string when);
    points++;
    check_bits("SAMPLE", {7'd0, SAMPLE}, 1, when);
    check_bits("CMP_EN", {7'd0, CMP_EN}, 1, when);
    check_bits("DOWN_P", {1'b0, DOWN_P}, 7, when);
    check_bits("DOWN_N", {1'b0, DOWN_N}, 7, when);
    check_bits("DOUT", DOUT, 8, when);
    check_bits("VALID", {7'd0, VALID}, 1, when);
  endtask

  initial begin
    // In reset, after the first rising edge and after four
    @(posedge CLK);
    #1;
    check_outputs("after the first rising edge in reset");
    repeat (3) @(posedge CLK);
    #1;
    check_outputs("after the fourth rising edge in reset");

    // Running, every cycle of three conversions
    #9;
    RST_N = 1'b1;
    for (int cycle = 1; cycle <= 30; cycle++) begin
      @(posedge CLK);
      #1;
      check_outputs($sformatf("at rising edge %0d after release", cycle));
    end

    // Power-down in the middle of a conversion, and the restart
    #7;
    PD = 1'b1;
    #1;
    check_outputs("with PD high");
    repeat (2) @(posedge CLK);
    #1;
    check_outputs("two rising edges into PD");
    #5;
    PD = 1'b0;
    for (int cycle = 1; cycle <= 15; cycle++) begin
      @(posedge CLK);
      #1;
      check_outputs($sformatf("at rising edge %0d after PD", cycle));
    end

    $display("reset test: 25 output bits at %0d points", points);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
