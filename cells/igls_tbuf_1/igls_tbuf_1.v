// Tri-state read driver, Z follows A while TE is high and floats while TE is low.
`timescale 1ns / 1ps
`default_nettype none
module igls_tbuf_1 (
    input  wire A,
    input  wire TE,
    output wire Z
);
  assign Z = TE ? A : 1'bz;
endmodule
`default_nettype wire
