/* sky130_fd_sc_hd__ebufn_2 alone, cut from lib/tt/usher_wave__tt.lib of commit b508dd1, whose three-state
   tables are indexed by the external load alone. */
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
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  switching_power_split_model : "true";
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.0083333333, 0.016666667", \
      "0, 0.019208818, 0.038417635", \
      "0, 0.04427744, 0.088554881", \
      "0, 0.10206207, 0.20412415", \
      "0, 0.23525901, 0.47051801", \
      "0, 0.41666667, 0.83333333", \
      "0, 0.54228568, 1.0845714", \
      "0, 1.25, 2.5");
  }
  power_lut_template ("usher_power_in_7") {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("usher_power_in_10") {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("usher_delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("usher_power_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("usher_delay_8x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("usher_power_8x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("usher_delay_9x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  power_lut_template ("usher_power_9x8") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("usher_delay_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  power_lut_template ("usher_power_10x10") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 11.2608;
    cell_leakage_power : 0.004135097;
    leakage_power () {
      value : 0.005537147;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 0.002738619;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 0.003061918;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 0.005202705;
      when : "A&TE_B";
    }
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002004262;
      rise_capacitance : 0.002004686;
      fall_capacitance : 0.002003839;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "TE_B";
        rise_power ("usher_power_in_7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          values ("0.006089725, 0.005769682, 0.005729459, 0.005754995, 0.00589054, 0.006203309, 0.006814738");
        }
        fall_power ("usher_power_in_7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          values ("0.01385733, 0.01327123, 0.01325413, 0.01329439, 0.01342761, 0.01371864, 0.01428064");
        }
      }
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.004173103;
      rise_capacitance : 0.004184902;
      fall_capacitance : 0.004161304;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "TE_B";
      capacitance : 0.005072397;
      rise_capacitance : 0.005370208;
      fall_capacitance : 0.004774585;
      max_capacitance : 0.1354;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0025681, 0.0065417, 0.01319, 0.033599, 0.067747, 0.1366");
          values ( \
            "0.08218335, 0.1007659, 0.1348113, 0.189503, 0.352052, 0.6206592, 1.160411", \
            "0.1301758, 0.1481194, 0.1813252, 0.2357035, 0.3989268, 0.6681883, 1.207954", \
            "0.1524173, 0.1704351, 0.2034317, 0.2574678, 0.4206121, 0.6902182, 1.23083", \
            "0.1784141, 0.1967199, 0.2294487, 0.2832794, 0.4461628, 0.7158942, 1.256803", \
            "0.2070065, 0.2262601, 0.2589933, 0.3123192, 0.4749396, 0.7445971, 1.285687", \
            "0.2350944, 0.2565434, 0.290042, 0.342921, 0.5046609, 0.7743714, 1.315463", \
            "0.2570106, 0.2819677, 0.318029, 0.3709428, 0.5315204, 0.8005783, 1.341839");
        }
        rise_transition ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0025681, 0.0065417, 0.01319, 0.033599, 0.067747, 0.1366");
          values ( \
            "0.03634038, 0.05865304, 0.1017184, 0.1735547, 0.3930509, 0.759712, 1.498736", \
            "0.03694023, 0.05887792, 0.1017436, 0.1735509, 0.3930477, 0.7597257, 1.498769", \
            "0.03859662, 0.0600756, 0.1022374, 0.1736779, 0.3930495, 0.7597134, 1.498752", \
            "0.04149754, 0.06187951, 0.1031792, 0.1742424, 0.3932213, 0.7597222, 1.498778", \
            "0.04650207, 0.06555404, 0.104944, 0.1749497, 0.3937207, 0.759962, 1.498769", \
            "0.05404003, 0.07226321, 0.1088139, 0.1764633, 0.3942837, 0.7604799, 1.498995", \
            "0.06429377, 0.08303483, 0.1167455, 0.1801629, 0.3950358, 0.7611254, 1.499523");
        }
        cell_fall ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0025681, 0.0065417, 0.01319, 0.033599, 0.067747, 0.1366");
          values ( \
            "0.1140386, 0.1256959, 0.1427676, 0.165665, 0.224724, 0.3173211, 0.5017682", \
            "0.1732518, 0.1848508, 0.2018982, 0.2248886, 0.284278, 0.3768723, 0.5613959", \
            "0.2123339, 0.2238768, 0.240901, 0.2639335, 0.3234516, 0.4161548, 0.6007679", \
            "0.2691949, 0.2817163, 0.2995949, 0.3231734, 0.3830607, 0.4758496, 0.660437", \
            "0.3438275, 0.3581741, 0.3781257, 0.4034453, 0.4652737, 0.5585325, 0.7431042", \
            "0.441002, 0.4576731, 0.4807025, 0.5089147, 0.5737507, 0.6680142, 0.852963", \
            "0.5678087, 0.5871719, 0.6140543, 0.6465713, 0.7167372, 0.8126956, 0.9975263");
        }
        fall_transition ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0025681, 0.0065417, 0.01319, 0.033599, 0.067747, 0.1366");
          values ( \
            "0.02607613, 0.03393056, 0.0477685, 0.07013074, 0.1391781, 0.2584893, 0.5036708", \
            "0.02614359, 0.034046, 0.04790683, 0.07021876, 0.1391899, 0.2585336, 0.5037833", \
            "0.02660353, 0.03446916, 0.04823855, 0.0704449, 0.1392768, 0.2585247, 0.503712", \
            "0.03119362, 0.03863621, 0.05151136, 0.0726563, 0.1400664, 0.258763, 0.5037819", \
            "0.03836289, 0.0462072, 0.05874901, 0.07892387, 0.1440045, 0.2603803, 0.5039853", \
            "0.04794909, 0.05673863, 0.06970217, 0.08894109, 0.150605, 0.26423, 0.505557", \
            "0.06027303, 0.07035639, 0.08470912, 0.1040535, 0.1618123, 0.2701858, 0.5082233");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0025681, 0.0065417, 0.01319, 0.033599, 0.067747, 0.1366");
          values ( \
            "0.01316856, 0.01694339, 0.02396089, 0.03525166, 0.06884201, 0.1244124, 0.2360767", \
            "0.01261323, 0.0162395, 0.02308595, 0.03432562, 0.06808762, 0.1238066, 0.2355344", \
            "0.01248667, 0.01605478, 0.02283302, 0.0340229, 0.06778831, 0.1235718, 0.2354211", \
            "0.01244089, 0.01595367, 0.02266379, 0.03379358, 0.06752668, 0.1233536, 0.2352683", \
            "0.01252812, 0.0159882, 0.02263056, 0.03369429, 0.06736549, 0.1232101, 0.2351867", \
            "0.01282658, 0.01623589, 0.02281102, 0.03380465, 0.06738942, 0.1232223, 0.2352443", \
            "0.01384817, 0.01717266, 0.02359076, 0.03433986, 0.06773789, 0.1235281, 0.2355695");
        }
        fall_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0025681, 0.0065417, 0.01319, 0.033599, 0.067747, 0.1366");
          values ( \
            "0.01835357, 0.01541979, 0.009528993, -0.0007632509, -0.03336817, -0.08847698, -0.1998798", \
            "0.017705, 0.01471714, 0.008785942, -0.001499866, -0.03401898, -0.08910482, -0.2006001", \
            "0.01757636, 0.01453078, 0.008553594, -0.001727313, -0.03418293, -0.08919919, -0.2005948", \
            "0.01754725, 0.01442815, 0.008383947, -0.001923027, -0.03432215, -0.08926271, -0.2005242", \
            "0.01766776, 0.01446648, 0.008337218, -0.002019576, -0.03440017, -0.08928654, -0.200523", \
            "0.01802608, 0.01472804, 0.008498678, -0.001932861, -0.03433657, -0.08917796, -0.2003642", \
            "0.01827961, 0.01486782, 0.008537189, -0.001946751, -0.03406117, -0.08882521, -0.1999611");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("usher_delay_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "0.04889256, 0.07084456, 0.1097639, 0.1749879, 0.3064848, 0.5715164, 1.105292", \
            "0.06659972, 0.08852057, 0.1275434, 0.1928912, 0.3244997, 0.5893327, 1.122185", \
            "0.08574865, 0.1078787, 0.1469379, 0.2123073, 0.3439764, 0.6090355, 1.142318", \
            "0.1168767, 0.1425485, 0.1827987, 0.248281, 0.3800263, 0.645131, 1.178898", \
            "0.1642808, 0.1984474, 0.2483235, 0.3189786, 0.4512598, 0.7166327, 1.250546", \
            "0.2068456, 0.2514641, 0.3132028, 0.3959314, 0.5354059, 0.8014188, 1.335664", \
            "0.2583683, 0.3187503, 0.3993686, 0.5014985, 0.6635657, 0.9370343, 1.472174", \
            "0.3171878, 0.4005632, 0.5093395, 0.6420395, 0.8407546, 1.150477, 1.690851");
        }
        rise_transition ("usher_delay_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "0.03673318, 0.06549602, 0.1192724, 0.2096268, 0.3906062, 0.7541186, 1.485857", \
            "0.03675956, 0.06553067, 0.1193305, 0.2096652, 0.3906158, 0.7541335, 1.485896", \
            "0.03772303, 0.06584485, 0.1193764, 0.2096596, 0.3906087, 0.7541156, 1.485898", \
            "0.04513718, 0.07123214, 0.1217572, 0.2098398, 0.3906021, 0.754132, 1.485885", \
            "0.06182222, 0.09100023, 0.1390675, 0.2195865, 0.3921438, 0.7541231, 1.4859", \
            "0.08249555, 0.1152139, 0.1667123, 0.2436053, 0.4047333, 0.7548677, 1.485898", \
            "0.1149048, 0.1532515, 0.2103379, 0.291505, 0.4418705, 0.7702637, 1.485882", \
            "0.164299, 0.2109946, 0.2773294, 0.3664122, 0.521929, 0.8227482, 1.499901");
        }
        cell_fall ("usher_delay_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "0.08752409, 0.09872699, 0.1158802, 0.1412511, 0.1884127, 0.2800675, 0.4628309", \
            "0.1020634, 0.1132813, 0.1304604, 0.1558777, 0.2030896, 0.2945184, 0.4767805", \
            "0.1221449, 0.1333641, 0.150551, 0.1759843, 0.2232467, 0.3148713, 0.4980128", \
            "0.162961, 0.1743379, 0.1916079, 0.2170869, 0.2643954, 0.356073, 0.5388641", \
            "0.2288374, 0.2418817, 0.2603896, 0.2867457, 0.3346961, 0.4266109, 0.6095924", \
            "0.2896021, 0.3046106, 0.3248223, 0.3523505, 0.4012311, 0.4937977, 0.676916", \
            "0.3684856, 0.3861454, 0.4091239, 0.4387517, 0.4892535, 0.5825973, 0.766161", \
            "0.4724015, 0.4933237, 0.5200422, 0.5530892, 0.6064019, 0.7013149, 0.8851335");
        }
        fall_transition ("usher_delay_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "0.01856263, 0.02970493, 0.04830809, 0.07782968, 0.1365487, 0.2560985, 0.4993242", \
            "0.01855662, 0.02970529, 0.04830839, 0.07783329, 0.136554, 0.2561384, 0.4994016", \
            "0.01855644, 0.02971121, 0.04831256, 0.07783864, 0.1365368, 0.2560939, 0.4994114", \
            "0.01914543, 0.03007189, 0.04850913, 0.07793773, 0.1366028, 0.2561373, 0.4994413", \
            "0.02340473, 0.03383885, 0.05144372, 0.08003967, 0.1377282, 0.2565029, 0.4994345", \
            "0.02823835, 0.03852802, 0.05545721, 0.08304544, 0.139746, 0.2575957, 0.4997972", \
            "0.03495903, 0.04543279, 0.06202212, 0.08846462, 0.1431665, 0.2593158, 0.500515", \
            "0.04369076, 0.05461094, 0.07142299, 0.09712957, 0.1494044, 0.2622491, 0.5014684");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "A";
        rise_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "0.0284042, 0.03282795, 0.0409009, 0.05440632, 0.08163528, 0.1364124, 0.2468433", \
            "0.02793781, 0.03236978, 0.04045653, 0.05396896, 0.08117614, 0.1359479, 0.2461922", \
            "0.02781853, 0.03225128, 0.04033736, 0.05385436, 0.08107617, 0.1359001, 0.2461632", \
            "0.02777841, 0.03221161, 0.04030118, 0.05381626, 0.08103757, 0.1358571, 0.2462402", \
            "0.02785958, 0.03229311, 0.04038227, 0.05389803, 0.08112119, 0.1359498, 0.2463845", \
            "0.02803506, 0.03246727, 0.04055585, 0.05407185, 0.08129487, 0.1361229, 0.2465525", \
            "0.02838334, 0.03281339, 0.04090159, 0.0544173, 0.08164008, 0.1364682, 0.2468983", \
            "0.02902679, 0.03345294, 0.04153917, 0.05505397, 0.08227594, 0.1371041, 0.2475346");
        }
        fall_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "-0.005270042, -0.005257308, -0.005261429, -0.005281032, -0.005377747, -0.005245605, -0.005331444", \
            "-0.005805105, -0.005757759, -0.005715712, -0.005685096, -0.005662212, -0.00564741, -0.005707175", \
            "-0.006109159, -0.006047647, -0.005981389, -0.005930337, -0.005891977, -0.005857294, -0.005855156", \
            "-0.006393883, -0.006333572, -0.00625679, -0.006181716, -0.006110922, -0.00605709, -0.006015298", \
            "-0.00653627, -0.0064908, -0.006423771, -0.006343313, -0.006248894, -0.006163915, -0.006101082", \
            "-0.006480208, -0.006446032, -0.006393024, -0.0063227, -0.006226426, -0.0061244, -0.006040273", \
            "-0.006220341, -0.006197117, -0.006159075, -0.006104861, -0.006020657, -0.005913857, -0.005810521", \
            "-0.005621501, -0.005609165, -0.005586296, -0.005549882, -0.005486332, -0.005391318, -0.005280538");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "!A";
        rise_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "-0.005136126, -0.005607641, -0.006100085, -0.00647991, -0.006822919, -0.006868829, -0.007018422", \
            "-0.005538358, -0.005987304, -0.006448206, -0.006817748, -0.007109409, -0.007291544, -0.007420772", \
            "-0.005811067, -0.006217456, -0.00663467, -0.006986046, -0.00728552, -0.007479244, -0.007627759", \
            "-0.006049104, -0.006416215, -0.006793524, -0.007116464, -0.00740699, -0.007618321, -0.007744592", \
            "-0.006155493, -0.006490206, -0.006831089, -0.007125414, -0.007402487, -0.007622364, -0.007766899", \
            "-0.006089969, -0.006406268, -0.006725908, -0.007001574, -0.007266218, -0.007487166, -0.007642792", \
            "-0.005835013, -0.006134981, -0.006435628, -0.006693605, -0.006943886, -0.007161952, -0.007327061", \
            "-0.005258943, -0.005544354, -0.005828155, -0.006069642, -0.006304371, -0.006515973, -0.006688587");
        }
        fall_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0032348, 0.008228, 0.016572, 0.033378, 0.067226, 0.1354");
          values ( \
            "0.02796076, 0.02352538, 0.0154247, 0.001901498, -0.02532181, -0.08021832, -0.190649", \
            "0.02749264, 0.0230658, 0.01497975, 0.00146607, -0.02576656, -0.08063978, -0.1911872", \
            "0.02737359, 0.02294748, 0.01486073, 0.001351546, -0.02586844, -0.08069892, -0.1911746", \
            "0.0273328, 0.02290696, 0.01482392, 0.001313706, -0.02590837, -0.08078244, -0.1914223", \
            "0.02740972, 0.02298403, 0.01490057, 0.001390612, -0.02582854, -0.08065259, -0.1910554", \
            "0.02757432, 0.02314975, 0.01506752, 0.001558034, -0.02566114, -0.08048818, -0.1909175", \
            "0.02790754, 0.02222529, 0.01440087, 0.001559199, -0.02532618, -0.08015475, -0.1905836", \
            "0.02602142, 0.02164927, 0.01369151, 0.0005386471, -0.02550525, -0.07953491, -0.1899666");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        /* r_pull_ohm : 10000 */
        cell_rise ("usher_delay_10x10") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.40191, 0.57975, 0.809815, 1.03988, 1.5");
          index_2 ("0.0005, 0.0012737, 0.0032444, 0.0082644, 0.021052, 0.0373385, 0.053625, 0.0743688, 0.0951125, 0.1366");
          values ( \
            "0.0366777, 0.03814068, 0.04152875, 0.04908202, 0.06579748, 0.08607228, 0.1062637, 0.1319535, 0.1576207, 0.2089126", \
            "0.03950327, 0.04098396, 0.04441831, 0.05186981, 0.06836253, 0.08928534, 0.1092672, 0.1354768, 0.1608707, 0.2122177", \
            "0.04662863, 0.04808082, 0.05151173, 0.05915396, 0.07611424, 0.09566206, 0.1147459, 0.1403046, 0.1661051, 0.2179834", \
            "0.06037548, 0.06169357, 0.06495972, 0.07274225, 0.08997893, 0.1100841, 0.1295791, 0.1538717, 0.1769543, 0.2286249", \
            "0.07844146, 0.07973431, 0.08278093, 0.08980131, 0.1071342, 0.128066, 0.148117, 0.1728774, 0.1994024, 0.2462442", \
            "0.0884471, 0.08985165, 0.09313669, 0.1003647, 0.116702, 0.1375688, 0.1579619, 0.1832659, 0.2082728, 0.2593747", \
            "0.09190755, 0.09340402, 0.09689502, 0.1045256, 0.1208463, 0.1409483, 0.1613409, 0.1868506, 0.2118565, 0.2616532", \
            "0.09111658, 0.09269705, 0.09639246, 0.1045036, 0.1213352, 0.1408659, 0.1607503, 0.1862967, 0.2115496, 0.2616534", \
            "0.08660455, 0.08824571, 0.09211237, 0.1006381, 0.1181059, 0.1375371, 0.1569108, 0.1821313, 0.2074194, 0.2575235", \
            "0.07066809, 0.07240229, 0.07653664, 0.08568126, 0.1044081, 0.1243381, 0.1432049, 0.1676001, 0.1924754, 0.242571");
        }
        cell_fall ("usher_delay_10x10") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.40191, 0.57975, 0.809815, 1.03988, 1.5");
          index_2 ("0.0005, 0.0012737, 0.0032444, 0.0082644, 0.021052, 0.0373385, 0.053625, 0.0743688, 0.0951125, 0.1366");
          values ( \
            "0.02413038, 0.02650451, 0.03175019, 0.04335618, 0.07046501, 0.1030939, 0.1351922, 0.1757725, 0.2161731, 0.2966972", \
            "0.02085315, 0.02322729, 0.0285439, 0.04010018, 0.06760094, 0.1003004, 0.1324219, 0.1727768, 0.2131584, 0.2936402", \
            "0.01176129, 0.01433557, 0.02005416, 0.03209148, 0.05861629, 0.09222256, 0.1249599, 0.1654235, 0.2059868, 0.2863142", \
            "-0.01377784, -0.01067206, -0.003866289, 0.01005157, 0.03863286, 0.07086549, 0.103433, 0.1449207, 0.1864507, 0.2664155", \
            "-0.08522004, -0.08085226, -0.07114727, -0.05173782, -0.01598236, 0.02026006, 0.05326847, 0.09355746, 0.1338553, 0.2154492", \
            "-0.1818969, -0.1766889, -0.1646767, -0.1397825, -0.09408413, -0.05047706, -0.01346511, 0.02954024, 0.07053119, 0.1504327", \
            "-0.279792, -0.2741651, -0.2608582, -0.2321893, -0.1782314, -0.1271944, -0.08506202, -0.03779552, 0.005683569, 0.08759995", \
            "-0.4069795, -0.4010621, -0.3867972, -0.3548794, -0.2924232, -0.232854, -0.1841244, -0.1306461, -0.08263063, 0.00443001", \
            "-0.5344114, -0.528324, -0.5134841, -0.479435, -0.4103755, -0.3433785, -0.2886776, -0.2290192, -0.1761545, -0.08231427", \
            "-0.7895699, -0.7832841, -0.7677807, -0.7311604, -0.6527605, -0.5737948, -0.5086733, -0.437827, -0.3757779, -0.2674841");
        }
        rise_transition ("scalar") {
          values ("0.06022508");
        }
        fall_transition ("scalar") {
          values ("0.05086262");
        }
      }
    }
  }
}
