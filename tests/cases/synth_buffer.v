// Port-to-port path that needs a buffer once insbuf has run, next to an inverter.
module top (input a, output y, output z);
  assign y = a;
  assign z = ~a;
endmodule
