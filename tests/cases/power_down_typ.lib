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
