/* sky130_fd_sc_hd__buf_8, clkbuf_4 and ebufn_2, cut with the header from lib/tt/usher_wave__tt.lib of commit
   170ad7e, whose edge windows end when the output settles and whose disable entries take a load share. */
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
      capacitance : 0.007338979;
      rise_capacitance : 0.007342963;
      fall_capacitance : 0.007334996;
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
            "0.04158528, 0.05182944, 0.0807353, 0.1449709, 0.2378973, 0.4137147, 0.7469438, 1.885748", \
            "0.04189048, 0.05197818, 0.08062801, 0.1446154, 0.2374085, 0.4131948, 0.7465242, 1.885821", \
            "0.04293644, 0.05286083, 0.08214076, 0.1449481, 0.2375718, 0.413263, 0.7466278, 1.88625", \
            "0.0468274, 0.05654022, 0.08451062, 0.1473799, 0.2389185, 0.4143817, 0.7477084, 1.887385", \
            "0.04885397, 0.05844814, 0.08630351, 0.1491266, 0.2407518, 0.4155682, 0.748844, 1.888409");
        }
        fall_power ("usher_power_9x8") {
          index_1 ("0.005, 0.068284, 0.10984, 0.17667, 0.28418, 0.45711, 0.73528, 1.1827, 1.5");
          index_2 ("0.0005, 0.0065693, 0.023812, 0.062553, 0.11909, 0.22674, 0.43168, 1.134");
          values ( \
            "0.06647193, 0.05767984, 0.03197505, -0.02857768, -0.1190397, -0.2927834, -0.6242489, -1.761734", \
            "0.06444816, 0.05559041, 0.02971008, -0.03084782, -0.1212049, -0.2948057, -0.6263459, -1.76462", \
            "0.06405212, 0.05509304, 0.02902261, -0.03158732, -0.1218584, -0.2953577, -0.6268923, -1.76559", \
            "0.06369663, 0.05456657, 0.02824924, -0.03241536, -0.1225705, -0.2958889, -0.6272556, -1.765522", \
            "0.06373528, 0.05438236, 0.02776341, -0.03306101, -0.1231506, -0.2962819, -0.6273509, -1.763738", \
            "0.06434872, 0.0547227, 0.02774371, -0.0333289, -0.123431, -0.296449, -0.6273848, -1.763949", \
            "0.06587646, 0.05588943, 0.02774939, -0.0333812, -0.123147, -0.2961026, -0.6268931, -1.763437", \
            "0.06647966, 0.05605122, 0.0281107, -0.03359773, -0.1234966, -0.2948449, -0.6255115, -1.761838", \
            "0.06812886, 0.05742102, 0.02911896, -0.03289186, -0.1230902, -0.2948139, -0.6242803, -1.760511");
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
      capacitance : 0.002308597;
      rise_capacitance : 0.002309858;
      fall_capacitance : 0.002307337;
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
            "0.02130778, 0.02715382, 0.04188648, 0.08822627, 0.1409333, 0.3076461, 0.9415348", \
            "0.02062524, 0.02638282, 0.04094148, 0.08717693, 0.140002, 0.306809, 0.9406877", \
            "0.02050538, 0.0261897, 0.04065166, 0.08680312, 0.1396349, 0.3065136, 0.9406153", \
            "0.02050062, 0.02610901, 0.04046739, 0.08651025, 0.1393265, 0.3062683, 0.940559", \
            "0.02067848, 0.02620236, 0.0404466, 0.08635952, 0.1391364, 0.3060989, 0.9405887", \
            "0.02143338, 0.02684584, 0.04092228, 0.08643884, 0.139155, 0.3060987, 0.9407646", \
            "0.02255611, 0.02782272, 0.04176802, 0.08715875, 0.1395287, 0.3064158, 0.9409115");
        }
        fall_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.0005, 0.0038889, 0.012557, 0.040547, 0.07286, 0.1755, 0.5667");
          values ( \
            "0.02511714, 0.02007271, 0.006948134, -0.03707955, -0.08894329, -0.2547821, -0.8882207", \
            "0.02448436, 0.01938754, 0.006130622, -0.03795597, -0.08974114, -0.255502, -0.8900174", \
            "0.02434767, 0.01917133, 0.005805202, -0.03833601, -0.09007315, -0.2556975, -0.8894246", \
            "0.02435453, 0.01907209, 0.005565439, -0.03867345, -0.09038175, -0.2558513, -0.8885781", \
            "0.02457825, 0.01916482, 0.005499599, -0.03889048, -0.09060705, -0.2560122, -0.888857", \
            "0.02482774, 0.01925179, 0.005432395, -0.03889188, -0.0906452, -0.2560096, -0.8888863", \
            "0.02545445, 0.01963105, 0.005546268, -0.03914239, -0.09055773, -0.2557181, -0.8884748");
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
          index_2 ("0.005870208, 0.007938308, 0.01191191, 0.01856021, 0.03896921, 0.07311721, 0.1419702");
          values ( \
            "0.004468827, 0.008243653, 0.01526116, 0.02655192, 0.06014227, 0.1157126, 0.2273769", \
            "0.003913491, 0.007539766, 0.01438622, 0.02562588, 0.05938789, 0.1151068, 0.2268346", \
            "0.003786929, 0.007355046, 0.01413328, 0.02532316, 0.05908857, 0.1148721, 0.2267214", \
            "0.00374115, 0.007253929, 0.01396405, 0.02509384, 0.05882695, 0.1146538, 0.2265685", \
            "0.003828382, 0.007288467, 0.01393082, 0.02499456, 0.05866575, 0.1145103, 0.2264869", \
            "0.00412684, 0.007536155, 0.01411128, 0.02510491, 0.05868968, 0.1145226, 0.2265446", \
            "0.005148432, 0.008472927, 0.01489102, 0.02564013, 0.05903815, 0.1148283, 0.2268698");
        }
        fall_power ("usher_power_7x7") {
          index_1 ("0.005, 0.1393, 0.22407, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.007938308, 0.01191191, 0.01856021, 0.03896921, 0.07311721, 0.1419702");
          values ( \
            "0.009653832, 0.006720058, 0.0008292557, -0.009462988, -0.0420679, -0.09717672, -0.2085796", \
            "0.009005262, 0.006017406, 8.620524e-05, -0.0101996, -0.04271872, -0.09780456, -0.2092999", \
            "0.008876627, 0.005831043, -0.0001461434, -0.01042705, -0.04288266, -0.09789893, -0.2092945", \
            "0.008847517, 0.005728411, -0.0003157903, -0.01062276, -0.04302189, -0.09796245, -0.2092239", \
            "0.008968022, 0.005766745, -0.0003625191, -0.01071931, -0.0430999, -0.09798628, -0.2092227", \
            "0.009326342, 0.006028308, -0.0002010592, -0.0106326, -0.04303631, -0.09787769, -0.2090639", \
            "0.009579872, 0.006168083, -0.0001625476, -0.01064649, -0.0427609, -0.09752494, -0.2086608");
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
            "0.01933532, 0.02376753, 0.03185611, 0.04537211, 0.07259513, 0.1274232, 0.2378528", \
            "0.0196836, 0.02411366, 0.03220185, 0.04571756, 0.07294035, 0.1277684, 0.2381985", \
            "0.02032705, 0.0247532, 0.03283943, 0.04635423, 0.0735762, 0.1284043, 0.2388348");
        }
        fall_power ("usher_power_8x7") {
          index_1 ("0.005, 0.042451, 0.086603, 0.17667, 0.36042, 0.57975, 0.93253, 1.5");
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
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
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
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
          index_2 ("0.005870208, 0.008605008, 0.01359821, 0.02194221, 0.03874821, 0.07259621, 0.1407702");
          values ( \
            "0.01926102, 0.01482565, 0.006724966, -0.006798239, -0.03402155, -0.08891805, -0.1993487", \
            "0.0187929, 0.01436607, 0.006280014, -0.007233667, -0.0344663, -0.08933952, -0.1998869", \
            "0.01867385, 0.01424774, 0.00616099, -0.007348191, -0.03456818, -0.08939865, -0.1998744", \
            "0.01863306, 0.01420722, 0.006124188, -0.007386031, -0.03460811, -0.08948218, -0.2001221", \
            "0.01870999, 0.01428429, 0.006200829, -0.007309125, -0.03452828, -0.08935233, -0.1997551", \
            "0.01887458, 0.01445001, 0.006367779, -0.007141703, -0.03436087, -0.08918792, -0.1996173", \
            "0.0192078, 0.01352556, 0.005701135, -0.007140538, -0.03402592, -0.08885449, -0.1992833", \
            "0.01732168, 0.01294953, 0.00499177, -0.00816109, -0.03420499, -0.08823464, -0.1986664");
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
