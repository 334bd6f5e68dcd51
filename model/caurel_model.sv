// Caurel converter model: the conversion control around the real-number analog model.
`timescale 1ns/1ps

module caurel_model (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  real        VINP,
  input  real        VINN,
  output logic [7:0] DOUT,
  output logic       VALID
);

  logic       sample;
  logic       cmp_en;
  logic [6:0] down_p;
  logic [6:0] down_n;
  logic       decision;

  sar_control control (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .PD       (PD),
    .DECISION (decision),
    .SAMPLE   (sample),
    .CMP_EN   (cmp_en),
    .DOWN_P   (down_p),
    .DOWN_N   (down_n),
    .DOUT     (DOUT),
    .VALID    (VALID)
  );

  caurel_analog_model analog (
    .CLK      (CLK),
    .PD       (PD),
    .SAMPLE   (sample),
    .CMP_EN   (cmp_en),
    .DOWN_P   (down_p),
    .DOWN_N   (down_n),
    .VINP     (VINP),
    .VINN     (VINN),
    .DECISION (decision)
  );

endmodule
