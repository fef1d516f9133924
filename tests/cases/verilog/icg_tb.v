// Testbench of the igls_icg_1 and igls_icg_2 models: GATE or SCE, latched while CLK is low, gates CLK.
`timescale 1ns / 1ps
module icg_tb;
  reg clk, gate, sce;
  wire gclk_1, gclk_2;
  integer errors = 0;

  igls_icg_1 x1 (.CLK(clk), .GATE(gate), .SCE(sce), .GCLK(gclk_1));
  igls_icg_2 x2 (.CLK(clk), .GATE(gate), .SCE(sce), .GCLK(gclk_2));

  task check_gclk(input value);
    begin
      #1;
      if (gclk_1 !== value || gclk_2 !== value) begin
        errors = errors + 1;
        $display("MISMATCH CLK=%b GATE=%b SCE=%b GCLK=%b %b expected %b",
                 clk, gate, sce, gclk_1, gclk_2, value);
      end
    end
  endtask

  initial begin
    clk = 0; gate = 0; sce = 0; check_gclk(1'b0);
    clk = 1; check_gclk(1'b0);
    gate = 1; check_gclk(1'b0);          // enable rises while CLK is high
    clk = 0; check_gclk(1'b0);
    clk = 1; check_gclk(1'b1);
    gate = 0; check_gclk(1'b1);          // enable falls while CLK is high
    clk = 0; check_gclk(1'b0);
    clk = 1; check_gclk(1'b0);
    clk = 0; sce = 1; check_gclk(1'b0);
    clk = 1; check_gclk(1'b1);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
