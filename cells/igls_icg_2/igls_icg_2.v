// Integrated clock gate X2, GCLK follows CLK while GATE or SCE, latched while CLK is low, is high.
`timescale 1ns / 1ps
`default_nettype none
module igls_icg_2 (
    input  wire CLK,
    input  wire GATE,
    input  wire SCE,
    output wire GCLK
);
  reg enable;

  always @* begin
    if (!CLK)
      enable = GATE | SCE;
  end

  assign GCLK = CLK & enable;
endmodule
`default_nettype wire
