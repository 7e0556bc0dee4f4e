/* A made-up kit library of ebufn_2 as the kit books it: A's input stage on pin A with no when. */
library ("three_state_kit") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  power_lut_template ("power_in") {
    variable_1 : input_transition_time;
    index_1 ("1, 2");
  }
  power_lut_template ("power_out") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    pin ("A") {
      direction : input;
      internal_power () {
        rise_power ("power_in") {
          index_1 ("0.01, 1.0");
          values ("0.004, 0.005");
        }
        fall_power ("power_in") {
          index_1 ("0.01, 1.0");
          values ("0.006, 0.007");
        }
      }
    }
    pin ("TE_B") {
      direction : input;
    }
    pin ("Z") {
      direction : output;
      three_state : "TE_B";
      internal_power () {
        related_pin : "A";
        rise_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.010, 0.150", "0.012, 0.160");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.003, -0.100", "0.004, -0.095");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "A";
        rise_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.025, 0.120", "0.027, 0.125");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.005, 0.006", "0.0055, 0.0065");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "!A";
        rise_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.004, 0.0045", "0.0042, 0.0047");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.046, 0.110", "0.048, 0.115");
        }
      }
    }
  }
}
