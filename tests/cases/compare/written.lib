/* A made-up written library of two cells for the internal_power comparison's tests, booked as the project
   books nand2_4 (pin A's when never holds in A-Y; pin B's when holds in B-Y). pJ, ns and pF. */
library ("compare_written") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  power_lut_template ("usher_power_in_2") {
    variable_1 : input_transition_time;
    index_1 ("1, 2");
  }
  power_lut_template ("usher_power_3x3") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template ("usher_power_2x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power ("usher_power_3x3") {
          index_1 ("0.005, 0.05, 0.5");
          index_2 ("0.0005, 0.002, 0.02");
          values ("0.008, 0.012, 0.030", \
                  "0.011, 0.016, 0.036", \
                  "0.020, 0.027, 0.050");
        }
        fall_power ("usher_power_3x3") {
          index_1 ("0.005, 0.05, 0.5");
          index_2 ("0.0005, 0.002, 0.02");
          values ("0.009, 0.010, 0.004", \
                  "0.010, 0.012, 0.007", \
                  "0.015, 0.018, 0.013");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    pin ("A") {
      direction : input;
      internal_power () {
        when : "!B";
        rise_power ("usher_power_in_2") {
          index_1 ("0.005, 2.0");
          values ("1.0, 1.1");
        }
        fall_power ("usher_power_in_2") {
          index_1 ("0.005, 2.0");
          values ("1.2, 1.3");
        }
      }
    }
    pin ("B") {
      direction : input;
      internal_power () {
        when : "A";
        rise_power ("usher_power_in_2") {
          index_1 ("0.005, 2.0");
          values ("0.001, 0.003");
        }
        fall_power ("usher_power_in_2") {
          index_1 ("0.005, 2.0");
          values ("0.002, 0.005");
        }
      }
    }
    pin ("Y") {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power ("usher_power_3x3") {
          index_1 ("0.005, 0.5, 2.0");
          index_2 ("0.0005, 0.05, 0.2");
          values ("0.018, 0.150, 0.420", \
                  "0.030, 0.170, 0.450", \
                  "0.060, 0.200, 0.500");
        }
        fall_power ("usher_power_3x3") {
          index_1 ("0.005, 0.5, 2.0");
          index_2 ("0.0005, 0.05, 0.2");
          values ("0.006, -0.120, -0.330", \
                  "0.009, -0.110, -0.320", \
                  "0.020, -0.090, -0.300");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("usher_power_2x2") {
          index_1 ("0.005, 0.5");
          index_2 ("0.0005, 0.05");
          values ("0.021, 0.160", "0.035, 0.175");
        }
        fall_power ("usher_power_2x2") {
          index_1 ("0.005, 0.5");
          index_2 ("0.0005, 0.05");
          values ("0.007, -0.125", "0.011, -0.115");
        }
      }
    }
  }
}
