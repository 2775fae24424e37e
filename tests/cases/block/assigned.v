module lift_block (a,
    x_a);
 input a;
 output x_a;

 wire shifted;

 lift_shift_mirror_1 lift_a (.A(a),
    .X(shifted));
 assign x_a = shifted;
endmodule
