module lift_block (a,
    x_a);
 input a;
 output x_a;

 wire shifted;

 lift_inv_1 lift_a (.A(a),
    .Y(shifted));
 assign x_a = shifted;
endmodule
