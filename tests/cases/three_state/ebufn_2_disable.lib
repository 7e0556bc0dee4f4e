/* Test input for the reader of tests/test_disable_check.py, in the layout of usher-wave's Liberty writer.
   Its numbers are made up for the tests, except the three_state_disable arc at 0.02 ns and 1 pF on Z, where its
   edges differ the most, whose two values are one run of spice/disable_check.sp at 10 kohm, rounded. Each
   index_2 is the whole net, the load on Z plus Z's rise_capacitance or fall_capacitance. */
library ("usher_wave__tt") {
  define(switching_power_split_model,library,string);
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VGND, 0);
  voltage_map (VPWR, 1.8);
  lu_table_template ("usher_delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 10.0096;
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0031;
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "TE_B";
      capacitance : 0.0045;
      rise_capacitance : 0.005;
      fall_capacitance : 0.004;
      max_capacitance : 1.204;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("usher_delay_2x2") {
          index_1 ("0.02, 0.5");
          index_2 ("0.105, 1.005");
          values ( \
            "0.11, 0.61", \
            "0.17, 0.66");
        }
        cell_fall ("usher_delay_2x2") {
          index_1 ("0.02, 0.5");
          index_2 ("0.104, 1.004");
          values ( \
            "0.09, 0.41", \
            "0.15, 0.47");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("usher_delay_2x2") {
          index_1 ("0.02, 0.5");
          index_2 ("0.105, 1.005");
          values ( \
            "0.13, 0.64", \
            "0.19, 0.7");
        }
        cell_fall ("usher_delay_2x2") {
          index_1 ("0.02, 0.5");
          index_2 ("0.104, 1.004");
          values ( \
            "0.1, 0.43", \
            "0.16, 0.49");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        /* r_pull_ohm : 10000 */
        cell_rise ("usher_delay_2x2") {
          index_1 ("0.02, 0.5");
          index_2 ("0.105, 1.005");
          values ( \
            "0.17, 1.28", \
            "0.2, 1.29");
        }
        cell_fall ("usher_delay_2x2") {
          index_1 ("0.02, 0.5");
          index_2 ("0.104, 1.004");
          values ( \
            "0.22, 1.96", \
            "0.16, 1.6");
        }
        rise_transition ("scalar") {
          values ("0.5");
        }
        fall_transition ("scalar") {
          values ("0.6");
        }
      }
    }
  }
}
