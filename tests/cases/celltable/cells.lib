library (cells) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (lift_inv_1) {
    area : 4.8384;
    cell_leakage_power : 13.5;
    leakage_power () {
      value : 6;
      when : "!A";
    }
    leakage_power () {
      value : 13.5;
      when : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      capacitance : 0.0027;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      function : "!A";
    }
  }
  cell (lift_tap) {
    area : 3.2256;
  }
  cell (lift_shift_mirror_1) {
    area : 61.2864;
    is_level_shifter : true;
    cell_leakage_power : 700;
    leakage_power () {
      value : 30;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 700;
      when : "!A";
      related_pg_pin : "VDDH";
    }
    leakage_power () {
      value : 7;
      when : "A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 380;
      when : "A";
      related_pg_pin : "VDDH";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      capacitance : 0.008;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDDH";
      function : "A";
    }
  }
}
