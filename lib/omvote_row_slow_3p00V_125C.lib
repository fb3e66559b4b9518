/* omvote_row_slow_3p00V_125C.lib : written by omvote.char from build/extracted/*.spice */
library (omvote_row_slow_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  default_operating_conditions : omvote_row_slow_3p00V_125C;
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
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  operating_conditions (omvote_row_slow_3p00V_125C) {
    process : 1;
    voltage : 3;
    temperature : 125;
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
    cell_leakage_power : 63.1858;
    leakage_power () {
      when : "!A";
      value : 17.515;
    }
    leakage_power () {
      when : "A";
      value : 108.857;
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
      capacitance : 0.00471605;
      rise_capacitance : 0.00471463;
      fall_capacitance : 0.00471747;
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
            "0.049799, 0.069396, 0.101222, 0.163919, 0.350578", \
            "0.0621694, 0.0856006, 0.117149, 0.17979, 0.366514", \
            "0.0769699, 0.108103, 0.148662, 0.212641, 0.398934", \
            "0.0961818, 0.137225, 0.190662, 0.274136, 0.465322", \
            "0.118986, 0.174047, 0.245185, 0.355475, 0.596349" \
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
            "0.0382643, 0.0624145, 0.107053, 0.195933, 0.463142", \
            "0.0509318, 0.070336, 0.10901, 0.196029, 0.463169", \
            "0.0692248, 0.0941989, 0.127342, 0.202984, 0.463161", \
            "0.0988324, 0.129551, 0.171656, 0.241525, 0.471978", \
            "0.148609, 0.189022, 0.241529, 0.327684, 0.539722" \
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
            "0.0579904, 0.0825851, 0.122394, 0.200221, 0.430361", \
            "0.0723295, 0.0971738, 0.136396, 0.214071, 0.444462", \
            "0.0919905, 0.124726, 0.168157, 0.244495, 0.473959", \
            "0.119598, 0.162388, 0.219174, 0.309351, 0.536575", \
            "0.159423, 0.215848, 0.289976, 0.407344, 0.669375" \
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
            "0.0387757, 0.0695616, 0.121121, 0.224577, 0.535164", \
            "0.0472043, 0.0727993, 0.121191, 0.224532, 0.53515", \
            "0.0672123, 0.0933583, 0.133813, 0.226982, 0.535174", \
            "0.0967942, 0.131013, 0.177148, 0.257378, 0.537758", \
            "0.145118, 0.190165, 0.24902, 0.344326, 0.590205" \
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
            "0.0350764, 0.0357986, 0.0364223, 0.0369455, 0.0373556", \
            "0.0359897, 0.0360737, 0.0364055, 0.0368273, 0.0372676", \
            "0.0394268, 0.0386393, 0.0380774, 0.037799, 0.0377059", \
            "0.0480533, 0.0460808, 0.0441554, 0.0422018, 0.0401739", \
            "0.0672578, 0.0639173, 0.0600662, 0.0553664, 0.0490178" \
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
            "-0.0128837, -0.0117946, -0.0107335, -0.00975144, -0.00887612", \
            "-0.0121821, -0.0117722, -0.0111064, -0.0102304, -0.00919268", \
            "-0.00883063, -0.00935422, -0.00961633, -0.00954796, -0.00905877", \
            "7.10554e-06, -0.00154033, -0.00317234, -0.00487592, -0.00654011", \
            "0.0195583, 0.0169716, 0.0137764, 0.00953552, 0.00336751" \
          );
        }
      }
    }
  }
  cell (om_maj3_1) {
    area : 42.1344;
    cell_leakage_power : 263.456;
    leakage_power () {
      when : "!A&!B&!C";
      value : 22.8039;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 64.2796;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 69.5345;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 527.631;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 62.9156;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 431.957;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 633.334;
    }
    leakage_power () {
      when : "A&B&C";
      value : 295.195;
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
      capacitance : 0.0203541;
      rise_capacitance : 0.0203769;
      fall_capacitance : 0.0203312;
      max_transition : 0.8;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0203097;
      rise_capacitance : 0.0203216;
      fall_capacitance : 0.0202977;
      max_transition : 0.8;
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0118018;
      rise_capacitance : 0.0118013;
      fall_capacitance : 0.0118023;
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
            "0.131954, 0.1525, 0.18548, 0.249221, 0.434957", \
            "0.142232, 0.162582, 0.195572, 0.259651, 0.446337", \
            "0.169451, 0.18903, 0.221247, 0.284713, 0.471295", \
            "0.209157, 0.234776, 0.273907, 0.342666, 0.526632", \
            "0.270489, 0.302037, 0.349849, 0.434697, 0.646412" \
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
            "0.130457, 0.156637, 0.20013, 0.286757, 0.544488", \
            "0.131844, 0.15684, 0.199868, 0.286337, 0.54431", \
            "0.149226, 0.170472, 0.208769, 0.289278, 0.543562", \
            "0.180658, 0.208167, 0.246183, 0.314334, 0.551382", \
            "0.231611, 0.256651, 0.297147, 0.376978, 0.598673" \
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
            "0.185378, 0.207817, 0.243757, 0.312588, 0.51", \
            "0.193363, 0.215724, 0.251709, 0.320935, 0.519651", \
            "0.216036, 0.237786, 0.273121, 0.34177, 0.540721", \
            "0.268202, 0.291744, 0.327994, 0.394437, 0.590598", \
            "0.347787, 0.37675, 0.421389, 0.501894, 0.706574" \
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
            "0.127114, 0.153876, 0.198002, 0.286023, 0.54989", \
            "0.1268, 0.153439, 0.197633, 0.28566, 0.549673", \
            "0.126251, 0.15207, 0.196379, 0.284864, 0.549183", \
            "0.154303, 0.176383, 0.214521, 0.294134, 0.548809", \
            "0.208293, 0.236796, 0.280465, 0.360348, 0.585329" \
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
            "0.17191, 0.173114, 0.174425, 0.175845, 0.176904", \
            "0.169761, 0.170757, 0.172063, 0.173754, 0.17552", \
            "0.171013, 0.171342, 0.171991, 0.173141, 0.174852", \
            "0.179875, 0.17913, 0.178358, 0.177667, 0.177198", \
            "0.206534, 0.204271, 0.201272, 0.197079, 0.190671" \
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
            "-0.0332523, -0.0315491, -0.0294219, -0.0267988, -0.0236023", \
            "-0.0361122, -0.0346726, -0.0326736, -0.0298028, -0.0255328", \
            "-0.0369263, -0.0360814, -0.0347236, -0.0323977, -0.0280194", \
            "-0.0298072, -0.0299278, -0.0298943, -0.0293896, -0.0272784", \
            "-0.00459593, -0.00603712, -0.00797226, -0.0106793, -0.0144814" \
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
            "0.135588, 0.155148, 0.186947, 0.249309, 0.43347", \
            "0.142257, 0.161919, 0.193949, 0.256631, 0.441312", \
            "0.154788, 0.175836, 0.207684, 0.270056, 0.454659", \
            "0.171613, 0.194978, 0.231444, 0.299422, 0.48415", \
            "0.199597, 0.227407, 0.269871, 0.346141, 0.547469" \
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
            "0.116671, 0.142181, 0.184994, 0.270393, 0.526381", \
            "0.116947, 0.142337, 0.184861, 0.270258, 0.526259", \
            "0.131447, 0.153859, 0.192652, 0.273028, 0.526183", \
            "0.166512, 0.188205, 0.224458, 0.296484, 0.534366", \
            "0.234149, 0.255524, 0.290675, 0.361925, 0.57939" \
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
            "0.163584, 0.184348, 0.21806, 0.283848, 0.47711", \
            "0.169646, 0.190561, 0.224556, 0.290824, 0.484857", \
            "0.1863, 0.206738, 0.240342, 0.3063, 0.500313", \
            "0.219602, 0.242336, 0.278134, 0.345232, 0.536448", \
            "0.273288, 0.300057, 0.341533, 0.417417, 0.620082" \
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
            "0.126635, 0.153246, 0.197574, 0.285794, 0.549887", \
            "0.125756, 0.152567, 0.19689, 0.285241, 0.549476", \
            "0.132445, 0.157355, 0.199377, 0.285035, 0.549065", \
            "0.16409, 0.187291, 0.224375, 0.302196, 0.552465", \
            "0.225155, 0.24975, 0.289258, 0.365033, 0.59121" \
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
            "0.186135, 0.18655, 0.186991, 0.187448, 0.187697", \
            "0.183885, 0.184394, 0.185012, 0.185756, 0.186451", \
            "0.184606, 0.18477, 0.185059, 0.18555, 0.186208", \
            "0.193901, 0.193027, 0.192009, 0.190823, 0.189349", \
            "0.224149, 0.221606, 0.218167, 0.213221, 0.205303" \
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
            "-0.034823, -0.0344268, -0.0339584, -0.0333848, -0.0325853", \
            "-0.0378311, -0.0373381, -0.0366975, -0.035826, -0.0345179", \
            "-0.0380097, -0.0378528, -0.0375531, -0.036975, -0.0358015", \
            "-0.0285905, -0.0293048, -0.0301794, -0.0312319, -0.0323795", \
            "0.00122499, -0.000783589, -0.0036032, -0.00785122, -0.0150373" \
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
            "0.109343, 0.129154, 0.161382, 0.224261, 0.409079", \
            "0.121711, 0.141179, 0.173195, 0.23611, 0.421379", \
            "0.148559, 0.169816, 0.200825, 0.262891, 0.447566", \
            "0.183215, 0.209947, 0.250397, 0.321337, 0.504174", \
            "0.232959, 0.267029, 0.317862, 0.406401, 0.623013" \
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
            "0.136715, 0.162729, 0.205633, 0.291247, 0.547234", \
            "0.139838, 0.163074, 0.20545, 0.291222, 0.54725", \
            "0.162533, 0.181835, 0.217132, 0.294091, 0.547279", \
            "0.210154, 0.232679, 0.261286, 0.327313, 0.554184", \
            "0.279807, 0.302535, 0.340668, 0.415261, 0.617434" \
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
            "0.158294, 0.179717, 0.214401, 0.281597, 0.476893", \
            "0.169026, 0.190304, 0.224909, 0.292247, 0.48826", \
            "0.194789, 0.215587, 0.249632, 0.316349, 0.512034", \
            "0.244415, 0.268484, 0.305583, 0.371849, 0.564852", \
            "0.313352, 0.3437, 0.390249, 0.473419, 0.68212" \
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
            "0.125111, 0.151665, 0.195891, 0.284077, 0.548293", \
            "0.125052, 0.1517, 0.195912, 0.284067, 0.548294", \
            "0.129312, 0.154053, 0.196418, 0.284019, 0.548293", \
            "0.163182, 0.186189, 0.222707, 0.299714, 0.549173", \
            "0.223092, 0.250555, 0.294343, 0.374129, 0.594312" \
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
            "0.113427, 0.114692, 0.115988, 0.117411, 0.118523", \
            "0.112784, 0.11366, 0.114754, 0.116215, 0.11776", \
            "0.115458, 0.11557, 0.115873, 0.116594, 0.1177", \
            "0.125553, 0.124506, 0.123359, 0.122118, 0.120765", \
            "0.151084, 0.148726, 0.145593, 0.141183, 0.134237" \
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
            "0.00523162, 0.00655739, 0.00826198, 0.0103594, 0.0128865", \
            "0.00425537, 0.00530607, 0.0067601, 0.00886091, 0.0119569", \
            "0.00567194, 0.00614153, 0.00692001, 0.00832597, 0.0110575", \
            "0.0141212, 0.0137222, 0.0133209, 0.0130194, 0.0133758", \
            "0.0382059, 0.0368029, 0.0348245, 0.0318424, 0.0269265" \
          );
        }
      }
    }
  }
  cell (om_dfrbp_1) {
    area : 75.3984;
    cell_leakage_power : 780.022;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 745.642;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 874.069;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 745.642;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 877.314;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 755.389;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 830.494;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 752.144;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 830.494;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 726.276;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 638.583;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 726.276;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 857.948;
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
      capacitance : 0.00510153;
      rise_capacitance : 0.00510153;
      fall_capacitance : 0.00510153;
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
            "0.210938, 0.164063, -0.0234375", \
            "0.257813, 0.203125, 0.015625", \
            "0.34375, 0.296875, 0.109375" \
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
            "0.21875, 0.179688, 0.09375", \
            "0.257813, 0.21875, 0.132812", \
            "0.328125, 0.296875, 0.203125" \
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
            "0.015625, 0.0625, 0.226562", \
            "-0.0234375, 0.0234375, 0.1875", \
            "-0.117188, -0.0703125, 0.09375" \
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
            "-0.1875, -0.15625, -0.0703125", \
            "-0.226562, -0.195313, -0.109375", \
            "-0.304688, -0.265625, -0.179688" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0051722;
      rise_capacitance : 0.0051722;
      fall_capacitance : 0.0051722;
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
            "0.471094, 0.509375, 0.767773" \
          );
        }
        fall_constraint (width_3) {
          index_1 ( \
            "0.05, 0.2, 0.8" \
          );
          values ( \
            "0.499805, 0.499805, 0.576367" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0112697;
      rise_capacitance : 0.0112697;
      fall_capacitance : 0.0112697;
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
            "-0.0546875, -0.101562, -0.289062", \
            "-0.0234375, -0.0703125, -0.257813", \
            "0.132812, 0.078125, -0.101562" \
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
            "0.335938, 0.382812, 0.554688", \
            "0.3125, 0.351563, 0.523438", \
            "0.1875, 0.234375, 0.398438" \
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
            "0.222266, 0.279687, 0.442383" \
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
            "0.784716, 0.816539, 0.861023, 0.936725, 1.13394", \
            "0.798345, 0.830122, 0.874612, 0.950323, 1.14753", \
            "0.828753, 0.860576, 0.905071, 0.980774, 1.17799", \
            "0.892547, 0.924358, 0.968864, 1.04457, 1.24177", \
            "1.00562, 1.03741, 1.0819, 1.15758, 1.35474" \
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
            "0.0800914, 0.107604, 0.149678, 0.231435, 0.482458", \
            "0.0799612, 0.107657, 0.149824, 0.231481, 0.48244", \
            "0.0800988, 0.107535, 0.14974, 0.231397, 0.48246", \
            "0.0798736, 0.107472, 0.149899, 0.231441, 0.482446", \
            "0.0798782, 0.107513, 0.14995, 0.231491, 0.482461" \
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
            "0.909327, 0.936725, 0.978, 1.05684, 1.28759", \
            "0.922882, 0.950293, 0.991577, 1.07042, 1.30117", \
            "0.953489, 0.980871, 1.02215, 1.101, 1.33174", \
            "1.01762, 1.04499, 1.08628, 1.16513, 1.39587", \
            "1.12549, 1.1529, 1.19417, 1.27302, 1.50376" \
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
            "0.0633858, 0.0919744, 0.13811, 0.235029, 0.540044", \
            "0.0634842, 0.0919484, 0.138136, 0.235016, 0.540027", \
            "0.0634032, 0.0919528, 0.138077, 0.235025, 0.540048", \
            "0.0634042, 0.0917711, 0.137991, 0.235032, 0.540047", \
            "0.0634114, 0.0919698, 0.138133, 0.235024, 0.540035" \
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
            "0.184374, 0.214977, 0.25936, 0.341265, 0.576995", \
            "0.2, 0.230479, 0.274774, 0.356679, 0.592526", \
            "0.231362, 0.2614, 0.30533, 0.387031, 0.622938", \
            "0.278772, 0.310092, 0.354776, 0.436339, 0.671658", \
            "0.336385, 0.37011, 0.416373, 0.498776, 0.733878" \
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
            "0.0567155, 0.0857633, 0.134414, 0.235375, 0.544284", \
            "0.0565914, 0.0857875, 0.134483, 0.235402, 0.544257", \
            "0.0572389, 0.086469, 0.13488, 0.235578, 0.544279", \
            "0.0640391, 0.0926187, 0.13949, 0.237698, 0.54441", \
            "0.0745726, 0.103177, 0.148667, 0.243574, 0.546633" \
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
            "0.324279, 0.321564, 0.319713, 0.318591, 0.318117", \
            "0.323415, 0.320703, 0.318849, 0.317727, 0.317259", \
            "0.324084, 0.321372, 0.319521, 0.318396, 0.317937", \
            "0.330087, 0.327366, 0.325497, 0.324351, 0.323883", \
            "0.350403, 0.347607, 0.345636, 0.344346, 0.343755" \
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
            "0.343917, 0.341619, 0.340221, 0.33966, 0.339807", \
            "0.343332, 0.341034, 0.339636, 0.339075, 0.339225", \
            "0.34416, 0.341862, 0.34047, 0.339909, 0.340059", \
            "0.34983, 0.347538, 0.346143, 0.345579, 0.345756", \
            "0.367287, 0.364998, 0.363609, 0.363045, 0.363237" \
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
            "0.332286, 0.331083, 0.330636, 0.330802, 0.331287", \
            "0.331126, 0.329841, 0.329367, 0.329538, 0.330081", \
            "0.332152, 0.330603, 0.329881, 0.329888, 0.330492", \
            "0.341838, 0.33975, 0.338442, 0.337908, 0.338227", \
            "0.371056, 0.368308, 0.366244, 0.364822, 0.364275" \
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
            "0.70659, 0.743039, 0.792286, 0.875116, 1.08736", \
            "0.720139, 0.756622, 0.80586, 0.888687, 1.10094", \
            "0.750721, 0.787192, 0.83644, 0.91927, 1.13152", \
            "0.814806, 0.851317, 0.90056, 0.983391, 1.19564", \
            "0.922733, 0.95919, 1.00843, 1.09126, 1.30352" \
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
            "0.0836991, 0.112951, 0.158204, 0.246273, 0.498273", \
            "0.0835445, 0.11299, 0.158157, 0.246253, 0.498288", \
            "0.0837385, 0.113012, 0.158201, 0.246269, 0.498261", \
            "0.0837087, 0.113125, 0.158108, 0.246303, 0.498255", \
            "0.0835645, 0.112959, 0.158165, 0.246253, 0.498279" \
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
            "0.553345, 0.593273, 0.648659, 0.743346, 0.991951", \
            "0.566961, 0.606876, 0.662245, 0.756935, 1.00554", \
            "0.597388, 0.637319, 0.692709, 0.787388, 1.03599", \
            "0.661212, 0.701134, 0.756504, 0.851167, 1.09975", \
            "0.774477, 0.814399, 0.869722, 0.964298, 1.21278" \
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
            "0.0840661, 0.119022, 0.17089, 0.269641, 0.563138", \
            "0.0841365, 0.119077, 0.170873, 0.269643, 0.56314", \
            "0.084, 0.118968, 0.170888, 0.269638, 0.563138", \
            "0.084102, 0.118931, 0.170826, 0.269613, 0.563156", \
            "0.0847713, 0.119607, 0.171458, 0.270151, 0.563398" \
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
            "0.50413, 0.540359, 0.588699, 0.668536, 0.870329", \
            "0.519424, 0.555615, 0.603949, 0.683791, 0.885581", \
            "0.549453, 0.585671, 0.634002, 0.713828, 0.915616", \
            "0.597525, 0.633674, 0.681964, 0.761743, 0.963488", \
            "0.658724, 0.694798, 0.743106, 0.822881, 1.02461" \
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
            "0.0844099, 0.112737, 0.155206, 0.236399, 0.484784", \
            "0.084308, 0.112552, 0.155238, 0.236369, 0.484786", \
            "0.0844268, 0.112734, 0.155202, 0.236398, 0.484786", \
            "0.0844064, 0.112664, 0.15518, 0.236377, 0.484777", \
            "0.0844438, 0.112782, 0.15534, 0.2366, 0.484834" \
          );
        }
      }
    }
  }
}
