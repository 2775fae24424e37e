// Testbench of the shifter, inverter, NAND, tie, tap and fill models without supply ports.
`timescale 1ns/1ps
module signal_pins_tb;
  reg a, b;
  wire x, y, nand_y, hi, lo;
  integer step;

  lift_shift_mirror_1 shifter (.A(a), .X(x));
  lift_inv_1 inverter (.A(a), .Y(y));
  lift_nand2_1 nand2 (.A(a), .B(b), .Y(nand_y));
  lift_tie tie (.HI(hi), .LO(lo));
  lift_tap tap ();
  lift_fill_1 fill_1 ();
  lift_fill_2 fill_2 ();
  lift_fill_4 fill_4 ();

  // EVERY INPUT STATE
  initial begin
    for (step = 0; step < 4; step = step + 1) begin
      a = step[0];
      b = step[1];
      #10 $display("state A=%b B=%b X=%b Y=%b NAND=%b HI=%b LO=%b", a, b, x, y, nand_y, hi, lo);
    end
    $finish;
  end
endmodule
