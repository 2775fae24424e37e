// Testbench of the shifter, inverter and tap models with supply ports.
`timescale 1ns/1ps
module power_pins_tb;
  reg a, vdd, vddh, vss;
  wire x, y;
  wire vdd_net = vdd;
  wire vddh_net = vddh;
  wire vss_net = vss;
  integer step;

  lift_shift_mirror_1 shifter (.VDD(vdd_net), .VDDH(vddh_net), .VSS(vss_net), .A(a), .X(x));
  lift_inv_1 inverter (.VDD(vdd_net), .VSS(vss_net), .A(a), .Y(y));
  lift_tap tap (.VDD(vdd_net), .VSS(vss_net));

  function level(input [1:0] code);
    case (code)
      2'd0: level = 1'b0;
      2'd1: level = 1'b1;
      2'd2: level = 1'bz;
      default: level = 1'bx;
    endcase
  endfunction

  // EVERY SUPPLY STATE, BOTH INPUT LEVELS
  initial begin
    for (step = 0; step < 128; step = step + 1) begin
      vdd = level(step[1:0]);
      vddh = level(step[3:2]);
      vss = level(step[5:4]);
      a = step[6];
      #10 $display("state VDD=%b VDDH=%b VSS=%b A=%b X=%b Y=%b", vdd_net, vddh_net, vss_net, a, x, y);
    end
    $finish;
  end
endmodule
