library (asdec_periphery_typ_1p20V_25C) {
  comment : "Written by asdec.characterise from ngspice runs on the netlists of signoff extract; regenerate it with make lib";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  default_operating_conditions : typ_1p20V_25C;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  lu_table_template (delay_static) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.1, 0.25, 0.6" \
    );
    index_2 ( \
      "0.001, 0.003, 0.008, 0.016, 0.03" \
    );
  }
  lu_table_template (delay_passed) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.1, 0.25, 0.6" \
    );
    index_2 ( \
      "0.0005, 0.001, 0.002, 0.0035, 0.005" \
    );
  }
  power_lut_template (energy_static) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.1, 0.25, 0.6" \
    );
    index_2 ( \
      "0.001, 0.003, 0.008, 0.016, 0.03" \
    );
  }
  power_lut_template (energy_passed) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.1, 0.25, 0.6" \
    );
    index_2 ( \
      "0.0005, 0.001, 0.002, 0.0035, 0.005" \
    );
  }
  cell (asdec_postdec_nand2) {
    area : 9.072;
    cell_leakage_power : 73.6584;
    leakage_power () {
      value : 41.1213;
      when : "!A & !B";
    }
    leakage_power () {
      value : 61.2113;
      when : "!A & B";
    }
    leakage_power () {
      value : 35.2724;
      when : "A & !B";
    }
    leakage_power () {
      value : 157.029;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0039939;
      rise_capacitance : 0.00399211;
      fall_capacitance : 0.0039939;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00422233;
      rise_capacitance : 0.00422233;
      fall_capacitance : 0.00416376;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0186532, 0.0244312, 0.0384956, 0.0606481, 0.0992847", \
            "0.0308319, 0.0369469, 0.0511599, 0.0735402, 0.112317", \
            "0.0462865, 0.0569575, 0.0763151, 0.0993338, 0.138198", \
            "0.0669529, 0.0849349, 0.118136, 0.155807, 0.203185", \
            "0.0906253, 0.118786, 0.172282, 0.234788, 0.314363" \
          );
        }
        rise_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0153614, 0.0232498, 0.0431358, 0.0750462, 0.130962", \
            "0.0191013, 0.0250619, 0.0431322, 0.07502, 0.130964", \
            "0.0334072, 0.0396778, 0.0526698, 0.0784738, 0.131044", \
            "0.0585511, 0.0694549, 0.0891975, 0.112194, 0.150941", \
            "0.100553, 0.1186, 0.15194, 0.189706, 0.237533" \
          );
        }
        cell_fall (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0254858, 0.0340343, 0.0547302, 0.0874239, 0.144387", \
            "0.0366032, 0.0450973, 0.0659928, 0.0989476, 0.156123", \
            "0.0545346, 0.0666681, 0.0896649, 0.122476, 0.179707", \
            "0.0808041, 0.100394, 0.137441, 0.180968, 0.239948", \
            "0.117487, 0.14725, 0.204865, 0.273747, 0.363796" \
          );
        }
        fall_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0207597, 0.0314593, 0.0585001, 0.101781, 0.177475", \
            "0.0227365, 0.0320494, 0.0585358, 0.101774, 0.177497", \
            "0.0358233, 0.0436108, 0.0636644, 0.102541, 0.177478", \
            "0.0607009, 0.0730981, 0.096618, 0.126632, 0.187113", \
            "0.102108, 0.121837, 0.159032, 0.202534, 0.260496" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0220951, 0.0279472, 0.0421052, 0.0643845, 0.103107", \
            "0.0346508, 0.0405396, 0.0548693, 0.0773024, 0.116138", \
            "0.0532356, 0.0626473, 0.0805225, 0.103195, 0.142099", \
            "0.0790581, 0.0949605, 0.125536, 0.161349, 0.20733", \
            "0.110187, 0.13531, 0.184812, 0.244286, 0.321394" \
          );
        }
        rise_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0181954, 0.0261586, 0.0461186, 0.0781125, 0.134104", \
            "0.0204095, 0.0272376, 0.0460628, 0.0780669, 0.134096", \
            "0.034225, 0.0404444, 0.0542118, 0.080941, 0.134125", \
            "0.0602405, 0.0706862, 0.0900799, 0.112936, 0.152829", \
            "0.102584, 0.120504, 0.153507, 0.190923, 0.238492" \
          );
        }
        cell_fall (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0306106, 0.0391172, 0.0597578, 0.0924203, 0.149365", \
            "0.0420868, 0.0506266, 0.0715801, 0.104525, 0.161689", \
            "0.0601595, 0.0708631, 0.093157, 0.126236, 0.18362", \
            "0.0877613, 0.104772, 0.137587, 0.178507, 0.238103", \
            "0.123735, 0.151636, 0.20443, 0.266709, 0.349717" \
          );
        }
        fall_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0207839, 0.0314687, 0.0585013, 0.101781, 0.177476", \
            "0.021078, 0.031575, 0.058538, 0.101764, 0.1775", \
            "0.0288836, 0.0379455, 0.061207, 0.102072, 0.177488", \
            "0.049274, 0.060363, 0.0840648, 0.118313, 0.184166", \
            "0.0903207, 0.105588, 0.136359, 0.176329, 0.237484" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.00519532, 0.00528742, 0.00537618, 0.00542217, 0.00544886", \
            "0.00496329, 0.00505099, 0.00519031, 0.00529549, 0.00537099", \
            "0.00495386, 0.00497932, 0.00505751, 0.00515814, 0.00526065", \
            "0.00528866, 0.0052295, 0.00516977, 0.00516037, 0.005198", \
            "0.00642412, 0.00624169, 0.00597133, 0.00574984, 0.00557226" \
          );
        }
        fall_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "-0.00022201, -0.000149024, -7.84753e-05, -4.18047e-05, -2.03931e-05", \
            "-0.000445775, -0.000368916, -0.00025012, -0.000161183, -9.7158e-05", \
            "-0.000456491, -0.000433561, -0.000365729, -0.000280256, -0.000193517", \
            "-0.000141171, -0.000195444, -0.000252176, -0.000265693, -0.000238615", \
            "0.000948282, 0.000772397, 0.000515558, 0.000303976, 0.000130562" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.00650389, 0.00655055, 0.00660195, 0.0066346, 0.00666065", \
            "0.0062679, 0.00633445, 0.00643803, 0.00651928, 0.00658347", \
            "0.00622349, 0.00625088, 0.00632052, 0.00640536, 0.00649294", \
            "0.00650925, 0.00646842, 0.00642587, 0.00642219, 0.00645672", \
            "0.00756608, 0.00743051, 0.00720615, 0.00700821, 0.00684466" \
          );
        }
        fall_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "-5.13124e-05, 1.58966e-05, 7.93889e-05, 0.000112166, 0.000131307", \
            "-0.000291894, -0.000208279, -8.83112e-05, -2.29625e-06, 5.83944e-05", \
            "-0.000395666, -0.000344095, -0.000244738, -0.000142974, -4.84333e-05", \
            "-0.000337093, -0.000331353, -0.000301455, -0.00024829, -0.000170632", \
            "0.000340747, 0.000232675, 9.831e-05, 1.05729e-05, -4.05559e-05" \
          );
        }
      }
    }
  }
  cell (asdec_postdec_nor2) {
    area : 9.072;
    cell_leakage_power : 75.869;
    leakage_power () {
      value : 74.9623;
      when : "!A & !B";
    }
    leakage_power () {
      value : 69.5098;
      when : "!A & B";
    }
    leakage_power () {
      value : 96.816;
      when : "A & !B";
    }
    leakage_power () {
      value : 62.1878;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00395247;
      rise_capacitance : 0.00395247;
      fall_capacitance : 0.00395121;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00422329;
      rise_capacitance : 0.00422289;
      fall_capacitance : 0.00422329;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0322884, 0.0443858, 0.0737327, 0.119964, 0.200437", \
            "0.0421806, 0.0540423, 0.0834638, 0.129993, 0.210779", \
            "0.0603708, 0.0754128, 0.105107, 0.151356, 0.232151", \
            "0.0855772, 0.109078, 0.153968, 0.207447, 0.287532", \
            "0.118701, 0.153097, 0.22081, 0.303134, 0.412332" \
          );
        }
        rise_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0302316, 0.046172, 0.0862686, 0.150305, 0.262401", \
            "0.031369, 0.0461765, 0.086267, 0.150305, 0.262403", \
            "0.0454165, 0.0563418, 0.0893345, 0.150284, 0.262396", \
            "0.0713002, 0.0882084, 0.121223, 0.168895, 0.266976", \
            "0.113224, 0.13858, 0.187919, 0.247441, 0.33065" \
          );
        }
        cell_fall (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0161191, 0.0206996, 0.0318747, 0.0494925, 0.0802099", \
            "0.0287595, 0.0341416, 0.0454395, 0.0632155, 0.0940399", \
            "0.0446217, 0.0541706, 0.0711663, 0.0904498, 0.121325", \
            "0.0671874, 0.0837084, 0.113631, 0.147036, 0.188584", \
            "0.0956547, 0.122434, 0.172122, 0.228891, 0.299976" \
          );
        }
        fall_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0113926, 0.0170692, 0.0318711, 0.0555418, 0.0970837", \
            "0.0152417, 0.0193824, 0.0322868, 0.0555699, 0.0970728", \
            "0.0281665, 0.0330822, 0.0425471, 0.0601274, 0.0976357", \
            "0.0522398, 0.0609773, 0.0765742, 0.094331, 0.120421", \
            "0.0940656, 0.109357, 0.136542, 0.166464, 0.203651" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0385438, 0.0505828, 0.0799106, 0.126145, 0.206644", \
            "0.0488735, 0.0608426, 0.0904038, 0.137015, 0.217869", \
            "0.0652798, 0.079285, 0.109119, 0.155728, 0.236784", \
            "0.0885456, 0.108886, 0.14939, 0.202072, 0.283475", \
            "0.117547, 0.148529, 0.208623, 0.282284, 0.385102" \
          );
        }
        rise_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0301316, 0.0462401, 0.0862719, 0.150286, 0.2624", \
            "0.0302422, 0.0462513, 0.0862656, 0.150303, 0.262388", \
            "0.038726, 0.051678, 0.0880128, 0.150297, 0.262398", \
            "0.0600242, 0.0752721, 0.109788, 0.163007, 0.266132", \
            "0.101552, 0.120947, 0.162439, 0.219876, 0.311421" \
          );
        }
        cell_fall (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.018947, 0.0237105, 0.0350974, 0.0529174, 0.0838019", \
            "0.0321834, 0.0370955, 0.0486186, 0.0665385, 0.0975066", \
            "0.0510669, 0.0594818, 0.0751064, 0.0938104, 0.124809", \
            "0.0792263, 0.093561, 0.120807, 0.152389, 0.192572", \
            "0.116539, 0.139755, 0.184935, 0.238438, 0.306952" \
          );
        }
        fall_transition (delay_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.0138178, 0.0198161, 0.0345805, 0.0582886, 0.0998585", \
            "0.016426, 0.0212934, 0.0347153, 0.0582996, 0.0998391", \
            "0.029105, 0.0339038, 0.0436909, 0.0621491, 0.100242", \
            "0.0538753, 0.0622323, 0.0774648, 0.0951259, 0.121823", \
            "0.0960345, 0.110981, 0.137769, 0.167426, 0.204478" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.00524741, 0.00532964, 0.00541638, 0.0054643, 0.00549322", \
            "0.00507073, 0.00513214, 0.00523944, 0.00533155, 0.00540447", \
            "0.00509423, 0.00510489, 0.00514882, 0.00521684, 0.0052988", \
            "0.00542152, 0.0053641, 0.00529628, 0.00526418, 0.00526934", \
            "0.00648224, 0.00631485, 0.00606778, 0.00585654, 0.005672" \
          );
        }
        fall_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "-0.000417319, -0.000340731, -0.000272345, -0.000239269, -0.000220646", \
            "-0.000642513, -0.000541088, -0.000404449, -0.000314451, -0.000254978", \
            "-0.0006965, -0.000647807, -0.000538729, -0.000429784, -0.000336503", \
            "-0.000418345, -0.000461931, -0.000487483, -0.000460681, -0.000398201", \
            "0.000643217, 0.000467695, 0.000217516, 2.88808e-05, -0.000102685" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "0.00659122, 0.00667176, 0.00675806, 0.00680942, 0.00684522", \
            "0.00637792, 0.00645163, 0.0065709, 0.00667111, 0.00675265", \
            "0.00630132, 0.0063443, 0.00642889, 0.00652503, 0.00662896", \
            "0.00638531, 0.00638294, 0.00640076, 0.00644195, 0.00651071", \
            "0.00712377, 0.00700087, 0.00684381, 0.00673732, 0.00666991" \
          );
        }
        fall_power (energy_static) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.003, 0.008, 0.016, 0.03" \
          );
          values ( \
            "1.37947e-05, 4.65005e-05, 7.92997e-05, 9.86354e-05, 0.000113235", \
            "-0.000240062, -0.000170978, -7.8012e-05, -1.41015e-05, 3.18817e-05", \
            "-0.00033481, -0.000292476, -0.000205538, -0.000120654, -4.62981e-05", \
            "-0.000104889, -0.000136128, -0.000155892, -0.000136132, -8.81809e-05", \
            "0.000895686, 0.00076057, 0.000544556, 0.000365843, 0.000231604" \
          );
        }
      }
    }
  }
}
