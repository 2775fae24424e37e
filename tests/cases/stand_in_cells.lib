/* Cell groups that the mapping test appends to a library. ABC refuses a library of
   fewer than three cell classes and crashes on a buffer when it has none, so these
   stand in for the row cells still to come. Each is far larger and slower than the
   lift_ cell of its function, so ABC takes a lift_ cell whenever dont_use allows it. */
  lu_table_template (stand_in_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 1");
    index_2 ("0.0005, 0.032");
  }
  cell (stand_in_inv) {
    area : 50;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (stand_in_2x2) { values ("5, 6", "5.5, 6.5"); }
        rise_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
        cell_fall (stand_in_2x2) { values ("5, 6", "5.5, 6.5"); }
        fall_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
      }
    }
  }
  cell (stand_in_nand2) {
    area : 80;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (stand_in_2x2) { values ("6, 7", "6.5, 7.5"); }
        rise_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
        cell_fall (stand_in_2x2) { values ("6, 7", "6.5, 7.5"); }
        fall_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (stand_in_2x2) { values ("6, 7", "6.5, 7.5"); }
        rise_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
        cell_fall (stand_in_2x2) { values ("6, 7", "6.5, 7.5"); }
        fall_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
      }
    }
  }
  cell (stand_in_buf) {
    area : 200;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (stand_in_2x2) { values ("10, 11", "10.5, 11.5"); }
        rise_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
        cell_fall (stand_in_2x2) { values ("10, 11", "10.5, 11.5"); }
        fall_transition (stand_in_2x2) { values ("1, 2", "1.5, 2.5"); }
      }
    }
  }
