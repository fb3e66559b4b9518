/* Case of tests/test_sta.py: the typical Liberty of commit 7ece9ac, kept as written. Its RESET_B to Q_N arc is a clear arc with a rise table, which OpenSTA drops. */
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
      capacitance : 0.00530312;
      rise_capacitance : 0.00530312;
      fall_capacitance : 0.00530312;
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
      capacitance : 0.00537376;
      rise_capacitance : 0.00537376;
      fall_capacitance : 0.00537376;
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
            "0.327539, 0.36582, 0.576367" \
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
      capacitance : 0.0116691;
      rise_capacitance : 0.0116691;
      fall_capacitance : 0.0116691;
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
            "0.195313, 0.242188, 0.375", \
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
            "0.526182, 0.546347, 0.574674, 0.623195, 0.749718", \
            "0.538779, 0.558933, 0.587258, 0.635775, 0.762301", \
            "0.56693, 0.587126, 0.615488, 0.664005, 0.790516", \
            "0.622203, 0.642386, 0.670742, 0.719243, 0.845752", \
            "0.707433, 0.727569, 0.755887, 0.804358, 0.930801" \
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
            "0.0524473, 0.0698685, 0.096471, 0.148472, 0.307887", \
            "0.0525311, 0.0699116, 0.0964888, 0.14846, 0.307885", \
            "0.0521245, 0.0694677, 0.0965974, 0.14833, 0.307821", \
            "0.0523884, 0.0697218, 0.0965238, 0.148332, 0.307844", \
            "0.0520319, 0.0694705, 0.0966957, 0.148437, 0.307874" \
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
            "0.607927, 0.626607, 0.654834, 0.709233, 0.869959", \
            "0.620508, 0.639209, 0.667437, 0.721839, 0.882563", \
            "0.648963, 0.667676, 0.695941, 0.750328, 0.911054", \
            "0.702896, 0.721624, 0.749875, 0.804271, 0.964994", \
            "0.781437, 0.800078, 0.82833, 0.882724, 1.04346" \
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
            "0.0426496, 0.0616221, 0.0930079, 0.159172, 0.368193", \
            "0.0426282, 0.0615995, 0.0930138, 0.159136, 0.368201", \
            "0.0429588, 0.061945, 0.0928887, 0.159186, 0.36818", \
            "0.042923, 0.0618272, 0.0929273, 0.15908, 0.368203", \
            "0.0426684, 0.0618046, 0.0929457, 0.159196, 0.368171" \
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
            "0.126021, 0.146792, 0.177143, 0.23379, 0.39791", \
            "0.142219, 0.162794, 0.192969, 0.249502, 0.413703", \
            "0.171299, 0.191968, 0.221823, 0.277924, 0.441772", \
            "0.209268, 0.231437, 0.262258, 0.318653, 0.481765", \
            "0.256574, 0.280977, 0.314179, 0.371507, 0.533449" \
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
            "0.0375073, 0.0569765, 0.0900693, 0.159095, 0.370568", \
            "0.038023, 0.0573863, 0.0901274, 0.159169, 0.370606", \
            "0.0405209, 0.0594235, 0.0915086, 0.159578, 0.370601", \
            "0.0466651, 0.0659022, 0.0969607, 0.162819, 0.371266", \
            "0.0569497, 0.0768703, 0.107283, 0.169451, 0.373442" \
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
            "0.405266, 0.401145, 0.398132, 0.396007, 0.3947", \
            "0.405563, 0.401435, 0.398419, 0.39629, 0.39498", \
            "0.410675, 0.406527, 0.403501, 0.401353, 0.400026", \
            "0.430878, 0.42671, 0.423614, 0.421364, 0.419938", \
            "0.48076, 0.476431, 0.473095, 0.470514, 0.468689" \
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
            "0.427228, 0.423585, 0.421064, 0.419618, 0.419074", \
            "0.427931, 0.424288, 0.421763, 0.420311, 0.419763", \
            "0.433036, 0.429363, 0.426822, 0.425353, 0.424802", \
            "0.45082, 0.447114, 0.444556, 0.443084, 0.442576", \
            "0.493234, 0.489624, 0.487123, 0.485704, 0.485222" \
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
            "0.414906, 0.412904, 0.411866, 0.411456, 0.411472", \
            "0.414944, 0.412696, 0.411388, 0.410906, 0.411074", \
            "0.423765, 0.420811, 0.41881, 0.417752, 0.417656", \
            "0.453626, 0.44983, 0.446873, 0.444736, 0.443664", \
            "0.529165, 0.524358, 0.520238, 0.516539, 0.513399" \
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
            "0.475926, 0.499334, 0.530764, 0.583793, 0.720405", \
            "0.488558, 0.511928, 0.543364, 0.596394, 0.733008", \
            "0.516971, 0.540434, 0.571871, 0.624896, 0.761497", \
            "0.570942, 0.594344, 0.625788, 0.678816, 0.815436", \
            "0.64948, 0.672839, 0.704235, 0.757251, 0.893869" \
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
            "0.0551759, 0.0738429, 0.102341, 0.15836, 0.318905", \
            "0.0552119, 0.0737892, 0.102362, 0.158412, 0.318892", \
            "0.0551904, 0.073684, 0.102154, 0.158493, 0.31889", \
            "0.0552564, 0.0736958, 0.102289, 0.158503, 0.318842", \
            "0.0547962, 0.0737618, 0.102238, 0.1583, 0.318885" \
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
            "0.372775, 0.399435, 0.436569, 0.500451, 0.670801", \
            "0.385367, 0.412009, 0.449146, 0.513031, 0.68338", \
            "0.413633, 0.440254, 0.477353, 0.541249, 0.711586", \
            "0.469003, 0.495552, 0.532633, 0.596471, 0.766749", \
            "0.554069, 0.580836, 0.617994, 0.68183, 0.852039" \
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
            "0.0556739, 0.0786007, 0.113339, 0.179896, 0.380593", \
            "0.0557575, 0.0786036, 0.113376, 0.179901, 0.380594", \
            "0.0556036, 0.0789474, 0.113278, 0.17976, 0.380549", \
            "0.0556235, 0.0790874, 0.113512, 0.179974, 0.380635", \
            "0.057023, 0.0800237, 0.114532, 0.181023, 0.381115" \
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
            "0.337459, 0.360658, 0.391551, 0.442768, 0.572336", \
            "0.35296, 0.376236, 0.407128, 0.45833, 0.587891", \
            "0.38094, 0.404157, 0.435019, 0.486205, 0.61575", \
            "0.420528, 0.4437, 0.474536, 0.525673, 0.655167", \
            "0.472538, 0.49571, 0.526478, 0.577507, 0.706812" \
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
            "0.0556759, 0.0736018, 0.100649, 0.152129, 0.309733", \
            "0.0555756, 0.0735181, 0.100522, 0.152069, 0.309664", \
            "0.055714, 0.0736769, 0.100574, 0.152085, 0.309743", \
            "0.0557407, 0.0734905, 0.100688, 0.152171, 0.309721", \
            "0.0556554, 0.0735759, 0.100617, 0.152081, 0.309592" \
          );
        }
      }
    }
  }
}
