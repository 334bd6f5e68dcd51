// Co-simulation top of sar_control for d_cosim, with one input and one output vector.
module sar_cosim (
  input  wire [3:0]  d_in,   // CLK RST_N PD DECISION
  output wire [24:0] d_out   // SAMPLE CMP_EN DOWN_P[6:0] DOWN_N[6:0] DOUT[7:0] VALID
);

  sar_control control (
    .CLK      (d_in[3]),
    .RST_N    (d_in[2]),
    .PD       (d_in[1]),
    .DECISION (d_in[0]),
    .SAMPLE   (d_out[24]),
    .CMP_EN   (d_out[23]),
    .DOWN_P   (d_out[22:16]),
    .DOWN_N   (d_out[15:9]),
    .DOUT     (d_out[8:1]),
    .VALID    (d_out[0])
  );

endmodule
