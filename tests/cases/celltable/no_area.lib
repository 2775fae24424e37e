library (no_area) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (lift_tap) {
    cell_leakage_power : 0;
  }
}
