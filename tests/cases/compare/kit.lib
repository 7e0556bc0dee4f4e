/* A made-up kit library of two cells for the internal_power comparison's tests, booked as the kit books
   nand2_4: each input stage on its pin with no when (pin B's when never holds in B-Y). pJ, ns and pF. */
library ("compare_kit") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2, 3");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    pin ("A") {
      direction : input;
      internal_power () {
        rise_power ("power_inputs_1") {
          index_1 ("0.01, 0.1, 1.0");
          values ("0.001, 0.002, 0.004");
        }
        fall_power ("power_inputs_1") {
          index_1 ("0.01, 0.1, 1.0");
          values ("0.003, 0.0035, 0.005");
        }
      }
    }
    pin ("Y") {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.010, 0.020, 0.150", \
                  "0.012, 0.024, 0.160", \
                  "0.030, 0.045, 0.200");
        }
        fall_power ("power_outputs_1") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.002, -0.004, -0.100", \
                  "0.003, -0.002, -0.095", \
                  "0.010, 0.005, -0.080");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_4") {
    pin ("A") {
      direction : input;
      internal_power () {
        rise_power ("power_inputs_1") {
          index_1 ("0.01, 1.0");
          values ("-0.010, -0.011");
        }
        fall_power ("power_inputs_1") {
          index_1 ("0.01, 1.0");
          values ("0.015, 0.016");
        }
      }
    }
    pin ("B") {
      direction : input;
      internal_power () {
        when : "!A";
        rise_power ("power_inputs_1") {
          index_1 ("0.01, 1.0");
          values ("1.0, 1.1");
        }
        fall_power ("power_inputs_1") {
          index_1 ("0.01, 1.0");
          values ("1.2, 1.3");
        }
      }
    }
    pin ("Y") {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.300", "0.040, 0.330");
        }
        fall_power ("power_outputs_1") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.004, -0.250", "0.010, -0.240");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("power_outputs_1") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.022, 0.310", "0.044, 0.340");
        }
        fall_power ("power_outputs_1") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.005, -0.255", "0.012, -0.245");
        }
      }
    }
  }
}
