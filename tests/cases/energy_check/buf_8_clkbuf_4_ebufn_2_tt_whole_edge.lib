/* sky130_fd_sc_hd__buf_8, clkbuf_4 and ebufn_2, cut with the header from the library that `usher-wave lib
   cells.txt --corner tt -o build/` writes with each edge's window running until the supply current settles
   and the disables taking no load share. */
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
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    cell_leakage_power : 0.01604656;
    leakage_power () {
      value : 0.02230368;
      when : "!A";
    }
    leakage_power () {
      value : 0.009789433;
      when : "A";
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
      capacitance : 0.007342428;
      rise_capacitance : 0.007342983;
      fall_capacitance : 0.007341874;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 1.134;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("usher_delay_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.05374894, 0.06126391, 0.07938563, 0.1165896, 0.1692982, 0.2687413, 0.4575977, 1.103827", \
            "0.07722586, 0.08465365, 0.1025606, 0.1396533, 0.192526, 0.2922187, 0.4811568, 1.126944", \
            "0.09132902, 0.09888156, 0.1167609, 0.153759, 0.2066295, 0.3063984, 0.4953979, 1.1413", \
            "0.1082728, 0.1162367, 0.1345398, 0.1716274, 0.2244142, 0.3242044, 0.5133571, 1.159525", \
            "0.1275484, 0.1362904, 0.1552528, 0.1924504, 0.2453574, 0.3450653, 0.5342187, 1.180719", \
            "0.1478068, 0.1579116, 0.1782168, 0.2157292, 0.2684291, 0.3682908, 0.5574112, 1.204305", \
            "0.1663414, 0.1783577, 0.2012251, 0.2397122, 0.2922402, 0.3918001, 0.5810788, 1.228102", \
            "0.1781574, 0.1925635, 0.2194653, 0.2604557, 0.3130491, 0.4121925, 0.6011293, 1.248211", \
            "0.179014, 0.1947741, 0.2242003, 0.2674063, 0.3203072, 0.4192065, 0.6079067, 1.254747");
        }
        rise_transition ("usher_delay_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.01558727, 0.02306284, 0.04454072, 0.09453989, 0.1684976, 0.309618, 0.578308, 1.499073", \
            "0.01565536, 0.02314192, 0.04460061, 0.09455361, 0.1684984, 0.3096154, 0.5783064, 1.499128", \
            "0.01669403, 0.02387642, 0.04488556, 0.09460669, 0.1685041, 0.3096201, 0.5783237, 1.499126", \
            "0.01880165, 0.02572167, 0.04617802, 0.09508627, 0.1686043, 0.3096241, 0.5783126, 1.499115", \
            "0.02220729, 0.02872494, 0.04807466, 0.09611201, 0.1691613, 0.3098525, 0.5783236, 1.499119", \
            "0.02717512, 0.03357678, 0.0514998, 0.09755673, 0.1699436, 0.3103713, 0.5786332, 1.499121", \
            "0.03383825, 0.04076032, 0.05750914, 0.1004982, 0.1711203, 0.3110011, 0.579176, 1.499236", \
            "0.04251967, 0.0505071, 0.06733529, 0.106408, 0.1737536, 0.3118402, 0.5798241, 1.499745", \
            "0.04775801, 0.05647635, 0.07395756, 0.111142, 0.176103, 0.3126151, 0.5801104, 1.500028");
        }
        cell_fall ("usher_delay_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.08397923, 0.09085077, 0.1044947, 0.1262779, 0.1522546, 0.1971166, 0.280007, 0.5621031", \
            "0.1109645, 0.1178064, 0.1314093, 0.1532257, 0.179298, 0.2243569, 0.307158, 0.5882429", \
            "0.1300984, 0.1369191, 0.1504855, 0.1722997, 0.198396, 0.2434786, 0.3262997, 0.6083603", \
            "0.1610747, 0.1678883, 0.1814507, 0.2032999, 0.2294462, 0.2745829, 0.3574644, 0.6395063", \
            "0.2054735, 0.213145, 0.2278496, 0.2505055, 0.27694, 0.3221915, 0.4050828, 0.6869602", \
            "0.2639879, 0.2729126, 0.2898132, 0.3145884, 0.3423342, 0.3885225, 0.4715433, 0.7536142", \
            "0.3409249, 0.3513727, 0.3711995, 0.3994191, 0.4291885, 0.4766587, 0.5603957, 0.8425174", \
            "0.4425382, 0.4547236, 0.4780752, 0.5110798, 0.5443674, 0.5942554, 0.6787817, 0.961206", \
            "0.5054906, 0.5186035, 0.5439089, 0.5797201, 0.6154138, 0.6671979, 0.7524974, 1.034533");
        }
        fall_transition ("usher_delay_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.01740889, 0.02152612, 0.03102211, 0.05026354, 0.07778581, 0.131566, 0.2375039, 0.6074359", \
            "0.01741133, 0.02154137, 0.0310642, 0.05029595, 0.07779841, 0.1315586, 0.2374869, 0.6075786", \
            "0.01742847, 0.02158022, 0.03112743, 0.05034276, 0.07782011, 0.1315964, 0.2375318, 0.6075711", \
            "0.01788662, 0.02197011, 0.03142447, 0.05052704, 0.07793263, 0.13162, 0.2375313, 0.6075916", \
            "0.02180879, 0.02583427, 0.03466672, 0.05259631, 0.07912167, 0.1321242, 0.2376534, 0.6076077", \
            "0.02741228, 0.03189639, 0.04097076, 0.05812715, 0.0835674, 0.1348975, 0.2387101, 0.6076216", \
            "0.0349502, 0.04005874, 0.05007286, 0.06683385, 0.09062823, 0.1397853, 0.2415919, 0.6081878", \
            "0.04482487, 0.0506367, 0.06212464, 0.07975642, 0.1021701, 0.1479014, 0.245877, 0.6097805", \
            "0.05077244, 0.05693541, 0.06928102, 0.08781791, 0.1099889, 0.1538894, 0.2490782, 0.6108184");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("usher_power_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.04435978, 0.05529073, 0.08537149, 0.1503981, 0.2431215, 0.4182534, 0.7508226, 1.888792", \
            "0.04280509, 0.05352529, 0.08313723, 0.1479355, 0.2409598, 0.4164764, 0.7491669, 1.887", \
            "0.0422048, 0.05276363, 0.08214805, 0.1467959, 0.2398476, 0.415523, 0.7483651, 1.886402", \
            "0.04174938, 0.05215022, 0.08129969, 0.145757, 0.2387728, 0.4145567, 0.7476422, 1.886036", \
            "0.04158593, 0.05182944, 0.0807353, 0.1449709, 0.2378973, 0.4137147, 0.7469438, 1.885748", \
            "0.04189323, 0.05197818, 0.08062801, 0.1446154, 0.2374085, 0.4131948, 0.7465242, 1.885821", \
            "0.04294178, 0.05286349, 0.0812366, 0.1449481, 0.2375718, 0.413263, 0.7466278, 1.88625", \
            "0.0452344, 0.05496301, 0.08304578, 0.1464324, 0.2388344, 0.4143817, 0.7477084, 1.887385", \
            "0.04711209, 0.05671502, 0.08463568, 0.1478492, 0.2401419, 0.4155682, 0.748844, 1.888409");
        }
        fall_power ("usher_power_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.06655089, 0.05775288, 0.03203292, -0.02855671, -0.1190397, -0.2927834, -0.6242489, -1.761734", \
            "0.06455425, 0.05569308, 0.02980026, -0.0307969, -0.1212057, -0.2948057, -0.6263459, -1.76462", \
            "0.06415761, 0.05519572, 0.02911287, -0.03153635, -0.1218594, -0.2953577, -0.6268923, -1.76559", \
            "0.06380236, 0.05466938, 0.0283391, -0.03236448, -0.1225714, -0.2958889, -0.6272556, -1.765522", \
            "0.0638437, 0.05448652, 0.02785405, -0.03300867, -0.1231519, -0.2962819, -0.6273509, -1.763738", \
            "0.0644614, 0.05483049, 0.02783667, -0.03327341, -0.1234322, -0.296449, -0.6273848, -1.763949", \
            "0.06599343, 0.05600835, 0.02857405, -0.03287025, -0.1231359, -0.2961026, -0.6268931, -1.763437", \
            "0.06898282, 0.05853352, 0.03053203, -0.03134679, -0.1218064, -0.2948336, -0.6255115, -1.761838", \
            "0.07127093, 0.06054534, 0.03219192, -0.02995153, -0.1205424, -0.2936334, -0.6242803, -1.760511");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072;
    cell_leakage_power : 0.006920553;
    leakage_power () {
      value : 0.01089853;
      when : "!A";
    }
    leakage_power () {
      value : 0.002942581;
      when : "A";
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
      capacitance : 0.002309782;
      rise_capacitance : 0.002309995;
      fall_capacitance : 0.002309569;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.5667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.0855404, 0.09613497, 0.1168033, 0.1716664, 0.2317804, 0.421182, 1.141146", \
            "0.1350291, 0.145578, 0.1661364, 0.2209859, 0.2812249, 0.4707159, 1.189695", \
            "0.1622059, 0.1735332, 0.1947068, 0.2496883, 0.309904, 0.4994937, 1.21951", \
            "0.1941362, 0.2070174, 0.2296997, 0.2857337, 0.3460249, 0.5355361, 1.255647", \
            "0.2299464, 0.2450578, 0.2703964, 0.3281292, 0.3885439, 0.5781381, 1.298419", \
            "0.2674871, 0.2853894, 0.3148612, 0.3759849, 0.4366871, 0.6260332, 1.346701", \
            "0.3023757, 0.3235283, 0.3585108, 0.4260399, 0.4877554, 0.6765885, 1.396605");
        }
        rise_transition ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.02182679, 0.03043815, 0.05134884, 0.1211171, 0.2046128, 0.4732627, 1.499013", \
            "0.02219375, 0.03073293, 0.05157556, 0.1211862, 0.2046309, 0.4732729, 1.499151", \
            "0.02559747, 0.03353388, 0.05329875, 0.1216314, 0.2047533, 0.4732775, 1.499063", \
            "0.03089516, 0.0386376, 0.05734112, 0.1236019, 0.2056224, 0.4733373, 1.499149", \
            "0.03803095, 0.04625159, 0.0639156, 0.1268642, 0.2074777, 0.4739422, 1.499104", \
            "0.04724925, 0.05664701, 0.07427093, 0.1326971, 0.2104194, 0.4749614, 1.499377", \
            "0.05901363, 0.07015955, 0.08934736, 0.1432905, 0.2163198, 0.4763698, 1.500036");
        }
        cell_fall ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.1082952, 0.1188826, 0.1380717, 0.1823589, 0.2261707, 0.3591055, 0.8612023", \
            "0.1688612, 0.1794194, 0.1985444, 0.2429606, 0.2869403, 0.4198384, 0.9220934", \
            "0.2082124, 0.2187437, 0.237834, 0.2822649, 0.3262931, 0.4593211, 0.9614606", \
            "0.2654625, 0.2771084, 0.2973586, 0.3425422, 0.3866906, 0.5197543, 1.021318", \
            "0.3408187, 0.3543384, 0.3773045, 0.4254301, 0.4706002, 0.6039785, 1.10624", \
            "0.4392695, 0.4551054, 0.481935, 0.534974, 0.5817835, 0.7162057, 1.218328", \
            "0.5677702, 0.5862699, 0.6179242, 0.6787213, 0.7286199, 0.8645825, 1.366712");
        }
        fall_transition ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.02300945, 0.02980875, 0.04422325, 0.08774829, 0.1390494, 0.3088005, 0.9695273", \
            "0.02302279, 0.02984937, 0.04433236, 0.08782673, 0.1390735, 0.3088413, 0.969811", \
            "0.02340707, 0.03020012, 0.04460739, 0.08795514, 0.1391318, 0.3088223, 0.9696471", \
            "0.027949, 0.03452018, 0.04794965, 0.08950117, 0.1398661, 0.3089781, 0.9698241", \
            "0.03485014, 0.04210053, 0.05551301, 0.09513101, 0.1437113, 0.3100381, 0.9698272", \
            "0.04416141, 0.05247835, 0.06688348, 0.1043756, 0.1504324, 0.3130905, 0.9699939", \
            "0.05647101, 0.06606026, 0.08248166, 0.1193898, 0.162011, 0.3179273, 0.9713088");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.02130837, 0.02715382, 0.04188648, 0.08822627, 0.1409333, 0.3076461, 0.9415348", \
            "0.02062931, 0.02638282, 0.04094148, 0.08717693, 0.140002, 0.306809, 0.9406877", \
            "0.02051038, 0.02619006, 0.04065166, 0.08680312, 0.1396349, 0.3065136, 0.9406153", \
            "0.0205067, 0.02611044, 0.04046739, 0.08651025, 0.1393265, 0.3062683, 0.940559", \
            "0.02068599, 0.02620634, 0.0404466, 0.08635952, 0.1391364, 0.3060989, 0.9405887", \
            "0.02115756, 0.02657438, 0.04068027, 0.08643884, 0.139155, 0.3060987, 0.9407646", \
            "0.02212057, 0.02738793, 0.04134106, 0.08690233, 0.1395287, 0.3064158, 0.9409115");
        }
        fall_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.02514307, 0.02009549, 0.006963566, -0.03707955, -0.08894329, -0.2547821, -0.8882207", \
            "0.02452095, 0.01942273, 0.006159139, -0.03795584, -0.08974114, -0.255502, -0.8900174", \
            "0.02438443, 0.01920632, 0.005833751, -0.0383359, -0.09007315, -0.2556975, -0.8894246", \
            "0.02439213, 0.01910746, 0.005594064, -0.03867325, -0.09038175, -0.2558513, -0.8885781", \
            "0.02461754, 0.01920149, 0.005528996, -0.03889005, -0.09060705, -0.2560122, -0.888857", \
            "0.0251919, 0.019601, 0.005736768, -0.03888122, -0.0906452, -0.2560096, -0.8888863", \
            "0.02633107, 0.02049743, 0.006384393, -0.03848736, -0.09034723, -0.2557181, -0.8884748");
        }
      }
    }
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
      capacitance : 0.002004531;
      rise_capacitance : 0.002004686;
      fall_capacitance : 0.002004375;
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
      capacitance : 0.004173182;
      rise_capacitance : 0.004184902;
      fall_capacitance : 0.004161462;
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
      max_capacitance : 0.1401746;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("usher_delay_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.007938308, 0.01191191, 0.01856021, 0.03896921, 0.07311721, 0.1419702");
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
          index_2 ("0.005870208, 0.007938308, 0.01191191, 0.01856021, 0.03896921, 0.07311721, 0.1419702");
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
          index_2 ("0.005274585, 0.007342685, 0.01131628, 0.01796459, 0.03837358, 0.07252158, 0.1413746");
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
          index_2 ("0.005274585, 0.007342685, 0.01131628, 0.01796459, 0.03837358, 0.07252158, 0.1413746");
          values ( \
            "0.02607613, 0.03393055, 0.0477685, 0.07013074, 0.1391781, 0.2584893, 0.5036708", \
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
          index_2 ("0.005870208, 0.007938308, 0.01191191, 0.01856021, 0.03896921, 0.07311721, 0.1419702");
          values ( \
            "0.004468827, 0.008243653, 0.01526116, 0.02655192, 0.06014227, 0.1157126, 0.2273769", \
            "0.003913491, 0.007539766, 0.01438622, 0.02562588, 0.05938789, 0.1151068, 0.2268346", \
            "0.003786929, 0.007355046, 0.01413328, 0.02532316, 0.05908857, 0.1148721, 0.2267214", \
            "0.00374115, 0.007253929, 0.01396405, 0.02509384, 0.05882695, 0.1146538, 0.2265685", \
            "0.003828382, 0.007288467, 0.01393082, 0.02499456, 0.05866575, 0.1145103, 0.2264869", \
            "0.00412684, 0.007536155, 0.01411128, 0.02510491, 0.05868968, 0.1145226, 0.2265446", \
            "0.004774646, 0.008131522, 0.01463762, 0.02555739, 0.05903815, 0.1148283, 0.2268698");
        }
        fall_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.007938308, 0.01191191, 0.01856021, 0.03896921, 0.07311721, 0.1419702");
          values ( \
            "0.009654008, 0.006720058, 0.0008292557, -0.009462988, -0.0420679, -0.09717672, -0.2085796", \
            "0.009015036, 0.006026823, 9.376981e-05, -0.0101964, -0.04271872, -0.09780456, -0.2092999", \
            "0.008886428, 0.005840473, -0.0001386955, -0.01042384, -0.04288266, -0.09789893, -0.2092945", \
            "0.008857664, 0.005737877, -0.000308156, -0.01061924, -0.04302189, -0.09796245, -0.2092239", \
            "0.008979218, 0.005776916, -0.0003544865, -0.01071541, -0.0430999, -0.09798628, -0.2092227", \
            "0.009338578, 0.006039399, -0.0001919563, -0.0106269, -0.04303631, -0.09787769, -0.2090639", \
            "0.01007889, 0.006658254, 0.0003081589, -0.01022253, -0.04270642, -0.09752494, -0.2086608");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("usher_delay_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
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
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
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
          index_2 ("0.005274585, 0.008009385, 0.01300259, 0.02134659, 0.03815259, 0.07200059, 0.1401746");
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
          index_2 ("0.005274585, 0.008009385, 0.01300259, 0.02134659, 0.03815259, 0.07200059, 0.1401746");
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
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
          values ( \
            "0.01970446, 0.02412821, 0.03220116, 0.04570659, 0.07293555, 0.1277126, 0.2381435", \
            "0.01923808, 0.02367005, 0.03175679, 0.04526922, 0.0724764, 0.1272482, 0.2374925", \
            "0.01911879, 0.02355155, 0.03163762, 0.04515462, 0.07237643, 0.1272003, 0.2374635", \
            "0.01907868, 0.02351187, 0.03160144, 0.04511652, 0.07233783, 0.1271574, 0.2375404", \
            "0.01915985, 0.02359337, 0.03168253, 0.04519829, 0.07242145, 0.1272501, 0.2376847", \
            "0.01933582, 0.02376753, 0.03185611, 0.04537211, 0.07259513, 0.1274232, 0.2378528", \
            "0.01968484, 0.02411366, 0.03220185, 0.04571756, 0.07294035, 0.1277684, 0.2381985", \
            "0.02032895, 0.02475336, 0.03283943, 0.04635423, 0.0735762, 0.1284043, 0.2388348");
        }
        fall_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
          values ( \
            "-0.00521485, -0.004984065, -0.004774312, -0.00462772, -0.004601422, -0.004406657, -0.004441476", \
            "-0.005767555, -0.00556294, -0.005355376, -0.005190744, -0.005056226, -0.004960316, -0.00494338", \
            "-0.006080283, -0.005890353, -0.005674986, -0.005492125, -0.005338805, -0.005224731, -0.005166288", \
            "-0.006373691, -0.006218163, -0.006016634, -0.005814902, -0.00561888, -0.005468766, -0.005367007", \
            "-0.006522879, -0.006412571, -0.006253038, -0.006063802, -0.005841193, -0.005639769, -0.005493978", \
            "-0.006469862, -0.006385866, -0.0062609, -0.006100782, -0.005885259, -0.00565792, -0.005472962", \
            "-0.006211701, -0.00614845, -0.006054681, -0.005930416, -0.005745467, -0.005515335, -0.005295799", \
            "-0.005613041, -0.005564591, -0.005496913, -0.005407293, -0.005265743, -0.005063197, -0.004830768");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "!A";
        rise_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
          values ( \
            "-0.005064531, -0.00524348, -0.005448109, -0.005618399, -0.005810032, -0.005763582, -0.005881194", \
            "-0.005469528, -0.005637983, -0.005811884, -0.005955646, -0.006077489, -0.006168378, -0.00630067", \
            "-0.005748758, -0.005901509, -0.006052509, -0.006179223, -0.006290426, -0.006361384, -0.006444073", \
            "-0.005992896, -0.006132048, -0.006267771, -0.006377052, -0.00647116, -0.006538905, -0.006574616", \
            "-0.006104387, -0.00623319, -0.006356421, -0.006453585, -0.00653622, -0.006596916, -0.006634646", \
            "-0.006041787, -0.006164935, -0.006281613, -0.006372467, -0.006448834, -0.00650474, -0.006540111", \
            "-0.005789444, -0.005907674, -0.006018833, -0.006104512, -0.006175631, -0.006227281, -0.00626042", \
            "-0.005215736, -0.005329688, -0.00543628, -0.005517589, -0.005584184, -0.005632433, -0.005664789");
        }
        fall_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
          values ( \
            "0.01926102, 0.01482565, 0.006724966, -0.006798239, -0.03402155, -0.08891805, -0.1993487", \
            "0.01879929, 0.01437012, 0.006280581, -0.007233667, -0.0344663, -0.08933952, -0.1998869", \
            "0.01868148, 0.01425519, 0.006164719, -0.007348191, -0.03456818, -0.08939865, -0.1998744", \
            "0.01864077, 0.0142142, 0.006128033, -0.007386031, -0.03460811, -0.08948218, -0.2001221", \
            "0.01871925, 0.01429241, 0.006206087, -0.007308591, -0.03452828, -0.08935233, -0.1997551", \
            "0.01888964, 0.01446175, 0.006374619, -0.007140672, -0.03436087, -0.08918792, -0.1996173", \
            "0.01922653, 0.01479805, 0.006710506, -0.006805566, -0.03402592, -0.08885449, -0.1992833", \
            "0.01984633, 0.01541743, 0.007329581, -0.006186621, -0.03341164, -0.08823464, -0.1986664");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        /* r_pull_ohm : 10000 */
        cell_rise ("usher_delay_10x10") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.40191, 0.57975, 0.809815, 1.03988, 1.5");
          index_2 ("0.005870208, 0.006643908, 0.008614608, 0.01363461, 0.02642221, 0.04270871, 0.05899521, 0.07973901, 0.1004827, 0.1419702");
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
          index_2 ("0.005274585, 0.006048285, 0.008018985, 0.01303899, 0.02582659, 0.04211309, 0.05839959, 0.07914339, 0.09988709, 0.1413746");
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
