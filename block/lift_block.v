// Four VDDL lanes built from lift cells, each lifted to VDDH by a mirror shifter.
module lift_block (
  input  a,
  input  b,
  input  s,
  input  c,
  output x_xor,
  output x_mux,
  output x_c,
  output x_id
);
  wire hi, lo;
  wire ab_n, a_n1, b_n1, xor_l;
  wire s_n, sel_a, sel_b, mux_l;
  wire c_n, c_l;

  // CONSTANTS
  lift_tie tie (.HI(hi), .LO(lo));

  // XOR LANE
  lift_nand2_1 xor_ab (.A(a), .B(b), .Y(ab_n));
  lift_nand2_1 xor_a (.A(a), .B(ab_n), .Y(a_n1));
  lift_nand2_1 xor_b (.A(b), .B(ab_n), .Y(b_n1));
  lift_nand2_1 xor_out (.A(a_n1), .B(b_n1), .Y(xor_l));

  // MUX LANE
  lift_inv_1 mux_s (.A(s), .Y(s_n));
  lift_nand2_1 mux_a (.A(a), .B(s_n), .Y(sel_a));
  lift_nand2_1 mux_b (.A(b), .B(s), .Y(sel_b));
  lift_nand2_1 mux_out (.A(sel_a), .B(sel_b), .Y(mux_l));

  // GATED LANE
  lift_nand2_1 c_gate (.A(c), .B(hi), .Y(c_n));
  lift_inv_1 c_out (.A(c_n), .Y(c_l));

  // SHIFTERS
  lift_shift_mirror_1 lift_xor (.A(xor_l), .X(x_xor));
  lift_shift_mirror_1 lift_mux (.A(mux_l), .X(x_mux));
  lift_shift_mirror_1 lift_c (.A(c_l), .X(x_c));
  lift_shift_mirror_1 lift_id (.A(lo), .X(x_id));
endmodule
