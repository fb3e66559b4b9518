/* omvote_typ_3p30V_25C.lib : written by omvote.char from build/extracted/*.spice */
library (omvote_typ_3p30V_25C) {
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
  default_operating_conditions : omvote_typ_3p30V_25C;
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
  operating_conditions (omvote_typ_3p30V_25C) {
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
            "0.0376309, 0.0506237, 0.0709995, 0.111269, 0.2312", \
            "0.0469693, 0.0649218, 0.0878617, 0.127791, 0.247503", \
            "0.0604339, 0.0838104, 0.114326, 0.162013, 0.281069", \
            "0.0786246, 0.110102, 0.150467, 0.213112, 0.350253", \
            "0.102353, 0.145072, 0.199715, 0.283344, 0.464578" \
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
            "0.0286124, 0.0421507, 0.0680955, 0.124717, 0.29478", \
            "0.0404611, 0.0533259, 0.0748841, 0.125788, 0.294784", \
            "0.0557497, 0.0732401, 0.0980596, 0.141199, 0.295708", \
            "0.0823354, 0.105427, 0.13557, 0.185985, 0.320794", \
            "0.125981, 0.15831, 0.198592, 0.260728, 0.407294" \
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
            "0.0432866, 0.0600763, 0.0876899, 0.142124, 0.303181", \
            "0.0530757, 0.0732943, 0.100912, 0.154599, 0.315286", \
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
            "0.0287063, 0.0475122, 0.0824571, 0.153099, 0.365594", \
            "0.0391277, 0.0559019, 0.0858801, 0.153051, 0.365595", \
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
            "0.0440866, 0.04454, 0.0452146, 0.0459089, 0.0465894", \
            "0.047842, 0.0470345, 0.0466442, 0.0466412, 0.0468765", \
            "0.0567992, 0.0547641, 0.0527607, 0.0508744, 0.0491568", \
            "0.0770966, 0.0734088, 0.0692584, 0.0643292, 0.0578853", \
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
            "-0.0168237, -0.015985, -0.0149177, -0.0137092, -0.0124568", \
            "-0.0134448, -0.0138188, -0.013757, -0.0133055, -0.0124422", \
            "-0.00451154, -0.00614666, -0.00775858, -0.00923101, -0.0104142", \
            "0.0159344, 0.0129216, 0.00932695, 0.00479067, -0.00130147", \
            "0.0589562, 0.0546147, 0.0489228, 0.0406359, 0.0264757" \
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
      rise_capacitance : 0.0211886;
      fall_capacitance : 0.0211458;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0211002;
      rise_capacitance : 0.0211118;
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
            "0.0887666, 0.101841, 0.122904, 0.163679, 0.282275", \
            "0.101274, 0.11392, 0.134622, 0.175218, 0.294093", \
            "0.125824, 0.140812, 0.163735, 0.203408, 0.320873", \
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
            "0.0840067, 0.100416, 0.12792, 0.182835, 0.346467", \
            "0.0906722, 0.104919, 0.130093, 0.182704, 0.346232", \
            "0.115443, 0.12555, 0.145657, 0.192744, 0.347086", \
            "0.138336, 0.15361, 0.179153, 0.230686, 0.366265", \
            "0.19778, 0.214739, 0.241209, 0.290123, 0.433076" \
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
            "0.123432, 0.13815, 0.161705, 0.206836, 0.335883", \
            "0.131804, 0.146182, 0.169415, 0.214335, 0.343834", \
            "0.155124, 0.169368, 0.191452, 0.235176, 0.363459", \
            "0.192726, 0.210014, 0.236698, 0.28518, 0.412278", \
            "0.249869, 0.2713, 0.304163, 0.363074, 0.513506" \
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
            "0.0821716, 0.0991115, 0.127571, 0.184286, 0.353824", \
            "0.0813017, 0.0986303, 0.127191, 0.183853, 0.35364", \
            "0.0907601, 0.105875, 0.131687, 0.185004, 0.35326", \
            "0.120336, 0.137608, 0.164372, 0.212687, 0.363708", \
            "0.173685, 0.192545, 0.224104, 0.280736, 0.42941" \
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
            "0.213656, 0.214966, 0.216903, 0.219139, 0.221894", \
            "0.212685, 0.213491, 0.21482, 0.216768, 0.219898", \
            "0.22106, 0.220471, 0.220191, 0.220141, 0.221175", \
            "0.2479, 0.245582, 0.242602, 0.2386, 0.233191", \
            "0.313478, 0.309186, 0.303043, 0.293438, 0.275988" \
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
            "-0.0474733, -0.0453572, -0.0426267, -0.0389423, -0.0339753", \
            "-0.0487664, -0.0474717, -0.0454303, -0.0422257, -0.03676", \
            "-0.0435154, -0.0433052, -0.0427885, -0.041437, -0.0378326", \
            "-0.0186966, -0.0201362, -0.021945, -0.0242914, -0.0269174", \
            "0.044547, 0.0413744, 0.0367699, 0.0294257, 0.0157208" \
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
            "0.0907471, 0.103241, 0.123578, 0.163368, 0.280625", \
            "0.0980984, 0.110506, 0.130739, 0.170527, 0.287968", \
            "0.109645, 0.123792, 0.146109, 0.187115, 0.303339", \
            "0.130348, 0.146614, 0.171601, 0.217063, 0.33988", \
            "0.161808, 0.182011, 0.212694, 0.267062, 0.404461" \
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
            "0.0751046, 0.0912132, 0.118411, 0.172559, 0.334956", \
            "0.0799792, 0.0947757, 0.119779, 0.172527, 0.334852", \
            "0.099165, 0.111792, 0.133992, 0.182006, 0.336094", \
            "0.135035, 0.14807, 0.170043, 0.214963, 0.354641", \
            "0.202458, 0.217395, 0.241, 0.285581, 0.418928" \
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
            "0.107906, 0.121521, 0.143645, 0.186687, 0.312671", \
            "0.113137, 0.126649, 0.148658, 0.191689, 0.317903", \
            "0.127244, 0.141296, 0.163796, 0.205943, 0.330827", \
            "0.150357, 0.166348, 0.191429, 0.237646, 0.363965", \
            "0.185123, 0.204666, 0.234761, 0.289027, 0.429632" \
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
            "0.0816622, 0.0987054, 0.127332, 0.184063, 0.353795", \
            "0.0829319, 0.0994881, 0.127062, 0.183739, 0.353562", \
            "0.0981716, 0.112601, 0.137254, 0.189232, 0.353633", \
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
            "0.23204, 0.232729, 0.233508, 0.234402, 0.235436", \
            "0.230552, 0.230985, 0.231602, 0.232508, 0.233858", \
            "0.238614, 0.237893, 0.2372, 0.23653, 0.236034", \
            "0.268827, 0.266172, 0.262675, 0.257842, 0.250573", \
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
            "-0.0506106, -0.050015, -0.0492618, -0.0483053, -0.0469537", \
            "-0.0518339, -0.0514738, -0.05093, -0.0500427, -0.0484189", \
            "-0.043794, -0.0443744, -0.0450018, -0.0456989, -0.0462129", \
            "-0.0141716, -0.0163287, -0.019281, -0.0235868, -0.0304566", \
            "0.0588099, 0.0548775, 0.0490597, 0.0395266, 0.0209001" \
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
            "0.110601, 0.126091, 0.149679, 0.190093, 0.306292", \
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
            "0.0878516, 0.104346, 0.131599, 0.185933, 0.348375", \
            "0.0976641, 0.110759, 0.13445, 0.18583, 0.348389", \
            "0.123238, 0.13371, 0.153407, 0.197947, 0.348711", \
            "0.160366, 0.17438, 0.197536, 0.239972, 0.37195", \
            "0.229182, 0.244544, 0.269296, 0.317057, 0.452265" \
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
            "0.10568, 0.119606, 0.142216, 0.18607, 0.313414", \
            "0.116123, 0.129803, 0.152092, 0.19567, 0.323028", \
            "0.139697, 0.154274, 0.176402, 0.21887, 0.344864", \
            "0.172322, 0.190227, 0.217777, 0.267476, 0.395169", \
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
            "0.0810244, 0.0982196, 0.126522, 0.183334, 0.353061", \
            "0.0815068, 0.09786, 0.126525, 0.183319, 0.353065", \
            "0.0962587, 0.110771, 0.135473, 0.187409, 0.353049", \
            "0.128116, 0.145527, 0.172375, 0.220669, 0.367932", \
            "0.187414, 0.207572, 0.238114, 0.293476, 0.441095" \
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
            "0.140793, 0.142162, 0.1436, 0.145666, 0.148201", \
            "0.142425, 0.142749, 0.143668, 0.145037, 0.147382", \
            "0.152327, 0.151502, 0.150608, 0.1498, 0.149692", \
            "0.178806, 0.176256, 0.173043, 0.168616, 0.162212", \
            "0.238617, 0.23435, 0.228336, 0.219027, 0.202149" \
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
            "0.00243644, 0.00424017, 0.00606027, 0.00887917, 0.0126403", \
            "0.00378731, 0.00451408, 0.00583043, 0.0078713, 0.0115082", \
            "0.0116335, 0.0113818, 0.011288, 0.0115404, 0.0129551", \
            "0.0358553, 0.0343856, 0.0323294, 0.0294657, 0.0251844", \
            "0.0939746, 0.091051, 0.0867934, 0.079881, 0.0662218" \
          );
        }
      }
    }
  }
  cell (om_buf_2) {
    area : 19.9584;
    cell_leakage_power : 1.54737;
    leakage_power () {
      when : "!A";
      value : 1.75544;
    }
    leakage_power () {
      when : "A";
      value : 1.33929;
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
      capacitance : 0.0061435;
      rise_capacitance : 0.00614252;
      fall_capacitance : 0.00614448;
      max_transition : 0.8;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.0992775, 0.109227, 0.122896, 0.146046, 0.208053", \
            "0.113221, 0.123084, 0.136611, 0.159679, 0.221606", \
            "0.137535, 0.147977, 0.162064, 0.185512, 0.247364", \
            "0.170487, 0.18203, 0.197246, 0.222071, 0.284882", \
            "0.215174, 0.228359, 0.245381, 0.272667, 0.338007" \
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
            "0.0263845, 0.0342967, 0.0470443, 0.0725437, 0.153911", \
            "0.0264807, 0.0347578, 0.0475008, 0.0726348, 0.153912", \
            "0.0305166, 0.0374161, 0.0502639, 0.074883, 0.154533", \
            "0.035251, 0.0435526, 0.0563821, 0.0800512, 0.157378", \
            "0.0436101, 0.0526072, 0.0656465, 0.0894515, 0.163376" \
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
            "0.099124, 0.110329, 0.126412, 0.15551, 0.237565", \
            "0.115759, 0.126844, 0.14271, 0.171524, 0.253398", \
            "0.142885, 0.154497, 0.170733, 0.199481, 0.280801", \
            "0.180892, 0.193281, 0.210248, 0.239413, 0.320783", \
            "0.233878, 0.24769, 0.266335, 0.297245, 0.378907" \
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
            "0.0244753, 0.0338413, 0.0499508, 0.0826701, 0.186603", \
            "0.0246135, 0.0343185, 0.0496372, 0.0829113, 0.186655", \
            "0.0274661, 0.0372816, 0.0529728, 0.0843992, 0.186867", \
            "0.0324599, 0.0422272, 0.0576397, 0.0883862, 0.189043", \
            "0.0400272, 0.050737, 0.0665867, 0.0964349, 0.192985" \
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
            "0.0624079, 0.0613435, 0.0615395, 0.0623272, 0.0638351", \
            "0.0654754, 0.0644436, 0.0642002, 0.0645562, 0.0658464", \
            "0.07883, 0.0764079, 0.0748525, 0.0742766, 0.0744943", \
            "0.108281, 0.104591, 0.101893, 0.0996181, 0.0978219", \
            "0.169072, 0.16387, 0.158919, 0.154371, 0.149454" \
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
            "0.119602, 0.119821, 0.120608, 0.122381, 0.125376", \
            "0.121786, 0.121792, 0.122181, 0.123541, 0.12639", \
            "0.133762, 0.132683, 0.132207, 0.132305, 0.133846", \
            "0.160649, 0.158498, 0.156636, 0.155087, 0.154494", \
            "0.218356, 0.215003, 0.21168, 0.207954, 0.20379" \
          );
        }
      }
    }
  }
  cell (om_tiehi) {
    area : 6.6528;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (L_HI) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "1";
    }
  }
  cell (om_tielo) {
    area : 6.6528;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "0";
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
            "0.140625, 0.09375, -0.046875", \
            "0.171875, 0.132812, -0.015625", \
            "0.234375, 0.195313, 0.0546875" \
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
            "0.171875, 0.148438, 0.0859375", \
            "0.242188, 0.21875, 0.148438" \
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
            "0.015625, 0.0625, 0.179688", \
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
            "-0.117188, -0.0859375, -0.03125", \
            "-0.148438, -0.125, -0.0625", \
            "-0.21875, -0.195313, -0.132812" \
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
            "0.327539, 0.337109, 0.461523" \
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
            "-0.0390625, -0.0859375, -0.226562", \
            "-0.0078125, -0.046875, -0.195313", \
            "0.132812, 0.0859375, -0.0625" \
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
            "0.52618, 0.546346, 0.574673, 0.623195, 0.749718", \
            "0.538778, 0.55893, 0.587257, 0.635774, 0.7623", \
            "0.56693, 0.587126, 0.615488, 0.664005, 0.790516", \
            "0.622203, 0.642386, 0.670742, 0.71924, 0.845749", \
            "0.70743, 0.727569, 0.755887, 0.804358, 0.930801" \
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
            "0.0524465, 0.0698673, 0.0964706, 0.148472, 0.307887", \
            "0.0525307, 0.0699085, 0.0964883, 0.14846, 0.307885", \
            "0.0521245, 0.0694668, 0.0965973, 0.14833, 0.307821", \
            "0.0523884, 0.0697209, 0.0965237, 0.148332, 0.307844", \
            "0.0520307, 0.0694698, 0.0966956, 0.148437, 0.307874" \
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
            "0.607927, 0.626608, 0.654835, 0.709234, 0.869959", \
            "0.620507, 0.639209, 0.667437, 0.721839, 0.882563", \
            "0.648963, 0.667678, 0.695942, 0.750328, 0.911054", \
            "0.702896, 0.721626, 0.749876, 0.804271, 0.964994", \
            "0.781437, 0.800081, 0.828331, 0.882724, 1.04346" \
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
            "0.0426496, 0.0616217, 0.0930078, 0.159172, 0.368193", \
            "0.0426282, 0.0615992, 0.0930138, 0.159136, 0.368201", \
            "0.0429589, 0.0619444, 0.0928886, 0.159186, 0.36818", \
            "0.042923, 0.0618263, 0.092927, 0.15908, 0.368203", \
            "0.0426686, 0.0618029, 0.0929457, 0.159196, 0.368171" \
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
            "0.126023, 0.146792, 0.177143, 0.23379, 0.39791", \
            "0.142219, 0.162794, 0.192969, 0.249502, 0.413703", \
            "0.171299, 0.191971, 0.221824, 0.277925, 0.441772", \
            "0.209268, 0.231437, 0.262258, 0.318653, 0.481765", \
            "0.256574, 0.280977, 0.314179, 0.371508, 0.533449" \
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
            "0.0375078, 0.0569765, 0.0900692, 0.159095, 0.370568", \
            "0.038023, 0.0573856, 0.0901274, 0.159169, 0.370606", \
            "0.0405209, 0.0594231, 0.091509, 0.159578, 0.370601", \
            "0.0466651, 0.0659021, 0.0969607, 0.162819, 0.371266", \
            "0.0569476, 0.0768703, 0.107283, 0.169451, 0.373442" \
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
            "0.405266, 0.401141, 0.398132, 0.396003, 0.3947", \
            "0.405563, 0.401432, 0.398419, 0.39629, 0.39498", \
            "0.410675, 0.406527, 0.403501, 0.401353, 0.400026", \
            "0.430878, 0.42671, 0.423614, 0.421361, 0.419935", \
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
            "0.427228, 0.423588, 0.421067, 0.419618, 0.419074", \
            "0.427931, 0.424288, 0.421763, 0.420311, 0.419763", \
            "0.433036, 0.429363, 0.426825, 0.425353, 0.424802", \
            "0.45082, 0.447117, 0.444556, 0.443084, 0.442576", \
            "0.493234, 0.489628, 0.487123, 0.485707, 0.485222" \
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
            "0.414944, 0.412695, 0.411388, 0.410906, 0.411074", \
            "0.423765, 0.420813, 0.41881, 0.417752, 0.417656", \
            "0.453626, 0.449831, 0.446873, 0.444736, 0.443664", \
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
            "0.475926, 0.499335, 0.530764, 0.583793, 0.720405", \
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
            "0.0551759, 0.0738422, 0.102341, 0.15836, 0.318905", \
            "0.0552119, 0.0737885, 0.102362, 0.158412, 0.318892", \
            "0.0551904, 0.0736836, 0.102153, 0.158493, 0.31889", \
            "0.0552564, 0.0736953, 0.102289, 0.158503, 0.318842", \
            "0.0547962, 0.0737616, 0.102237, 0.1583, 0.318885" \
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
            "0.372775, 0.399436, 0.436569, 0.500451, 0.670801", \
            "0.385367, 0.412009, 0.449146, 0.513031, 0.68338", \
            "0.413633, 0.440255, 0.477353, 0.541249, 0.711586", \
            "0.469003, 0.495553, 0.532633, 0.596471, 0.766749", \
            "0.554069, 0.580837, 0.617994, 0.68183, 0.852039" \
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
            "0.0556739, 0.0786006, 0.113339, 0.179896, 0.380593", \
            "0.0557575, 0.0786035, 0.113376, 0.179901, 0.380594", \
            "0.0556036, 0.0789472, 0.113278, 0.17976, 0.380549", \
            "0.0556235, 0.0790872, 0.113512, 0.179974, 0.380635", \
            "0.057023, 0.0800235, 0.114532, 0.181023, 0.381115" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.05, 0.1, 0.2, 0.4, 0.8" \
          );
          index_2 ( \
            "0.002, 0.005, 0.01, 0.02, 0.05" \
          );
          values ( \
            "0.337458, 0.360659, 0.39155, 0.442767, 0.572335", \
            "0.352958, 0.376234, 0.407126, 0.45833, 0.587891", \
            "0.38094, 0.404157, 0.435019, 0.486205, 0.61575", \
            "0.420528, 0.4437, 0.474536, 0.525673, 0.655167", \
            "0.472539, 0.495711, 0.526479, 0.577508, 0.706811" \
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
            "0.0556759, 0.0736016, 0.100649, 0.152129, 0.309733", \
            "0.0555758, 0.073518, 0.100523, 0.152069, 0.309664", \
            "0.055714, 0.0736762, 0.100574, 0.152085, 0.309743", \
            "0.0557407, 0.0734903, 0.100688, 0.152171, 0.309721", \
            "0.0556553, 0.0735759, 0.100617, 0.152081, 0.309592" \
          );
        }
      }
    }
  }
  cell (om_cmos2cml) {
    area : 146.3616;
    dont_use : true;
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
      capacitance : 0.00357277;
      rise_capacitance : 0.00357315;
      fall_capacitance : 0.00357239;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00368629;
      rise_capacitance : 0.00368673;
      fall_capacitance : 0.00368585;
    }
    pin (VBN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
    pin (Y_N) {
      direction : output;
    }
  }
  cell (om_cmlmaj3_eds) {
    area : 891.4752;
    dont_use : true;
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
    }
    pin (A_N) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (B_N) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (C_N) {
      direction : input;
    }
    pin (VBN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
    pin (Y_N) {
      direction : output;
    }
  }
  cell (om_cmlmaj3_bdd) {
    area : 671.9328;
    dont_use : true;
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
    }
    pin (A_N) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (B_N) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (C_N) {
      direction : input;
    }
    pin (VBN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
    pin (Y_N) {
      direction : output;
    }
  }
  cell (om_cmlbias) {
    area : 99.792;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (IREF) {
      direction : input;
    }
    pin (VBN) {
      direction : output;
    }
  }
}
