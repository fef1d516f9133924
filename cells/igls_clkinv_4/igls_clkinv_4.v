// Clock inverter, Y is the complement of A.
`timescale 1ns / 1ps
`default_nettype none
module igls_clkinv_4 (
    input  wire A,
    output wire Y
);
  assign Y = ~A;
endmodule
`default_nettype wire
