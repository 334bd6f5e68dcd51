// Conversion control of the Caurel SAR ADC, ten clock cycles a conversion.
module sar_control (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic       DECISION,
  output logic       SAMPLE,
  output logic       CMP_EN,
  output logic [6:0] DOWN_P,
  output logic [6:0] DOWN_N,
  output logic [7:0] DOUT,
  output logic       VALID
);

  // RESET AND POWER-DOWN SYNCHRONISER
  // PD clears the control as RST_N does, asynchronously, because the comparator's
  // latch reset forces DECISION low at once and a late PD would let VALID rise
  // on a conversion whose last bits were forced.
  logic       clear_n;
  logic [1:0] release_sync;
  logic       run_n;

  assign clear_n = RST_N & ~PD;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) release_sync <= 2'b00;
    else          release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // CYCLE COUNTER
  // Held at 9 in reset, so the first rising edge after release is rise 0.
  logic [3:0] cycle;
  logic       rise_0;
  logic       rise_2;

  assign rise_0 = (cycle == 4'd9);
  assign rise_2 = (cycle == 4'd1);

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n)      cycle <= 4'd9;
    else if (rise_0) cycle <= 4'd0;
    else             cycle <= cycle + 4'd1;

  // WEIGHT UNDER DECISION
  // At rises 3 to 9 the decision of the previous falling edge selects the
  // DOWN line of index 6 down to 0.
  logic [6:0] weight;

  always_comb
    case (cycle)
      4'd2:    weight = 7'b1000000;
      4'd3:    weight = 7'b0100000;
      4'd4:    weight = 7'b0010000;
      4'd5:    weight = 7'b0001000;
      4'd6:    weight = 7'b0000100;
      4'd7:    weight = 7'b0000010;
      4'd8:    weight = 7'b0000001;
      default: weight = 7'b0000000;
    endcase

  // PHASES
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      SAMPLE <= 1'b1;
      CMP_EN <= 1'b0;
    end else if (rise_0) begin
      SAMPLE <= 1'b1;
      CMP_EN <= 1'b0;
    end else if (rise_2) begin
      SAMPLE <= 1'b0;
      CMP_EN <= 1'b1;
    end

  // SAR REGISTER AND DAC CONTROL
  // DOWN_N holds the bits found set and so doubles as SAR[7:1].
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      DOWN_P <= 7'd0;
      DOWN_N <= 7'd0;
    end else if (rise_0) begin
      DOWN_P <= 7'd0;
      DOWN_N <= 7'd0;
    end else if (DECISION) begin
      DOWN_N <= DOWN_N | weight;
    end else begin
      DOWN_P <= DOWN_P | weight;
    end

  // OUTPUT REGISTER
  // Bit 0 is taken from DECISION on the edge that would register it, so DOUT
  // never reads a stale bit 0. VALID needs a conversion that started at rise 0.
  logic started;

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      started <= 1'b0;
      VALID   <= 1'b0;
      DOUT    <= 8'd0;
    end else if (rise_0) begin
      started <= 1'b1;
      VALID   <= started;
      if (started) DOUT <= {DOWN_N, DECISION};
    end else begin
      VALID   <= 1'b0;
    end

endmodule
