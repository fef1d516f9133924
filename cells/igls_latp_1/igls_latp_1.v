// Positive latch, Q follows D while GATE is high and holds while GATE is low.
`timescale 1ns / 1ps
`default_nettype none
module igls_latp_1 (
    input  wire D,
    input  wire GATE,
    output reg  Q
);
  always @* begin
    if (GATE)
      Q = D;
  end
endmodule
`default_nettype wire
