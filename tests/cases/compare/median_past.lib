/* Against median_kit: +10, -30.5, +30.5 and +50 % at its four points, whose median |error| is 30.5 %. */
library ("median_past") {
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
  cell ("sky130_fd_sc_hd__inv_2") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power ("power_out") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.009, 0.005", "0.015, 0.020");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.00195", "0.004575, 0.0025");
        }
      }
    }
  }
}
