library (power_down_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 0.60; // VDDL
  nom_temperature : 25;
  voltage_map (VDD, 0.6);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 1.2);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  /* Every delay entry is distinct, so a wrong index or a swapped rise and fall
     reads another number. */
  cell (lift_inv_1) {
    area : 4.8384;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (lift_nand2_1) {
    area : 6.4512;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.100, 2.101, 2.102, 2.103, 2.104, 2.105, 2.106", \
            "2.110, 2.111, 2.112, 2.113, 2.114, 2.115, 2.116", \
            "2.120, 2.121, 2.122, 2.123, 2.124, 2.125, 2.126", \
            "2.130, 2.131, 2.132, 2.133, 2.134, 2.135, 2.136", \
            "2.140, 2.141, 2.142, 2.143, 2.144, 2.145, 2.146", \
            "2.150, 2.151, 2.152, 2.153, 2.154, 2.155, 2.156", \
            "2.160, 2.161, 2.162, 2.163, 2.164, 2.165, 2.166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.300, 2.301, 2.302, 2.303, 2.304, 2.305, 2.306", \
            "2.310, 2.311, 2.312, 2.313, 2.314, 2.315, 2.316", \
            "2.320, 2.321, 2.322, 2.323, 2.324, 2.325, 2.326", \
            "2.330, 2.331, 2.332, 2.333, 2.334, 2.335, 2.336", \
            "2.340, 2.341, 2.342, 2.343, 2.344, 2.345, 2.346", \
            "2.350, 2.351, 2.352, 2.353, 2.354, 2.355, 2.356", \
            "2.360, 2.361, 2.362, 2.363, 2.364, 2.365, 2.366" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.200, 2.201, 2.202, 2.203, 2.204, 2.205, 2.206", \
            "2.210, 2.211, 2.212, 2.213, 2.214, 2.215, 2.216", \
            "2.220, 2.221, 2.222, 2.223, 2.224, 2.225, 2.226", \
            "2.230, 2.231, 2.232, 2.233, 2.234, 2.235, 2.236", \
            "2.240, 2.241, 2.242, 2.243, 2.244, 2.245, 2.246", \
            "2.250, 2.251, 2.252, 2.253, 2.254, 2.255, 2.256", \
            "2.260, 2.261, 2.262, 2.263, 2.264, 2.265, 2.266" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.400, 2.401, 2.402, 2.403, 2.404, 2.405, 2.406", \
            "2.410, 2.411, 2.412, 2.413, 2.414, 2.415, 2.416", \
            "2.420, 2.421, 2.422, 2.423, 2.424, 2.425, 2.426", \
            "2.430, 2.431, 2.432, 2.433, 2.434, 2.435, 2.436", \
            "2.440, 2.441, 2.442, 2.443, 2.444, 2.445, 2.446", \
            "2.450, 2.451, 2.452, 2.453, 2.454, 2.455, 2.456", \
            "2.460, 2.461, 2.462, 2.463, 2.464, 2.465, 2.466" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "3.100, 3.101, 3.102, 3.103, 3.104, 3.105, 3.106", \
            "3.110, 3.111, 3.112, 3.113, 3.114, 3.115, 3.116", \
            "3.120, 3.121, 3.122, 3.123, 3.124, 3.125, 3.126", \
            "3.130, 3.131, 3.132, 3.133, 3.134, 3.135, 3.136", \
            "3.140, 3.141, 3.142, 3.143, 3.144, 3.145, 3.146", \
            "3.150, 3.151, 3.152, 3.153, 3.154, 3.155, 3.156", \
            "3.160, 3.161, 3.162, 3.163, 3.164, 3.165, 3.166" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "3.300, 3.301, 3.302, 3.303, 3.304, 3.305, 3.306", \
            "3.310, 3.311, 3.312, 3.313, 3.314, 3.315, 3.316", \
            "3.320, 3.321, 3.322, 3.323, 3.324, 3.325, 3.326", \
            "3.330, 3.331, 3.332, 3.333, 3.334, 3.335, 3.336", \
            "3.340, 3.341, 3.342, 3.343, 3.344, 3.345, 3.346", \
            "3.350, 3.351, 3.352, 3.353, 3.354, 3.355, 3.356", \
            "3.360, 3.361, 3.362, 3.363, 3.364, 3.365, 3.366" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "3.200, 3.201, 3.202, 3.203, 3.204, 3.205, 3.206", \
            "3.210, 3.211, 3.212, 3.213, 3.214, 3.215, 3.216", \
            "3.220, 3.221, 3.222, 3.223, 3.224, 3.225, 3.226", \
            "3.230, 3.231, 3.232, 3.233, 3.234, 3.235, 3.236", \
            "3.240, 3.241, 3.242, 3.243, 3.244, 3.245, 3.246", \
            "3.250, 3.251, 3.252, 3.253, 3.254, 3.255, 3.256", \
            "3.260, 3.261, 3.262, 3.263, 3.264, 3.265, 3.266" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "3.400, 3.401, 3.402, 3.403, 3.404, 3.405, 3.406", \
            "3.410, 3.411, 3.412, 3.413, 3.414, 3.415, 3.416", \
            "3.420, 3.421, 3.422, 3.423, 3.424, 3.425, 3.426", \
            "3.430, 3.431, 3.432, 3.433, 3.434, 3.435, 3.436", \
            "3.440, 3.441, 3.442, 3.443, 3.444, 3.445, 3.446", \
            "3.450, 3.451, 3.452, 3.453, 3.454, 3.455, 3.456", \
            "3.460, 3.461, 3.462, 3.463, 3.464, 3.465, 3.466" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (lift_tie) {
    area : 6.4512;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (HI) {
      direction : output;
      function : "1";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (lift_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (lift_fill_1) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (lift_fill_2) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (lift_fill_4) {
    area : 6.4512;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (lift_shift_mirror_1) {
    area : 61.2864;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.54, 0.6);
    output_voltage_range (1.2, 1.2);
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      capacitance : 0.0080;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      function : "A";
      power_down_function : "!VDD + !VDDH + VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.500, 1.501, 1.502, 1.503, 1.504, 1.505, 1.506", \
            "1.510, 1.511, 1.512, 1.513, 1.514, 1.515, 1.516", \
            "1.520, 1.521, 1.522, 1.523, 1.524, 1.525, 1.526", \
            "1.530, 1.531, 1.532, 1.533, 1.534, 1.535, 1.536", \
            "1.540, 1.541, 1.542, 1.543, 1.544, 1.545, 1.546", \
            "1.550, 1.551, 1.552, 1.553, 1.554, 1.555, 1.556", \
            "1.560, 1.561, 1.562, 1.563, 1.564, 1.565, 1.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.700, 0.701, 0.702, 0.703, 0.704, 0.705, 0.706", \
            "0.710, 0.711, 0.712, 0.713, 0.714, 0.715, 0.716", \
            "0.720, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
            "0.730, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
            "0.740, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
            "0.750, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
            "0.760, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.600, 1.601, 1.602, 1.603, 1.604, 1.605, 1.606", \
            "1.610, 1.611, 1.612, 1.613, 1.614, 1.615, 1.616", \
            "1.620, 1.621, 1.622, 1.623, 1.624, 1.625, 1.626", \
            "1.630, 1.631, 1.632, 1.633, 1.634, 1.635, 1.636", \
            "1.640, 1.641, 1.642, 1.643, 1.644, 1.645, 1.646", \
            "1.650, 1.651, 1.652, 1.653, 1.654, 1.655, 1.656", \
            "1.660, 1.661, 1.662, 1.663, 1.664, 1.665, 1.666" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.800, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
            "0.810, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
            "0.820, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
            "0.830, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
            "0.840, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
            "0.850, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
            "0.860, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866" \
          );
        }
      }
    }
  }
}
