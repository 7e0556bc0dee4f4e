/* A made-up written library of ebufn_2 as the project books it: A's input stage in the arc, pin A's
   internal_power only while disabled. TE_B-Z reads 10 % above the kit with A at 1 and 10 % below with A at 0. */
library ("three_state_written") {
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
        when : "TE_B";
        rise_power ("power_in") {
          index_1 ("0.005, 1.5");
          values ("1.0, 1.1");
        }
        fall_power ("power_in") {
          index_1 ("0.005, 1.5");
          values ("1.2, 1.3");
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
        related_pin : "TE_B";
        when : "!A";
        rise_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.0036, 0.00405", "0.00378, 0.00423");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.0414, 0.099", "0.0432, 0.1035");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "A";
        rise_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.0275, 0.132", "0.0297, 0.1375");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.0055, 0.0066", "0.00605, 0.00715");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.016, 0.155", "0.019, 0.166");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.007, -0.095", "0.008, -0.089");
        }
      }
    }
  }
}
