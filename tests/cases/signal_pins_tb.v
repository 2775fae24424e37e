// Testbench of the shifter, inverter and tap models without supply ports.
`timescale 1ns/1ps
module signal_pins_tb;
  reg a;
  wire x, y;
  integer step;

  lift_shift_mirror_1 shifter (.A(a), .X(x));
  lift_inv_1 inverter (.A(a), .Y(y));
  lift_tap tap ();

  initial begin
    for (step = 0; step < 2; step = step + 1) begin
      a = step[0];
      #10 $display("state A=%b X=%b Y=%b", a, x, y);
    end
    $finish;
  end
endmodule
