// Testbench of the igls_tbuf_1 model: Z follows A with TE high and floats with TE low.
`timescale 1ns / 1ps
module tbuf_1_tb;
  reg a, te;
  wire z;
  integer errors = 0;

  igls_tbuf_1 dut (.A(a), .TE(te), .Z(z));

  task check_z(input value);
    begin
      #1;
      if (z !== value) begin
        errors = errors + 1;
        $display("MISMATCH A=%b TE=%b Z=%b expected %b", a, te, z, value);
      end
    end
  endtask

  initial begin
    te = 1; a = 0; check_z(1'b0);
    a = 1; check_z(1'b1);
    te = 0; check_z(1'bz);
    a = 0; check_z(1'bz);
    te = 1; check_z(1'b0);
    te = 1'bx; check_z(1'bx);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
