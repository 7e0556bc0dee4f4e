/* median_past in ps, fF and fJ. */
library ("median_past_ff") {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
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
  cell ("sky130_fd_sc_hd__inv_2") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power ("power_out") {
          index_1 ("10, 100");
          index_2 ("1, 10");
          values ("9, 5", "15, 20");
        }
        fall_power ("power_out") {
          index_1 ("10, 100");
          index_2 ("1, 10");
          values ("2, 1.95", "4.575, 2.5");
        }
      }
    }
  }
}
