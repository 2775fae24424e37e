library (inv_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 0.60; // VDDL
  nom_temperature : 25;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  /* Every entry of every table is distinct, so a wrong index or a
     swapped rise and fall reads another number. */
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
    pin (VDD) {
      direction : inout;
      pg_type : primary_power;
    }
    pin (VSS) {
      direction : inout;
      pg_type : primary_ground;
    }
  }
}
