/* omvote_slow_3p00V_125C.lib : written by omvote.char from build/extracted/*.spice */
library (omvote_slow_3p00V_125C) {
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
  default_operating_conditions : omvote_slow_3p00V_125C;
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
  operating_conditions (omvote_slow_3p00V_125C) {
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
      capacitance : 0.00471603;
      rise_capacitance : 0.00471463;
      fall_capacitance : 0.00471743;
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
            "0.0497988, 0.069396, 0.101223, 0.16392, 0.350578", \
            "0.0621696, 0.0856005, 0.117149, 0.17979, 0.366514", \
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
            "0.0382641, 0.0624145, 0.107053, 0.195933, 0.463142", \
            "0.0509317, 0.0703358, 0.10901, 0.196029, 0.463169", \
            "0.0692248, 0.0941988, 0.127342, 0.202984, 0.463161", \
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
            "0.0579904, 0.0825866, 0.122394, 0.200223, 0.430362", \
            "0.0723295, 0.0971745, 0.136397, 0.214071, 0.444462", \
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
            "0.0387757, 0.0695617, 0.121121, 0.224577, 0.535164", \
            "0.0472043, 0.072799, 0.121191, 0.224532, 0.53515", \
            "0.0672123, 0.0933581, 0.133813, 0.226982, 0.535174", \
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
            "0.0350764, 0.0357983, 0.0364223, 0.0369455, 0.0373556", \
            "0.0359897, 0.0360734, 0.0364055, 0.0368273, 0.0372676", \
            "0.0394265, 0.0386393, 0.0380774, 0.037799, 0.0377059", \
            "0.048053, 0.0460808, 0.0441551, 0.0422015, 0.0401739", \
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
            "-0.0128837, -0.0117945, -0.0107334, -0.00975051, -0.00887546", \
            "-0.0121821, -0.011772, -0.0111063, -0.0102304, -0.00919256", \
            "-0.00883057, -0.00935419, -0.0096163, -0.00954796, -0.00905874", \
            "7.15078e-06, -0.00154029, -0.00317234, -0.00487589, -0.00654005", \
            "0.0195586, 0.0169719, 0.0137764, 0.00953552, 0.00336751" \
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
      rise_capacitance : 0.0203217;
      fall_capacitance : 0.0202977;
      max_transition : 0.8;
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0118018;
      rise_capacitance : 0.0118013;
      fall_capacitance : 0.0118022;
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
            "0.142232, 0.162582, 0.195573, 0.259651, 0.446337", \
            "0.169451, 0.18903, 0.221247, 0.284713, 0.471296", \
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
            "0.130451, 0.156635, 0.200128, 0.286757, 0.544488", \
            "0.131843, 0.15684, 0.19986, 0.286337, 0.54431", \
            "0.149225, 0.170472, 0.208769, 0.289278, 0.543562", \
            "0.180658, 0.208168, 0.246183, 0.314334, 0.551382", \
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
            "0.185379, 0.207821, 0.243758, 0.312589, 0.51", \
            "0.193363, 0.215725, 0.251719, 0.320945, 0.519661", \
            "0.216038, 0.237788, 0.273122, 0.341773, 0.540725", \
            "0.268203, 0.291744, 0.327994, 0.394438, 0.590598", \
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
            "0.126251, 0.15207, 0.19638, 0.284864, 0.549184", \
            "0.154303, 0.176384, 0.214521, 0.294134, 0.548809", \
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
            "0.171909, 0.173113, 0.174424, 0.175843, 0.176904", \
            "0.16976, 0.170757, 0.172061, 0.173751, 0.175518", \
            "0.171013, 0.171342, 0.171991, 0.173141, 0.174851", \
            "0.179875, 0.179129, 0.178358, 0.177664, 0.177195", \
            "0.206534, 0.204271, 0.201271, 0.197079, 0.19067" \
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
            "-0.0332523, -0.0315471, -0.0294212, -0.0267986, -0.0236023", \
            "-0.0361121, -0.0346728, -0.0326739, -0.0298031, -0.0255329", \
            "-0.0369266, -0.0360813, -0.0347235, -0.0323981, -0.0280201", \
            "-0.0298071, -0.0299277, -0.0298943, -0.0293897, -0.0272786", \
            "-0.00459591, -0.00603711, -0.00797224, -0.0106793, -0.0144815" \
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
            "0.135588, 0.155147, 0.186947, 0.249309, 0.43347", \
            "0.142257, 0.161919, 0.193948, 0.25663, 0.441307", \
            "0.154788, 0.175836, 0.207684, 0.270055, 0.454659", \
            "0.171613, 0.194976, 0.231442, 0.29942, 0.484147", \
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
            "0.11667, 0.142181, 0.184994, 0.270393, 0.526381", \
            "0.116947, 0.142337, 0.18486, 0.270258, 0.526259", \
            "0.131447, 0.153859, 0.192652, 0.273029, 0.526183", \
            "0.166512, 0.188206, 0.224459, 0.296485, 0.534367", \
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
            "0.169646, 0.190562, 0.22456, 0.290827, 0.484859", \
            "0.1863, 0.206739, 0.240343, 0.306303, 0.500317", \
            "0.219602, 0.242336, 0.278135, 0.345232, 0.536448", \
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
            "0.125756, 0.152568, 0.196892, 0.285242, 0.549477", \
            "0.132445, 0.157355, 0.199378, 0.285035, 0.549066", \
            "0.16409, 0.187291, 0.224375, 0.302196, 0.552465", \
            "0.225156, 0.24975, 0.289258, 0.365033, 0.59121" \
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
            "0.186135, 0.18655, 0.18699, 0.187446, 0.187697", \
            "0.183885, 0.184394, 0.185011, 0.185754, 0.186448", \
            "0.184606, 0.18477, 0.185059, 0.18555, 0.186205", \
            "0.193901, 0.193027, 0.192008, 0.190823, 0.189347", \
            "0.224149, 0.221606, 0.218167, 0.213218, 0.205303" \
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
            "-0.0348231, -0.0344269, -0.0339584, -0.0333848, -0.0325853", \
            "-0.037831, -0.0373382, -0.036696, -0.0358244, -0.0345167", \
            "-0.0380098, -0.0378527, -0.0375532, -0.0369748, -0.0358021", \
            "-0.0285905, -0.0293048, -0.0301795, -0.0312319, -0.0323796", \
            "0.00122505, -0.000783557, -0.00360319, -0.00785116, -0.0150374" \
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
            "0.136694, 0.162726, 0.205625, 0.291247, 0.547233", \
            "0.139822, 0.163073, 0.205444, 0.291222, 0.54725", \
            "0.16253, 0.181834, 0.217132, 0.294091, 0.547279", \
            "0.210154, 0.232679, 0.261286, 0.327313, 0.554184", \
            "0.279807, 0.302535, 0.340668, 0.41526, 0.617434" \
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
            "0.169026, 0.190305, 0.224909, 0.292247, 0.48826", \
            "0.194789, 0.215587, 0.249633, 0.31635, 0.512035", \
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
            "0.125053, 0.1517, 0.195912, 0.284067, 0.548294", \
            "0.129312, 0.154053, 0.196418, 0.284019, 0.548293", \
            "0.163183, 0.186189, 0.222707, 0.299714, 0.549173", \
            "0.223091, 0.250555, 0.294343, 0.374129, 0.594312" \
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
            "0.113423, 0.114691, 0.115986, 0.11741, 0.118523", \
            "0.112781, 0.11366, 0.114753, 0.116213, 0.11776", \
            "0.115457, 0.11557, 0.115872, 0.116594, 0.117698", \
            "0.125553, 0.124506, 0.123358, 0.122116, 0.120763", \
            "0.151084, 0.148726, 0.145592, 0.141182, 0.134237" \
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
            "0.00523163, 0.00655719, 0.00826187, 0.0103594, 0.0128865", \
            "0.00425535, 0.00530607, 0.00675983, 0.00886064, 0.0119564", \
            "0.00567163, 0.00614125, 0.00692001, 0.00832571, 0.0110569", \
            "0.0141212, 0.0137222, 0.0133209, 0.0130194, 0.0133758", \
            "0.0382059, 0.036803, 0.0348245, 0.0318424, 0.0269264" \
          );
        }
      }
    }
  }
  cell (om_buf_2) {
    area : 19.9584;
    cell_leakage_power : 201.403;
    leakage_power () {
      when : "!A";
      value : 243.113;
    }
    leakage_power () {
      when : "A";
      value : 159.693;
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
      capacitance : 0.00592915;
      rise_capacitance : 0.00592767;
      fall_capacitance : 0.00593063;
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
            "0.138007, 0.153335, 0.174401, 0.210206, 0.306457", \
            "0.152273, 0.167539, 0.188521, 0.224276, 0.320564", \
            "0.183093, 0.198297, 0.219161, 0.254753, 0.350914", \
            "0.228695, 0.245466, 0.26794, 0.305024, 0.401973", \
            "0.291954, 0.310693, 0.335535, 0.375545, 0.474715" \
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
            "0.0379913, 0.0510815, 0.071316, 0.111991, 0.240644", \
            "0.0385308, 0.0512685, 0.0712653, 0.112014, 0.240603", \
            "0.0398395, 0.0524079, 0.0724896, 0.112701, 0.240826", \
            "0.0465299, 0.0599148, 0.079529, 0.118021, 0.242755", \
            "0.0561569, 0.0703661, 0.0903757, 0.128306, 0.248261" \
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
            "0.143105, 0.159767, 0.183489, 0.225849, 0.343709", \
            "0.159133, 0.175608, 0.19921, 0.241455, 0.359302", \
            "0.190578, 0.206914, 0.230166, 0.271973, 0.389512", \
            "0.234529, 0.252067, 0.276258, 0.318767, 0.436446", \
            "0.294311, 0.313373, 0.339255, 0.382645, 0.500197" \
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
            "0.0362948, 0.0505998, 0.0742952, 0.122688, 0.274173", \
            "0.0360504, 0.0507877, 0.074297, 0.122695, 0.274167", \
            "0.0374741, 0.0517646, 0.0753251, 0.123319, 0.2743", \
            "0.0429983, 0.0577682, 0.0810699, 0.127717, 0.275947", \
            "0.0510324, 0.066774, 0.089601, 0.13407, 0.27982" \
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
            "0.0486911, 0.0486039, 0.0490996, 0.0500596, 0.0512921", \
            "0.0488455, 0.0486877, 0.049058, 0.0498959, 0.0511613", \
            "0.053044, 0.0523982, 0.0522573, 0.052607, 0.0536167", \
            "0.0659367, 0.0643485, 0.0633204, 0.0626692, 0.0627654", \
            "0.0938075, 0.0909956, 0.0887501, 0.0868319, 0.0852923" \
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
            "0.0952221, 0.0955337, 0.0965082, 0.0982466, 0.100779", \
            "0.0950571, 0.0952774, 0.0961118, 0.0977134, 0.100244", \
            "0.0987824, 0.0985801, 0.0987981, 0.0997119, 0.101874", \
            "0.109772, 0.108878, 0.108301, 0.108204, 0.109303", \
            "0.134984, 0.13324, 0.131678, 0.130262, 0.129509" \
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
      capacitance : 0.00510183;
      rise_capacitance : 0.00510183;
      fall_capacitance : 0.00510183;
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
            "0.21875, 0.171875, -0.015625", \
            "0.257813, 0.210938, 0.0234375", \
            "0.351563, 0.304688, 0.117188" \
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
            "0.21875, 0.1875, 0.09375", \
            "0.257813, 0.21875, 0.132812", \
            "0.335938, 0.296875, 0.203125" \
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
            "0.015625, 0.0625, 0.21875", \
            "-0.0234375, 0.0234375, 0.179688", \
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
            "-0.195313, -0.15625, -0.0703125", \
            "-0.226562, -0.195313, -0.109375", \
            "-0.304688, -0.273438, -0.179688" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0051718;
      rise_capacitance : 0.0051718;
      fall_capacitance : 0.0051718;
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
      capacitance : 0.011348;
      rise_capacitance : 0.011348;
      fall_capacitance : 0.011348;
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
            "-0.0234375, -0.0703125, -0.25", \
            "0.132812, 0.0859375, -0.101562" \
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
            "0.785387, 0.817202, 0.861688, 0.937397, 1.13461", \
            "0.798998, 0.830782, 0.875277, 0.950991, 1.14819", \
            "0.829417, 0.861241, 0.905732, 0.981436, 1.17865", \
            "0.893202, 0.925019, 0.969527, 1.04523, 1.24243", \
            "1.00631, 1.0381, 1.0826, 1.15828, 1.35544" \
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
            "0.0800654, 0.107639, 0.149738, 0.231459, 0.482454", \
            "0.0798813, 0.107651, 0.149862, 0.231491, 0.48243", \
            "0.0801004, 0.107589, 0.149685, 0.231427, 0.482459", \
            "0.0799613, 0.107472, 0.149881, 0.231418, 0.482453", \
            "0.079978, 0.107517, 0.149935, 0.231469, 0.48247" \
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
            "0.909993, 0.9374, 0.978681, 1.05753, 1.28827", \
            "0.923553, 0.950968, 0.992256, 1.07111, 1.30185", \
            "0.954154, 0.981552, 1.02283, 1.10167, 1.33242", \
            "1.01831, 1.04567, 1.08696, 1.16581, 1.39655", \
            "1.12621, 1.15362, 1.1949, 1.27375, 1.50449" \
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
            "0.0633614, 0.0919834, 0.138131, 0.235029, 0.540037", \
            "0.0635301, 0.0919212, 0.138131, 0.235005, 0.540017", \
            "0.0634003, 0.0919774, 0.138108, 0.23503, 0.540043", \
            "0.0633329, 0.0918445, 0.13798, 0.235032, 0.540047", \
            "0.0634828, 0.0919552, 0.138138, 0.235017, 0.540026" \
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
            "0.184381, 0.214984, 0.259363, 0.341267, 0.576992", \
            "0.200003, 0.230479, 0.274772, 0.356676, 0.592521", \
            "0.231365, 0.2614, 0.305329, 0.387027, 0.62293", \
            "0.278771, 0.31009, 0.354773, 0.436333, 0.671648", \
            "0.336376, 0.370101, 0.416363, 0.498765, 0.733867" \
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
            "0.0567043, 0.0857498, 0.134401, 0.235363, 0.544299", \
            "0.0565817, 0.0857753, 0.13447, 0.235389, 0.544271", \
            "0.0572295, 0.0864562, 0.134867, 0.235565, 0.544294", \
            "0.0640327, 0.0926107, 0.13948, 0.237686, 0.544428", \
            "0.0745643, 0.103168, 0.148657, 0.243567, 0.546664" \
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
            "0.324597, 0.321882, 0.320025, 0.318897, 0.318417", \
            "0.323733, 0.321018, 0.319161, 0.318033, 0.317559", \
            "0.324402, 0.321684, 0.319827, 0.318699, 0.318234", \
            "0.330399, 0.327675, 0.325803, 0.324648, 0.324177", \
            "0.350706, 0.347907, 0.345933, 0.344637, 0.34404" \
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
            "0.343983, 0.341679, 0.340275, 0.339711, 0.339852", \
            "0.343398, 0.341094, 0.33969, 0.339126, 0.33927", \
            "0.344226, 0.341925, 0.340524, 0.33996, 0.340104", \
            "0.349893, 0.347595, 0.346191, 0.345624, 0.345795", \
            "0.367347, 0.365052, 0.363657, 0.36309, 0.363276" \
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
            "0.332883, 0.331678, 0.331226, 0.331389, 0.33187", \
            "0.331695, 0.330406, 0.329933, 0.330098, 0.330637", \
            "0.332679, 0.331128, 0.330402, 0.330405, 0.331005", \
            "0.342313, 0.340221, 0.33891, 0.338371, 0.338688", \
            "0.371469, 0.368718, 0.366652, 0.365228, 0.364678" \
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
            "0.707197, 0.743677, 0.79295, 0.875815, 1.08811", \
            "0.720741, 0.757263, 0.806525, 0.88939, 1.10169", \
            "0.751345, 0.787825, 0.837101, 0.919968, 1.13226", \
            "0.815425, 0.851953, 0.901226, 0.984095, 1.19639", \
            "0.923381, 0.959877, 1.00914, 1.09201, 1.30432" \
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
            "0.0837186, 0.113061, 0.158287, 0.246361, 0.498353", \
            "0.0836611, 0.113058, 0.158213, 0.246344, 0.498361", \
            "0.0837761, 0.113036, 0.158294, 0.246363, 0.498344", \
            "0.0837997, 0.113189, 0.158234, 0.246387, 0.498322", \
            "0.0835633, 0.113044, 0.158231, 0.246332, 0.498355" \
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
            "0.553985, 0.593931, 0.649338, 0.744058, 0.992702", \
            "0.567608, 0.607538, 0.662924, 0.757646, 1.00629", \
            "0.598021, 0.637972, 0.693384, 0.788098, 1.03674", \
            "0.661838, 0.701784, 0.757184, 0.851877, 1.1005", \
            "0.775134, 0.815081, 0.870434, 0.965039, 1.21356" \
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
            "0.0841619, 0.119126, 0.170976, 0.269734, 0.563201", \
            "0.0841954, 0.11915, 0.170938, 0.269725, 0.563197", \
            "0.0841094, 0.119088, 0.170983, 0.269737, 0.563203", \
            "0.0841886, 0.118966, 0.170952, 0.269728, 0.563222", \
            "0.0848588, 0.119611, 0.17157, 0.270252, 0.563465" \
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
            "0.505326, 0.541553, 0.589922, 0.6698, 0.87165", \
            "0.520558, 0.556798, 0.60515, 0.685028, 0.886868", \
            "0.550637, 0.586852, 0.63521, 0.715077, 0.916916", \
            "0.598791, 0.634949, 0.683262, 0.76308, 0.964876", \
            "0.660085, 0.696192, 0.744528, 0.824344, 1.02613" \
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
            "0.0844892, 0.11277, 0.155248, 0.236463, 0.484855", \
            "0.084368, 0.112655, 0.155326, 0.236443, 0.484856", \
            "0.0844905, 0.112757, 0.155269, 0.236468, 0.484855", \
            "0.084409, 0.112638, 0.155323, 0.23648, 0.48485", \
            "0.084447, 0.112743, 0.155324, 0.236662, 0.484906" \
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
      capacitance : 0.00382615;
      rise_capacitance : 0.00382513;
      fall_capacitance : 0.00382717;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00393793;
      rise_capacitance : 0.00393693;
      fall_capacitance : 0.00393893;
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
