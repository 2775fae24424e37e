library (missing_brace) {
  time_unit : "1ns";
  cell (lift_inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  cell (lift_tap) {
    area : 3.2256;
  }
}
