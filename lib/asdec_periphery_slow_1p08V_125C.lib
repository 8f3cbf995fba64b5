library (asdec_periphery_slow_1p08V_125C) {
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
  nom_temperature : 125.0;
  nom_voltage : 1.08;
  default_operating_conditions : slow_1p08V_125C;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125.0;
    voltage : 1.08;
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
  lu_table_template (delay_line) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.1, 0.25, 0.6" \
    );
    index_2 ( \
      "0.001, 0.008, 0.03, 0.1, 0.3" \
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
  power_lut_template (energy_line) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.1, 0.25, 0.6" \
    );
    index_2 ( \
      "0.001, 0.008, 0.03, 0.1, 0.3" \
    );
  }
  cell (asdec_linedrv_tri) {
    area : 19.9584;
    cell_leakage_power : 1446.09;
    leakage_power () {
      value : 1045.72;
      when : "!A & !OE";
    }
    leakage_power () {
      value : 1824.47;
      when : "!A & OE";
    }
    leakage_power () {
      value : 745.378;
      when : "A & !OE";
    }
    leakage_power () {
      value : 2168.81;
      when : "A & OE";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00682321;
      rise_capacitance : 0.00682247;
      fall_capacitance : 0.00682321;
    }
    pin (OE) {
      direction : input;
      capacitance : 0.00674101;
      rise_capacitance : 0.00674101;
      fall_capacitance : 0.00668628;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!OE";
      capacitance : 0.00325318;
      rise_capacitance : 0.00325266;
      fall_capacitance : 0.00325318;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "OE";
        cell_rise (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.101065, 0.123515, 0.175404, 0.327384, 0.758859", \
            "0.110925, 0.133251, 0.185283, 0.337407, 0.768906", \
            "0.133806, 0.156012, 0.208177, 0.360568, 0.792211", \
            "0.188897, 0.212889, 0.265807, 0.418399, 0.850228", \
            "0.271116, 0.301517, 0.359065, 0.513719, 0.945358" \
          );
        }
        rise_transition (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0254737, 0.0461056, 0.110587, 0.324503, 0.94195", \
            "0.0255899, 0.0462151, 0.110603, 0.324503, 0.94195", \
            "0.0258267, 0.0464382, 0.110687, 0.324516, 0.941946", \
            "0.0305772, 0.0498356, 0.111672, 0.324555, 0.94195", \
            "0.0450427, 0.0627556, 0.119235, 0.3274, 0.942" \
          );
        }
        cell_fall (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0996451, 0.121976, 0.170061, 0.301089, 0.668072", \
            "0.108943, 0.131127, 0.179273, 0.310364, 0.677363", \
            "0.131252, 0.153164, 0.201384, 0.332679, 0.699768", \
            "0.181785, 0.205228, 0.254653, 0.386287, 0.753511", \
            "0.252753, 0.281105, 0.334689, 0.46935, 0.837076" \
          );
        }
        fall_transition (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0259315, 0.0436883, 0.0950196, 0.262984, 0.754303", \
            "0.0259441, 0.0437856, 0.0950386, 0.262981, 0.754326", \
            "0.0262527, 0.0439352, 0.095048, 0.262979, 0.754329", \
            "0.0316173, 0.0480854, 0.096851, 0.263175, 0.754329", \
            "0.0454153, 0.0604088, 0.105364, 0.26804, 0.755046" \
          );
        }
      }
      timing () {
        related_pin : "OE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.100116, 0.121765, 0.173257, 0.325082, 0.756541", \
            "0.112592, 0.134251, 0.185741, 0.33758, 0.769039", \
            "0.135892, 0.157537, 0.209029, 0.360856, 0.792319", \
            "0.188552, 0.211587, 0.263675, 0.415491, 0.84693", \
            "0.271814, 0.300126, 0.356768, 0.510164, 0.941259" \
          );
        }
        rise_transition (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0270127, 0.047488, 0.111102, 0.324541, 0.941948", \
            "0.0269076, 0.0475079, 0.111089, 0.32453, 0.94195", \
            "0.0269693, 0.0474969, 0.111079, 0.324539, 0.941946", \
            "0.0299506, 0.0497594, 0.111792, 0.324572, 0.941947", \
            "0.0404493, 0.0599557, 0.118462, 0.326601, 0.941985" \
          );
        }
        cell_fall (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.149886, 0.171534, 0.21938, 0.350246, 0.717136", \
            "0.162791, 0.184455, 0.232314, 0.363191, 0.730075", \
            "0.189344, 0.211027, 0.258885, 0.389762, 0.756648", \
            "0.242136, 0.263835, 0.311713, 0.442594, 0.809484", \
            "0.320523, 0.342377, 0.390382, 0.521309, 0.888207" \
          );
        }
        fall_transition (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0280544, 0.0458501, 0.0961224, 0.263106, 0.754299", \
            "0.0280273, 0.0457787, 0.0960935, 0.263131, 0.754319", \
            "0.0280858, 0.0458505, 0.0961232, 0.263134, 0.7543", \
            "0.0280636, 0.0457956, 0.0961024, 0.263136, 0.75433", \
            "0.0285422, 0.0461934, 0.0963377, 0.263201, 0.754336" \
          );
        }
      }
      timing () {
        related_pin : "OE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0876499, 0.0876849, 0.0878218, 0.0880493, 0.0878433", \
            "0.100158, 0.100183, 0.100275, 0.100423, 0.100284", \
            "0.126541, 0.126598, 0.126762, 0.12701, 0.126774", \
            "0.178923, 0.178948, 0.179019, 0.17912, 0.179012", \
            "0.25175, 0.251768, 0.251816, 0.251886, 0.251803" \
          );
        }
        rise_transition (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.019551, 0.0195817, 0.0196652, 0.0197995, 0.0197645", \
            "0.0198873, 0.0199199, 0.0200109, 0.0201423, 0.0200653", \
            "0.0201751, 0.0202077, 0.0202997, 0.0204319, 0.0203832", \
            "0.0255496, 0.0255788, 0.0256549, 0.0257661, 0.0257341", \
            "0.0368126, 0.0368361, 0.0368989, 0.0370105, 0.0370224" \
          );
        }
        cell_fall (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0483428, 0.0483708, 0.0484811, 0.048782, 0.0487075", \
            "0.0611024, 0.0611458, 0.0613033, 0.0616816, 0.0615873", \
            "0.0883801, 0.0884169, 0.0884712, 0.0886247, 0.0886089", \
            "0.13277, 0.13278, 0.132803, 0.132855, 0.132839", \
            "0.192806, 0.19281, 0.192812, 0.192826, 0.192815" \
          );
        }
        fall_transition (delay_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0197973, 0.0198129, 0.0198986, 0.0201023, 0.0200158", \
            "0.0206995, 0.0207379, 0.0208558, 0.0210173, 0.0209273", \
            "0.0348088, 0.0348382, 0.0349242, 0.0350626, 0.035103", \
            "0.0662997, 0.0663175, 0.0663937, 0.0665189, 0.0665936", \
            "0.121415, 0.12143, 0.121524, 0.12165, 0.121721" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "OE";
        rise_power (energy_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.00662916, 0.00693719, 0.00710808, 0.00712796, 0.00711856", \
            "0.00622506, 0.00649392, 0.0067065, 0.00677147, 0.00677056", \
            "0.00581625, 0.00604247, 0.00628549, 0.00643776, 0.00647975", \
            "0.00565136, 0.00584499, 0.00608813, 0.00630824, 0.0064167", \
            "0.00618016, 0.00633304, 0.00655222, 0.00679805, 0.00696713" \
          );
        }
        fall_power (energy_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.0155474, 0.0159446, 0.016214, 0.0162952, 0.0163132", \
            "0.0151668, 0.0155298, 0.0158221, 0.0159265, 0.0159493", \
            "0.0148632, 0.0151498, 0.0154607, 0.0156365, 0.0156921", \
            "0.0148004, 0.0149889, 0.015285, 0.0155412, 0.0156573", \
            "0.0154778, 0.015534, 0.0157385, 0.0160132, 0.0161882" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (energy_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.00724987, 0.00725234, 0.00725269, 0.00725113, 0.00724594", \
            "0.00690419, 0.00690819, 0.00690959, 0.00690967, 0.00690853", \
            "0.00666719, 0.00667044, 0.00667159, 0.00667173, 0.00667099", \
            "0.00663635, 0.00663731, 0.00663777, 0.00663783, 0.00663761", \
            "0.00710684, 0.00710597, 0.00710569, 0.00710547, 0.00710519" \
          );
        }
        fall_power (energy_line) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.001, 0.008, 0.03, 0.1, 0.3" \
          );
          values ( \
            "0.00924604, 0.00924743, 0.00924739, 0.00924519, 0.0092397", \
            "0.00902077, 0.00902366, 0.0090245, 0.00902383, 0.00902177", \
            "0.00883822, 0.00884221, 0.00884387, 0.00884473, 0.00884678", \
            "0.00880815, 0.00881251, 0.00881422, 0.00881465, 0.00881447", \
            "0.0091236, 0.00912795, 0.00912968, 0.00913014, 0.00913008" \
          );
        }
      }
    }
  }
  cell (asdec_mux2_tg) {
    area : 12.7008;
    cell_leakage_power : 790.233;
    leakage_power () {
      value : 622.958;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 966.039;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 976.658;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 1078.74;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 735.656;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 1319.74;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 139.5;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 482.581;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00597288;
      rise_capacitance : 0.00597288;
      fall_capacitance : 0.00597269;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00600249;
      rise_capacitance : 0.0060017;
      fall_capacitance : 0.00600249;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00679926;
      rise_capacitance : 0.00679829;
      fall_capacitance : 0.00679926;
    }
    pin (Y) {
      direction : output;
      function : "(A0 & !S) | (A1 & S)";
      max_capacitance : 0.005;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0123647, 0.0138209, 0.0166796, 0.0210675, 0.0255763", \
            "0.022865, 0.0245108, 0.0273099, 0.0311621, 0.0347729", \
            "0.0356819, 0.038309, 0.0430721, 0.0494459, 0.0550449", \
            "0.0510746, 0.0553387, 0.0632199, 0.0737793, 0.0831591", \
            "0.0643953, 0.07059, 0.0823715, 0.0986308, 0.11349" \
          );
        }
        rise_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0286565, 0.0312093, 0.0363374, 0.0442946, 0.0526789", \
            "0.0531785, 0.0548571, 0.0583433, 0.0640478, 0.0699123", \
            "0.113567, 0.114911, 0.117338, 0.120916, 0.125044", \
            "0.261093, 0.26289, 0.266543, 0.271842, 0.276776", \
            "0.607304, 0.608341, 0.610647, 0.614731, 0.61947" \
          );
        }
        cell_fall (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0166682, 0.0183013, 0.0214583, 0.0260676, 0.0305653", \
            "0.0263193, 0.0278755, 0.0306481, 0.0344873, 0.0383982", \
            "0.0397854, 0.0423325, 0.0470466, 0.0532908, 0.0587774", \
            "0.0553608, 0.0597236, 0.0676873, 0.0782874, 0.0876332", \
            "0.0682825, 0.074719, 0.0869008, 0.10358, 0.118689" \
          );
        }
        fall_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0297099, 0.0317503, 0.0362827, 0.0431115, 0.0499369", \
            "0.0493178, 0.0504797, 0.052982, 0.0570453, 0.0612399", \
            "0.106071, 0.106847, 0.108221, 0.109968, 0.112194", \
            "0.249422, 0.250176, 0.251935, 0.254794, 0.257528", \
            "0.595316, 0.594954, 0.594391, 0.594109, 0.594639" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0172822, 0.0189048, 0.0220943, 0.0268356, 0.0315472", \
            "0.0265748, 0.0281443, 0.0309155, 0.0348322, 0.0388297", \
            "0.0401002, 0.042617, 0.0472685, 0.0535087, 0.0590478", \
            "0.0561358, 0.0603473, 0.068116, 0.0785167, 0.0877639", \
            "0.069715, 0.0759397, 0.0877355, 0.103957, 0.118744" \
          );
        }
        rise_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0329068, 0.0355526, 0.0407751, 0.0490041, 0.057339", \
            "0.0552782, 0.057124, 0.0607523, 0.0663316, 0.0721987", \
            "0.114862, 0.116168, 0.118517, 0.122404, 0.126699", \
            "0.262058, 0.263969, 0.267736, 0.27315, 0.278111", \
            "0.607628, 0.608687, 0.611067, 0.615309, 0.62022" \
          );
        }
        cell_fall (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0138588, 0.0151648, 0.0178764, 0.0219436, 0.0260695", \
            "0.0249474, 0.0263281, 0.0291289, 0.0326196, 0.0360901", \
            "0.0387849, 0.0411794, 0.0457052, 0.0516959, 0.0570237", \
            "0.0554939, 0.0596631, 0.0672935, 0.0775205, 0.0866057", \
            "0.069852, 0.0761063, 0.0879387, 0.104176, 0.118933" \
          );
        }
        fall_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0236051, 0.0255132, 0.0297891, 0.0364442, 0.0430931", \
            "0.0457626, 0.0467123, 0.0487627, 0.0523554, 0.0562587", \
            "0.103869, 0.104574, 0.105807, 0.107298, 0.109013", \
            "0.24822, 0.248815, 0.250269, 0.252762, 0.255246", \
            "0.594936, 0.594546, 0.593905, 0.593446, 0.593737" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0 & A1";
        cell_rise (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0553727, 0.0567412, 0.0594222, 0.0634022, 0.0673728", \
            "0.0685761, 0.0699611, 0.0726767, 0.0767024, 0.0807243", \
            "0.0965245, 0.0979264, 0.100712, 0.104819, 0.108929", \
            "0.152407, 0.154342, 0.157942, 0.163092, 0.168045", \
            "0.229365, 0.23207, 0.237058, 0.243854, 0.250125" \
          );
        }
        rise_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0436852, 0.0459445, 0.0504262, 0.0572404, 0.0643653", \
            "0.0438083, 0.0457589, 0.0501575, 0.0568991, 0.0639028", \
            "0.0430561, 0.0451727, 0.0494888, 0.0563155, 0.0633826", \
            "0.0496478, 0.0517143, 0.0558417, 0.0623436, 0.0692102", \
            "0.0640578, 0.0660099, 0.0698765, 0.0758371, 0.0820971" \
          );
        }
        cell_fall (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0609319, 0.0623078, 0.0650597, 0.0690207, 0.0728957", \
            "0.0736608, 0.0751154, 0.0778765, 0.0819163, 0.0858544", \
            "0.100977, 0.102403, 0.105261, 0.109361, 0.113363", \
            "0.15578, 0.157671, 0.161257, 0.166292, 0.171051", \
            "0.227858, 0.230422, 0.235253, 0.24186, 0.247911" \
          );
        }
        fall_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0450247, 0.0467158, 0.0501699, 0.0555686, 0.0607527", \
            "0.0447382, 0.0464694, 0.0497909, 0.0548704, 0.0602062", \
            "0.0436512, 0.0453115, 0.0486875, 0.0539453, 0.0593927", \
            "0.0491083, 0.0507692, 0.0540638, 0.0593121, 0.0646263", \
            "0.062103, 0.06384, 0.0672273, 0.0722475, 0.0773002" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0 & !A1";
        cell_rise (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0266312, 0.0285426, 0.0323076, 0.0380302, 0.0438686", \
            "0.0396563, 0.0415429, 0.0453246, 0.0510874, 0.0570201", \
            "0.062412, 0.0652873, 0.0705666, 0.077688, 0.0841299", \
            "0.0958062, 0.100906, 0.110306, 0.12291, 0.134313", \
            "0.137922, 0.146421, 0.162206, 0.183515, 0.202822" \
          );
        }
        rise_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0235566, 0.0264753, 0.0323151, 0.0419072, 0.0516161", \
            "0.0248067, 0.0272295, 0.0328608, 0.0418955, 0.0517511", \
            "0.0388237, 0.0406268, 0.0444595, 0.0513084, 0.0589063", \
            "0.0704045, 0.0735706, 0.0799844, 0.0890173, 0.0972287", \
            "0.12356, 0.129117, 0.140123, 0.155879, 0.169856" \
          );
        }
        cell_fall (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0241257, 0.0256788, 0.0288765, 0.0336522, 0.0385233", \
            "0.0375353, 0.039145, 0.0423608, 0.047199, 0.0521383", \
            "0.0602639, 0.0628444, 0.0676041, 0.0740159, 0.0797975", \
            "0.0951956, 0.0998485, 0.108391, 0.119808, 0.130068", \
            "0.143006, 0.150845, 0.165414, 0.185, 0.202608" \
          );
        }
        fall_transition (delay_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.0188671, 0.0210705, 0.0257179, 0.0331985, 0.0409745", \
            "0.0203342, 0.0219782, 0.0262799, 0.0333319, 0.041014", \
            "0.033803, 0.03531, 0.0383377, 0.0433501, 0.0490392", \
            "0.0636056, 0.066286, 0.0715481, 0.079294, 0.086146", \
            "0.115541, 0.12034, 0.129776, 0.143494, 0.155506" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "-0.00343891, -0.00343943, -0.00343952, -0.00343917, -0.0034395", \
            "-0.00343758, -0.00343807, -0.00343805, -0.00343772, -0.00343799", \
            "-0.00343751, -0.0034377, -0.00343768, -0.00343745, -0.00343763", \
            "-0.00343737, -0.0034374, -0.0034374, -0.00343735, -0.0034374", \
            "-0.0034372, -0.00343721, -0.0034372, -0.00343719, -0.00343719" \
          );
        }
        fall_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.00343366, 0.00343382, 0.00343396, 0.00343405, 0.00343419", \
            "0.00343639, 0.00343639, 0.00343644, 0.00343651, 0.00343654", \
            "0.00343705, 0.00343703, 0.00343701, 0.003437, 0.00343699", \
            "0.00343715, 0.00343716, 0.00343716, 0.00343716, 0.00343716", \
            "0.00343733, 0.00343731, 0.00343726, 0.00343724, 0.00343724" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "-0.00158672, -0.00158683, -0.00158685, -0.00158698, -0.00158699", \
            "-0.00158468, -0.00158499, -0.00158497, -0.00158478, -0.00158494", \
            "-0.00158432, -0.00158449, -0.00158448, -0.00158429, -0.00158443", \
            "-0.00158413, -0.00158415, -0.00158414, -0.00158411, -0.00158413", \
            "-0.00158394, -0.00158394, -0.00158393, -0.00158392, -0.00158386" \
          );
        }
        fall_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.00158417, 0.00158424, 0.00158429, 0.00158459, 0.00158457", \
            "0.00158753, 0.00158745, 0.00158747, 0.00158761, 0.00158758", \
            "0.00158823, 0.00158822, 0.00158822, 0.00158822, 0.00158819", \
            "0.00158839, 0.00158839, 0.00158839, 0.0015884, 0.0015884", \
            "0.00158838, 0.00158838, 0.00158838, 0.00158838, 0.00158838" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "-0.00121544, -0.00121226, -0.00121004, -0.00120941, -0.00120554", \
            "-0.00142084, -0.00142059, -0.00141985, -0.00141829, -0.00141772", \
            "-0.0015331, -0.00153344, -0.0015332, -0.00153242, -0.00153254", \
            "-0.00149767, -0.00149748, -0.00149731, -0.00149706, -0.00149683", \
            "-0.00112951, -0.00112935, -0.00112913, -0.00112889, -0.00112857" \
          );
        }
        fall_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.00887629, 0.00887755, 0.00888112, 0.00888581, 0.0088878", \
            "0.0086682, 0.00866907, 0.00867113, 0.00867401, 0.00867609", \
            "0.00858046, 0.00858058, 0.00858113, 0.00858207, 0.00858268", \
            "0.00862727, 0.00862743, 0.00862781, 0.00862833, 0.00862871", \
            "0.0089754, 0.00897556, 0.00897589, 0.00897636, 0.00897676" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.00414019, 0.00414209, 0.00414597, 0.0041507, 0.00415317", \
            "0.00393138, 0.00393239, 0.00393476, 0.00393799, 0.00394028", \
            "0.00385484, 0.00385472, 0.0038549, 0.00385542, 0.00385579", \
            "0.00392582, 0.00392467, 0.0039229, 0.00392105, 0.00391971", \
            "0.00431824, 0.00431545, 0.00431094, 0.00430591, 0.00430218" \
          );
        }
        fall_power (energy_passed) {
          index_1 ( \
            "0.01, 0.04, 0.1, 0.25, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.0035, 0.005" \
          );
          values ( \
            "0.000894447, 0.000896657, 0.000900471, 0.000903734, 0.000907139", \
            "0.00067564, 0.000675234, 0.000678448, 0.00068372, 0.000685431", \
            "0.000577222, 0.000577148, 0.000577339, 0.000578367, 0.000578815", \
            "0.000644233, 0.00064311, 0.000641188, 0.000639074, 0.000637758", \
            "0.00105866, 0.00105552, 0.00105103, 0.0010459, 0.00104215" \
          );
        }
      }
    }
  }
  cell (asdec_postdec_nand2) {
    area : 9.072;
    cell_leakage_power : 311.826;
    leakage_power () {
      value : 42.0087;
      when : "!A & !B";
    }
    leakage_power () {
      value : 135.923;
      when : "!A & B";
    }
    leakage_power () {
      value : 119.397;
      when : "A & !B";
    }
    leakage_power () {
      value : 949.974;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00387499;
      rise_capacitance : 0.00387387;
      fall_capacitance : 0.00387499;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0040998;
      rise_capacitance : 0.0040998;
      fall_capacitance : 0.00404299;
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
            "0.0273598, 0.0363275, 0.0582476, 0.0929129, 0.153384", \
            "0.0402325, 0.0493795, 0.0715861, 0.106507, 0.16716", \
            "0.0629729, 0.0753274, 0.0984577, 0.133497, 0.19432", \
            "0.0962409, 0.118194, 0.157578, 0.201416, 0.262613", \
            "0.137703, 0.174519, 0.242125, 0.317969, 0.411836" \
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
            "0.0236492, 0.0360936, 0.0668859, 0.116307, 0.202764", \
            "0.024664, 0.0360752, 0.066912, 0.116309, 0.202757", \
            "0.038521, 0.0458717, 0.0700629, 0.116317, 0.20276", \
            "0.0703539, 0.0820966, 0.103985, 0.136465, 0.208511", \
            "0.124501, 0.145443, 0.182499, 0.223835, 0.278458" \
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
            "0.0404131, 0.0544329, 0.0886396, 0.142847, 0.237431", \
            "0.0510246, 0.0652473, 0.099931, 0.154517, 0.249369", \
            "0.074139, 0.08914, 0.123588, 0.178301, 0.273388", \
            "0.112177, 0.136994, 0.183425, 0.239675, 0.334444", \
            "0.165049, 0.204733, 0.279563, 0.366733, 0.479842" \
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
            "0.0344296, 0.0522537, 0.0967824, 0.168174, 0.293041", \
            "0.0343897, 0.0522529, 0.0968197, 0.168159, 0.293049", \
            "0.0440637, 0.0573561, 0.0972363, 0.168173, 0.293041", \
            "0.0759525, 0.0910085, 0.121247, 0.177597, 0.293518", \
            "0.130314, 0.154595, 0.199262, 0.252452, 0.33865" \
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
            "0.0326887, 0.0417784, 0.0638934, 0.0987638, 0.15942", \
            "0.0455834, 0.0548556, 0.0772397, 0.112301, 0.173093", \
            "0.0707055, 0.081641, 0.104186, 0.139367, 0.200297", \
            "0.110453, 0.129763, 0.165958, 0.207674, 0.268721", \
            "0.162032, 0.194656, 0.256878, 0.328883, 0.419836" \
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
            "0.027924, 0.0402659, 0.0712018, 0.120677, 0.207275", \
            "0.0278762, 0.0402415, 0.0711767, 0.120692, 0.207292", \
            "0.0386261, 0.0473877, 0.0733205, 0.120708, 0.207286", \
            "0.070714, 0.0824144, 0.104295, 0.138604, 0.21221", \
            "0.125947, 0.14639, 0.182993, 0.224262, 0.279572" \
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
            "0.0483524, 0.0622688, 0.0963849, 0.150551, 0.245111", \
            "0.0606383, 0.0748664, 0.109493, 0.164024, 0.258835", \
            "0.0839767, 0.0981832, 0.132927, 0.187745, 0.282863", \
            "0.125414, 0.146681, 0.189337, 0.245667, 0.341106", \
            "0.183887, 0.219557, 0.286506, 0.366278, 0.476364" \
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
            "0.0344133, 0.0521838, 0.0968241, 0.168156, 0.293051", \
            "0.0344232, 0.0522566, 0.0968098, 0.168166, 0.293045", \
            "0.0379514, 0.053864, 0.0968103, 0.168175, 0.293036", \
            "0.0595849, 0.075446, 0.111015, 0.173554, 0.293192", \
            "0.107434, 0.12781, 0.169228, 0.226196, 0.324162" \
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
            "0.0042023, 0.00425402, 0.00429989, 0.00432201, 0.00433438", \
            "0.00402395, 0.00410261, 0.00420206, 0.00426421, 0.00430411", \
            "0.00393302, 0.00398475, 0.00408216, 0.00416937, 0.00423956", \
            "0.00398431, 0.00398478, 0.00401405, 0.00407133, 0.00414557", \
            "0.00434699, 0.00428063, 0.0041989, 0.00415441, 0.00414801" \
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
            "-1.56989e-05, 2.66307e-05, 6.43406e-05, 8.2893e-05, 9.33723e-05", \
            "-0.000189095, -0.000122204, -3.69371e-05, 1.74294e-05, 5.29792e-05", \
            "-0.000269824, -0.000226143, -0.000144023, -6.93546e-05, -8.00695e-06", \
            "-0.000205724, -0.000208752, -0.000189943, -0.000146388, -8.65507e-05", \
            "0.000176445, 0.000111164, 2.51503e-05, -2.94646e-05, -5.16072e-05" \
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
            "0.0052246, 0.00524897, 0.00527531, 0.0052942, 0.0053119", \
            "0.00505217, 0.00510594, 0.00517683, 0.00522656, 0.00526538", \
            "0.00494271, 0.00498773, 0.005069, 0.0051427, 0.00520676", \
            "0.00495862, 0.00496712, 0.00500221, 0.00505827, 0.00512866", \
            "0.00526874, 0.00522465, 0.00516743, 0.00513854, 0.00514207" \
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
            "0.000117956, 0.000155573, 0.000189077, 0.000205659, 0.000215034", \
            "-4.97287e-05, 1.56354e-05, 9.57554e-05, 0.000145786, 0.000178234", \
            "-0.000160728, -0.00010663, -1.72813e-05, 5.81592e-05, 0.000118051", \
            "-0.000208181, -0.000180567, -0.000123169, -5.52202e-05, 1.9415e-05", \
            "-7.77444e-05, -9.01476e-05, -9.40336e-05, -7.8892e-05, -4.24566e-05" \
          );
        }
      }
    }
  }
  cell (asdec_postdec_nor2) {
    area : 9.072;
    cell_leakage_power : 404.746;
    leakage_power () {
      value : 263.572;
      when : "!A & !B";
    }
    leakage_power () {
      value : 626.437;
      when : "!A & B";
    }
    leakage_power () {
      value : 480.26;
      when : "A & !B";
    }
    leakage_power () {
      value : 248.714;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00383343;
      rise_capacitance : 0.00383343;
      fall_capacitance : 0.00383291;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00410348;
      rise_capacitance : 0.00410283;
      fall_capacitance : 0.00410348;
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
            "0.0500287, 0.0688739, 0.114744, 0.18733, 0.3139", \
            "0.0592474, 0.0781781, 0.124553, 0.197633, 0.324587", \
            "0.0819919, 0.100486, 0.14646, 0.219614, 0.346854", \
            "0.119821, 0.149303, 0.204698, 0.277186, 0.404042", \
            "0.168977, 0.215117, 0.302745, 0.405635, 0.541409" \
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
            "0.0472418, 0.0721173, 0.134235, 0.233609, 0.407481", \
            "0.0471652, 0.072131, 0.13424, 0.233611, 0.407483", \
            "0.055167, 0.075469, 0.134216, 0.233606, 0.407491", \
            "0.0890137, 0.109203, 0.15343, 0.238718, 0.407479", \
            "0.144888, 0.175712, 0.233867, 0.305517, 0.439952" \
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
            "0.0241655, 0.0317528, 0.0503035, 0.0797364, 0.131099", \
            "0.0376666, 0.0454217, 0.064281, 0.0939062, 0.145397", \
            "0.0602398, 0.0715608, 0.0920684, 0.121783, 0.173403", \
            "0.0944992, 0.114798, 0.150966, 0.190959, 0.243763", \
            "0.14035, 0.174922, 0.237604, 0.307299, 0.393087" \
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
            "0.0186472, 0.0284089, 0.0529644, 0.0922952, 0.161209", \
            "0.0198787, 0.0284869, 0.0529679, 0.0923089, 0.161209", \
            "0.0331205, 0.0388959, 0.0568116, 0.0926032, 0.161186", \
            "0.0631473, 0.0730782, 0.0910571, 0.114891, 0.16906", \
            "0.116254, 0.134321, 0.165531, 0.199705, 0.24328" \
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
            "0.0593995, 0.0781748, 0.124011, 0.196615, 0.323248", \
            "0.0707135, 0.0897242, 0.136148, 0.20928, 0.336314", \
            "0.0922151, 0.110975, 0.157357, 0.23075, 0.358197", \
            "0.129556, 0.155281, 0.208366, 0.281837, 0.40948", \
            "0.178357, 0.218791, 0.296256, 0.39196, 0.529014" \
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
            "0.0472013, 0.0721307, 0.134243, 0.233604, 0.407486", \
            "0.0472732, 0.072091, 0.134223, 0.233609, 0.407491", \
            "0.0501492, 0.0729898, 0.134244, 0.233594, 0.407486", \
            "0.0727513, 0.0944806, 0.145705, 0.23688, 0.407482", \
            "0.121988, 0.147651, 0.203289, 0.283161, 0.430605" \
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
            "0.0290572, 0.0369463, 0.0559222, 0.0856896, 0.137343", \
            "0.0424609, 0.050478, 0.0696827, 0.0995936, 0.151336", \
            "0.067833, 0.0778115, 0.0974575, 0.12746, 0.179303", \
            "0.108924, 0.12652, 0.159521, 0.197367, 0.249706", \
            "0.166071, 0.196062, 0.252991, 0.318662, 0.401426" \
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
            "0.0225883, 0.0325475, 0.0571056, 0.0965971, 0.165613", \
            "0.0229231, 0.0324817, 0.0571364, 0.0965689, 0.165617", \
            "0.0338151, 0.0400771, 0.0598876, 0.0967302, 0.16563", \
            "0.063807, 0.0735997, 0.0915953, 0.116648, 0.172453", \
            "0.11774, 0.135256, 0.166041, 0.200159, 0.24383" \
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
            "0.00426446, 0.00431345, 0.00435926, 0.00438262, 0.00439618", \
            "0.00410776, 0.0041685, 0.00425307, 0.00431165, 0.00435201", \
            "0.00404938, 0.0040836, 0.00415211, 0.00422167, 0.00428465", \
            "0.00411613, 0.00411054, 0.00412076, 0.00415294, 0.00420439", \
            "0.0044658, 0.00440246, 0.00432036, 0.00426615, 0.00423917" \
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
            "-0.000209781, -0.000166528, -0.000130774, -0.000114186, -0.000105102", \
            "-0.000362514, -0.000283077, -0.000192022, -0.000139512, -0.00010738", \
            "-0.000466314, -0.000402208, -0.000296509, -0.0002139, -0.000153271", \
            "-0.000431247, -0.000421464, -0.000373831, -0.000304185, -0.000229274", \
            "-6.67754e-05, -0.000128349, -0.000200589, -0.000231328, -0.000223126" \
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
            "0.00528944, 0.00533701, 0.00538438, 0.00541269, 0.0054343", \
            "0.00512544, 0.00518983, 0.00527838, 0.00534185, 0.00538976", \
            "0.00503427, 0.00508213, 0.00516591, 0.00524625, 0.00531971", \
            "0.00499881, 0.00502393, 0.00507593, 0.00513942, 0.0052166", \
            "0.00512891, 0.0051127, 0.00510626, 0.00512073, 0.00515713" \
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
            "0.000199937, 0.000216589, 0.000233777, 0.000245613, 0.000256342", \
            "2.64748e-05, 7.52573e-05, 0.000133936, 0.000171888, 0.000199641", \
            "-0.000102845, -5.17948e-05, 2.97775e-05, 9.4992e-05, 0.000146462", \
            "-0.000107846, -9.35686e-05, -4.79012e-05, 1.29266e-05, 7.82145e-05", \
            "0.000210492, 0.000166346, 0.000111246, 8.76638e-05, 9.58726e-05" \
          );
        }
      }
    }
  }
}
