/* A made-up kit library of one cell: rise_power + fall_power is 10 fJ at 10 ps and 15 fJ at 100 ps. */
library ("median_kit") {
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
          values ("0.008, 0.009", "0.0105, 0.012");
        }
        fall_power ("power_out") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.001", "0.0045, 0.003");
        }
      }
    }
  }
}
