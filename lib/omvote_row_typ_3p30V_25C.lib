/* omvote_row_typ_3p30V_25C.lib : written by omvote.char from build/extracted/*.spice */
library (omvote_row_typ_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  default_operating_conditions : omvote_row_typ_3p30V_25C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.8;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (omvote_row_typ_3p30V_25C) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.05, 0.1, 0.2, 0.4, 0.8" \
    );
    index_2 ( \
      "0.002, 0.005, 0.01, 0.02, 0.05" \
    );
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.05, 0.1, 0.2, 0.4, 0.8" \
    );
    index_2 ( \
      "0.002, 0.005, 0.01, 0.02, 0.05" \
    );
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.05, 0.2, 0.8" \
    );
    index_2 ( \
      "0.05, 0.2, 0.8" \
    );
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ( \
      "0.05, 0.2, 0.8" \
    );
  }
  cell (om_tap) {
    area : 13.3056;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_fill_1) {
    area : 2.2176;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_inv_1) {
    area : 6.6528;
    cell_leakage_power : 0.483213;
    leakage_power () {
      when : "!A";
      value : 0.240175;
    }
    leakage_power () {
      when : "A";
      value : 0.726251;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00491714;
      rise_capacitance : 0.00491618;
      fall_capacitance : 0.00491809;
      max_transition : 0.8;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0376309, 0.0506228, 0.0709993, 0.111269, 0.2312", \
            "0.0469693, 0.0649218, 0.0878616, 0.127791, 0.247503", \
            "0.0604339, 0.0838103, 0.114326, 0.162013, 0.281069", \
            "0.0786246, 0.110102, 0.150467, 0.213112, 0.350254", \
            "0.102353, 0.145072, 0.199715, 0.283344, 0.464577" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0286124, 0.0421515, 0.0680955, 0.124717, 0.29478", \
            "0.0404611, 0.0533262, 0.0748842, 0.125788, 0.294784", \
            "0.0557497, 0.0732407, 0.0980596, 0.141199, 0.295708", \
            "0.0823354, 0.105427, 0.13557, 0.185985, 0.320794", \
            "0.125981, 0.15831, 0.198592, 0.260728, 0.407295" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0432866, 0.060076, 0.0876869, 0.142124, 0.303181", \
            "0.0530757, 0.0732942, 0.100912, 0.154599, 0.315286", \
            "0.0656751, 0.0916231, 0.126472, 0.182809, 0.341509", \
            "0.0831898, 0.116577, 0.160988, 0.232522, 0.398734", \
            "0.106149, 0.15033, 0.208175, 0.299502, 0.507431" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0287063, 0.0475123, 0.0824571, 0.153099, 0.365594", \
            "0.0391277, 0.0559021, 0.0858802, 0.153051, 0.365595", \
            "0.0558845, 0.0766766, 0.105677, 0.163659, 0.365577", \
            "0.0824478, 0.109163, 0.145329, 0.205462, 0.382045", \
            "0.126211, 0.162582, 0.20884, 0.282633, 0.459019" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0440863, 0.0445384, 0.0452149, 0.0459089, 0.0465894", \
            "0.0478424, 0.0470345, 0.0466445, 0.0466412, 0.0468765", \
            "0.0567992, 0.0547645, 0.0527611, 0.0508748, 0.0491568", \
            "0.0770966, 0.0734088, 0.0692574, 0.0643282, 0.057882", \
            "0.119872, 0.114553, 0.107815, 0.0985307, 0.0838563" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "-0.0168237, -0.0159851, -0.014918, -0.0137093, -0.012458", \
            "-0.0134448, -0.0138188, -0.013757, -0.0133055, -0.0124422", \
            "-0.00451161, -0.0061467, -0.00775858, -0.00923101, -0.0104142", \
            "0.0159343, 0.0129215, 0.00932692, 0.00479067, -0.00130147", \
            "0.0589562, 0.0546144, 0.0489225, 0.0406359, 0.0264757" \
          );
        }
      }
    }
  }
  cell (om_maj3_1) {
    area : 42.1344;
    cell_leakage_power : 1.54167;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.202106;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.766262;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.941592;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 2.16651;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.824936;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 2.90167;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 2.40796;
    }
    leakage_power () {
      when : "A&B&C";
      value : 2.12231;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0211672;
      rise_capacitance : 0.0211885;
      fall_capacitance : 0.0211459;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0211001;
      rise_capacitance : 0.0211117;
      fall_capacitance : 0.0210885;
      max_transition : 0.8;
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0122046;
      rise_capacitance : 0.0122038;
      fall_capacitance : 0.0122053;
      max_transition : 0.8;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!((A&B)|(A&C)|(B&C))";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0887666, 0.101841, 0.122904, 0.163679, 0.282274", \
            "0.101274, 0.11392, 0.134622, 0.175218, 0.294092", \
            "0.125824, 0.140812, 0.163734, 0.203407, 0.320873", \
            "0.164069, 0.181956, 0.209167, 0.258104, 0.380915", \
            "0.225669, 0.248529, 0.282731, 0.34265, 0.491949" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0840192, 0.100437, 0.127929, 0.182837, 0.346467", \
            "0.0906772, 0.104932, 0.130099, 0.182706, 0.346232", \
            "0.115443, 0.125553, 0.145658, 0.192746, 0.347087", \
            "0.138341, 0.153611, 0.17917, 0.230687, 0.366265", \
            "0.197781, 0.214748, 0.241209, 0.290123, 0.433076" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.123431, 0.13815, 0.161705, 0.206836, 0.335883", \
            "0.131803, 0.146181, 0.169414, 0.214331, 0.34383", \
            "0.15512, 0.169365, 0.191452, 0.235175, 0.363456", \
            "0.192725, 0.210014, 0.236697, 0.285179, 0.412278", \
            "0.249869, 0.2713, 0.304162, 0.363074, 0.513505" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0821725, 0.0991112, 0.127571, 0.184286, 0.353824", \
            "0.0813028, 0.0986302, 0.12719, 0.183851, 0.353639", \
            "0.0907597, 0.105874, 0.131687, 0.185004, 0.353259", \
            "0.120337, 0.137607, 0.164372, 0.212688, 0.363708", \
            "0.173686, 0.192545, 0.224104, 0.280736, 0.42941" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.213661, 0.214973, 0.216907, 0.21914, 0.221894", \
            "0.212687, 0.213497, 0.214823, 0.21677, 0.219899", \
            "0.221059, 0.220471, 0.220191, 0.220142, 0.221175", \
            "0.247903, 0.245582, 0.242607, 0.238601, 0.233191", \
            "0.313478, 0.309188, 0.303043, 0.293438, 0.275988" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "-0.0474732, -0.0453573, -0.0426267, -0.0389423, -0.0339753", \
            "-0.0487664, -0.0474723, -0.045431, -0.0422276, -0.0367616", \
            "-0.0435153, -0.0433047, -0.042788, -0.041437, -0.0378315", \
            "-0.0186964, -0.020136, -0.0219448, -0.0242914, -0.0269172", \
            "0.044547, 0.0413744, 0.03677, 0.0294257, 0.0157209" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0907471, 0.103241, 0.123577, 0.163368, 0.280625", \
            "0.0980985, 0.110507, 0.13074, 0.170529, 0.287971", \
            "0.109645, 0.123792, 0.146109, 0.187115, 0.30334", \
            "0.130348, 0.146614, 0.171601, 0.217063, 0.33988", \
            "0.161808, 0.182011, 0.212694, 0.267062, 0.404462" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0751061, 0.0912137, 0.118411, 0.172559, 0.334956", \
            "0.0799807, 0.0947758, 0.119779, 0.172527, 0.334852", \
            "0.0991651, 0.111792, 0.133992, 0.182006, 0.336094", \
            "0.135035, 0.14807, 0.170043, 0.214963, 0.354641", \
            "0.202458, 0.217395, 0.241, 0.285581, 0.418927" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.107905, 0.12152, 0.143645, 0.186687, 0.312671", \
            "0.113137, 0.126648, 0.148657, 0.191689, 0.317901", \
            "0.127242, 0.141295, 0.163795, 0.205942, 0.330826", \
            "0.150357, 0.166348, 0.191429, 0.237646, 0.363965", \
            "0.185123, 0.204666, 0.234761, 0.289027, 0.429631" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0816634, 0.0987059, 0.127332, 0.184063, 0.353795", \
            "0.082933, 0.099489, 0.127059, 0.183735, 0.353559", \
            "0.0981713, 0.1126, 0.137254, 0.189232, 0.353633", \
            "0.131326, 0.146323, 0.170435, 0.218379, 0.368028", \
            "0.194398, 0.211356, 0.237399, 0.286477, 0.428154" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.232041, 0.232729, 0.233506, 0.234402, 0.235436", \
            "0.230558, 0.230986, 0.231602, 0.23251, 0.233861", \
            "0.238614, 0.237892, 0.2372, 0.236531, 0.236034", \
            "0.268827, 0.266172, 0.262675, 0.257844, 0.250573", \
            "0.343887, 0.339136, 0.332251, 0.321262, 0.300586" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "-0.0506105, -0.050015, -0.0492618, -0.0483053, -0.0469536", \
            "-0.0518339, -0.0514741, -0.0509312, -0.0500457, -0.048422", \
            "-0.0437939, -0.0443736, -0.0450017, -0.0456992, -0.0462122", \
            "-0.0141716, -0.0163285, -0.0192808, -0.0235867, -0.0304564", \
            "0.0588098, 0.0548775, 0.0490598, 0.0395267, 0.0209001" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0748991, 0.0873994, 0.107918, 0.148061, 0.265905", \
            "0.0890977, 0.10118, 0.121176, 0.160887, 0.278564", \
            "0.110601, 0.126091, 0.149678, 0.190093, 0.306292", \
            "0.142893, 0.162139, 0.190967, 0.241746, 0.366789", \
            "0.190044, 0.215332, 0.252822, 0.317243, 0.472725" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0878634, 0.104383, 0.131629, 0.185933, 0.348376", \
            "0.0977025, 0.110765, 0.134453, 0.185831, 0.348389", \
            "0.123238, 0.133717, 0.153412, 0.197947, 0.348711", \
            "0.160375, 0.174381, 0.197548, 0.239972, 0.37195", \
            "0.229197, 0.244544, 0.269296, 0.317057, 0.452265" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.105679, 0.119606, 0.142216, 0.18607, 0.313414", \
            "0.116123, 0.129802, 0.152092, 0.19567, 0.323027", \
            "0.139696, 0.154273, 0.176402, 0.21887, 0.344863", \
            "0.172322, 0.190227, 0.217777, 0.267476, 0.395168", \
            "0.216543, 0.239306, 0.274052, 0.336017, 0.491579" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0810251, 0.0982198, 0.126522, 0.183334, 0.353061", \
            "0.0815073, 0.0978603, 0.126525, 0.183319, 0.353065", \
            "0.0962592, 0.110771, 0.135473, 0.187409, 0.353049", \
            "0.128117, 0.145527, 0.172375, 0.220669, 0.367932", \
            "0.187416, 0.207572, 0.238114, 0.293476, 0.441095" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.140797, 0.142175, 0.143612, 0.145667, 0.148201", \
            "0.142439, 0.142751, 0.143669, 0.145037, 0.147382", \
            "0.152327, 0.151505, 0.15061, 0.149802, 0.149692", \
            "0.178809, 0.176257, 0.173048, 0.168616, 0.162212", \
            "0.238621, 0.23435, 0.228336, 0.219027, 0.202153" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.00243672, 0.00424155, 0.00606028, 0.00887919, 0.0126404", \
            "0.00378769, 0.00451333, 0.00583067, 0.00787127, 0.0115087", \
            "0.0116338, 0.0113823, 0.0112881, 0.0115404, 0.0129557", \
            "0.0358555, 0.0343858, 0.0323295, 0.029466, 0.0251845", \
            "0.0939749, 0.091051, 0.0867934, 0.079881, 0.0662221" \
          );
        }
      }
    }
  }
  cell (om_dfrbp_1) {
    area : 75.3984;
    cell_leakage_power : 4.88631;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 4.24868;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 5.58937;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 4.24882;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 4.96232;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 5.07359;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 5.98932;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 5.70105;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 5.98958;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 3.96972;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 4.2098;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 3.96993;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 4.68357;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00530282;
      rise_capacitance : 0.00530282;
      fall_capacitance : 0.00530282;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          index_2 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.132812, 0.09375, -0.0546875", \
            "0.164063, 0.125, -0.0234375", \
            "0.234375, 0.1875, 0.0390625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          index_2 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.140625, 0.109375, 0.046875", \
            "0.171875, 0.140625, 0.078125", \
            "0.242188, 0.210938, 0.148438" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          index_2 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.015625, 0.0546875, 0.179688", \
            "-0.015625, 0.0234375, 0.148438", \
            "-0.078125, -0.0390625, 0.0859375" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          index_2 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "-0.117188, -0.09375, -0.03125", \
            "-0.148438, -0.125, -0.0625", \
            "-0.21875, -0.195313, -0.125" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00537418;
      rise_capacitance : 0.00537418;
      fall_capacitance : 0.00537418;
      max_transition : 0.8;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.327539, 0.35625, 0.576367" \
          );
        }
        fall_constraint (width_3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.317969, 0.327539, 0.461523" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0115909;
      rise_capacitance : 0.0115909;
      fall_capacitance : 0.0115909;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          index_2 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "-0.046875, -0.0859375, -0.234375", \
            "-0.0078125, -0.0546875, -0.195313", \
            "0.125, 0.078125, -0.0625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          index_2 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.226562, 0.273438, 0.40625", \
            "0.203125, 0.242188, 0.375", \
            "0.109375, 0.148438, 0.273438" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.155273, 0.212695, 0.34668" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.525746, 0.545918, 0.574251, 0.622773, 0.749293", \
            "0.538365, 0.558515, 0.586836, 0.635354, 0.761877", \
            "0.566518, 0.58671, 0.615071, 0.663584, 0.790098", \
            "0.621786, 0.641964, 0.670315, 0.718813, 0.845324", \
            "0.706976, 0.72711, 0.755427, 0.803894, 0.930339" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.05239, 0.069834, 0.0964816, 0.148471, 0.307885", \
            "0.0524984, 0.0698948, 0.0964815, 0.148466, 0.307886", \
            "0.0522119, 0.0695472, 0.0965779, 0.148303, 0.307828", \
            "0.0524431, 0.0697751, 0.0964831, 0.148334, 0.307846", \
            "0.0520775, 0.0695482, 0.0966803, 0.148403, 0.307871" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.607489, 0.626149, 0.654383, 0.70878, 0.869507", \
            "0.620072, 0.638763, 0.666987, 0.721387, 0.882112", \
            "0.648513, 0.66723, 0.695493, 0.749881, 0.910607", \
            "0.702445, 0.721167, 0.74941, 0.803806, 0.964529", \
            "0.780919, 0.799577, 0.827832, 0.882222, 1.04296" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0426133, 0.061684, 0.092995, 0.159183, 0.368189", \
            "0.042648, 0.0615751, 0.0930117, 0.159153, 0.368199", \
            "0.042974, 0.0619409, 0.0928788, 0.159175, 0.368187", \
            "0.0428716, 0.0617725, 0.0929521, 0.159062, 0.368206", \
            "0.0427507, 0.0618448, 0.0929135, 0.159199, 0.368165" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.126019, 0.146792, 0.177144, 0.233791, 0.397912", \
            "0.142218, 0.162795, 0.192971, 0.249504, 0.413706", \
            "0.171299, 0.191969, 0.221824, 0.277927, 0.441776", \
            "0.209272, 0.231441, 0.262263, 0.318658, 0.481772", \
            "0.256582, 0.280985, 0.314188, 0.371517, 0.533457" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.037513, 0.0569839, 0.0900773, 0.159103, 0.37056", \
            "0.0380295, 0.0573943, 0.0901358, 0.159177, 0.370599", \
            "0.0405253, 0.0594297, 0.091516, 0.159586, 0.370592", \
            "0.0466694, 0.065908, 0.0969659, 0.162826, 0.371253", \
            "0.0569559, 0.0768761, 0.107288, 0.169455, 0.373418" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.40487, 0.400752, 0.397749, 0.395627, 0.39433", \
            "0.405167, 0.401046, 0.398039, 0.395914, 0.394614", \
            "0.410286, 0.406144, 0.403125, 0.400983, 0.399663", \
            "0.430501, 0.426337, 0.423245, 0.421001, 0.419582", \
            "0.480401, 0.476074, 0.472741, 0.470168, 0.468349" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.427132, 0.423499, 0.420984, 0.419546, 0.419011", \
            "0.427838, 0.424202, 0.421684, 0.420242, 0.419704", \
            "0.432943, 0.429277, 0.426749, 0.425287, 0.424743", \
            "0.45074, 0.447038, 0.444487, 0.443022, 0.442517", \
            "0.493159, 0.489548, 0.487054, 0.485648, 0.485176" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.414213, 0.412216, 0.411182, 0.410777, 0.410797", \
            "0.414282, 0.412038, 0.410735, 0.410261, 0.410433", \
            "0.423169, 0.42022, 0.418222, 0.417171, 0.41708", \
            "0.453097, 0.449307, 0.446353, 0.444221, 0.443155", \
            "0.528713, 0.52391, 0.519791, 0.516099, 0.512962" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.475503, 0.498914, 0.530323, 0.58333, 0.71991", \
            "0.488148, 0.511509, 0.542925, 0.595932, 0.732515", \
            "0.516568, 0.540005, 0.57143, 0.624434, 0.761007", \
            "0.570528, 0.593906, 0.625332, 0.678335, 0.814929", \
            "0.649031, 0.672366, 0.703746, 0.75674, 0.893325" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0551876, 0.0738049, 0.102267, 0.15831, 0.318862", \
            "0.0551338, 0.0737667, 0.102301, 0.158324, 0.318852", \
            "0.055072, 0.0736282, 0.102082, 0.158445, 0.318834", \
            "0.0552279, 0.0736115, 0.102258, 0.158434, 0.318801", \
            "0.0546503, 0.073727, 0.102159, 0.158268, 0.318837" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.372373, 0.399025, 0.436134, 0.500001, 0.670329", \
            "0.384963, 0.4116, 0.44872, 0.512583, 0.682911", \
            "0.413247, 0.439838, 0.476927, 0.540803, 0.711119", \
            "0.468611, 0.495131, 0.5322, 0.596017, 0.766274", \
            "0.553631, 0.58039, 0.617522, 0.681342, 0.85153" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0555713, 0.0785479, 0.113261, 0.179834, 0.380556", \
            "0.0556853, 0.0785585, 0.113307, 0.179844, 0.38056", \
            "0.0555458, 0.0789051, 0.113251, 0.179712, 0.380509", \
            "0.0556467, 0.0790241, 0.113474, 0.179938, 0.380608", \
            "0.056904, 0.080039, 0.114508, 0.180945, 0.381072" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.336736, 0.359913, 0.390785, 0.441979, 0.571514", \
            "0.352238, 0.375483, 0.406362, 0.457547, 0.587079", \
            "0.380151, 0.403391, 0.43423, 0.485392, 0.614902", \
            "0.419724, 0.442868, 0.473685, 0.5248, 0.654261", \
            "0.471569, 0.49471, 0.525469, 0.576487, 0.705775" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0555757, 0.0736012, 0.100563, 0.152048, 0.309694", \
            "0.0556084, 0.0734724, 0.100526, 0.152042, 0.309616", \
            "0.0557573, 0.0736328, 0.10045, 0.15198, 0.309693", \
            "0.0556886, 0.0735357, 0.100631, 0.152105, 0.309689", \
            "0.0557001, 0.0735109, 0.100634, 0.152068, 0.309584" \
          );
        }
      }
    }
  }
}
