// Testbench of the shifter, inverter, NAND, tie, tap and fill models with supply ports.
`timescale 1ns/1ps
module power_pins_tb;
  reg a, b, vdd, vddh, vss;
  wire x, y, nand_y, hi, lo;
  wire vdd_net = vdd;
  wire vddh_net = vddh;
  wire vss_net = vss;
  integer step;

  lift_shift_mirror_1 shifter (.VDD(vdd_net), .VDDH(vddh_net), .VSS(vss_net), .A(a), .X(x));
  lift_inv_1 inverter (.VDD(vdd_net), .VSS(vss_net), .A(a), .Y(y));
  lift_nand2_1 nand2 (.VDD(vdd_net), .VSS(vss_net), .A(a), .B(b), .Y(nand_y));
  lift_tie tie (.VDD(vdd_net), .VSS(vss_net), .HI(hi), .LO(lo));
  lift_tap tap (.VDD(vdd_net), .VSS(vss_net));
  lift_fill_1 fill_1 (.VDD(vdd_net), .VSS(vss_net));
  lift_fill_2 fill_2 (.VDD(vdd_net), .VSS(vss_net));
  lift_fill_4 fill_4 (.VDD(vdd_net), .VSS(vss_net));

  function level(input [1:0] code);
    case (code)
      2'd0: level = 1'b0;
      2'd1: level = 1'b1;
      2'd2: level = 1'bz;
      default: level = 1'bx;
    endcase
  endfunction

  // EVERY SUPPLY STATE, EVERY INPUT STATE
  initial begin
    for (step = 0; step < 256; step = step + 1) begin
      vdd = level(step[1:0]);
      vddh = level(step[3:2]);
      vss = level(step[5:4]);
      a = step[6];
      b = step[7];
      #10 $display("state VDD=%b VDDH=%b VSS=%b A=%b B=%b X=%b Y=%b NAND=%b HI=%b LO=%b",
                   vdd_net, vddh_net, vss_net, a, b, x, y, nand_y, hi, lo);
    end
    $finish;
  end
endmodule
