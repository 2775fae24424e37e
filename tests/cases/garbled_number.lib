library (garbled_number) {
  time_unit : "1ns";
  cell (lift_inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.100, 0.101, 0.102", \
            "0.110, 0.1l1, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
