library (garbled_capacitance) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (lift_inv_1) {
    area : 4.8384;
    cell_leakage_power : 13.5;
    pin (A) {
      direction : input;
      capacitance : 0.00z7;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
