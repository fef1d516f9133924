// Testbench of the specify delays: prints every output change of an inverter, a tri-state driver and a latch, in ps.
`timescale 1ns / 1ps
module delays_tb;
  reg a, te, ta, d, gate;
  wire y, z, q;

  igls_clkinv_2 inverter (.A(a), .Y(y));
  igls_tbuf_1 driver (.A(ta), .TE(te), .Z(z));
  igls_latp_1 latch (.D(d), .GATE(gate), .Q(q));

  always @(y) if ($time > 5) $display("Y %b %0.0f", y, $realtime * 1000);
  always @(z) if ($time > 5) $display("Z %b %0.0f", z, $realtime * 1000);
  always @(q) if ($time > 5) $display("Q %b %0.0f", q, $realtime * 1000);

  initial begin
    a = 0; te = 1; ta = 0; d = 0; gate = 1;
    #5 gate = 0;
    #5 a = 1;                  // 10 ns
    #10 a = 0;
    #10 te = 0;                // 30 ns, Z from 0 to z
    #10 te = 1;
    #10 ta = 1;                // 50 ns
    #10 te = 0;                // Z from 1 to z
    #10 te = 1;
    #10 d = 1;                 // 80 ns, latch closed
    #10 gate = 1;
    #10 d = 0;                 // 100 ns
    #10 $finish;
  end
endmodule
