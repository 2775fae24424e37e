module lift_block (a,
    x_a,
    x_lo);
 input a;
 output x_a;
 output x_lo;

 wire a_l;
 wire hi;
 wire lo;
 wire shifted;
 wire shifted_n;

 lift_inv_1 first (.A(a),
    .Y(a_l));
 lift_shift_mirror_1 lift_a (.A(a_l),
    .X(shifted));
 lift_inv_1 port_buffer_n (.A(shifted),
    .Y(shifted_n));
 lift_inv_1 port_buffer (.A(shifted_n),
    .Y(x_a));
 lift_shift_mirror_1 lift_lo (.A(lo),
    .X(x_lo));
 lift_tie tie (.HI(hi),
    .LO(lo));
endmodule
