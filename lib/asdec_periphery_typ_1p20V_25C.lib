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
    cell_leakage_power : 283.457;
    leakage_power () {
      value : 183.981;
      when : "!A & !OE";
    }
    leakage_power () {
      value : 371.717;
      when : "!A & OE";
    }
    leakage_power () {
      value : 170.81;
      when : "A & !OE";
    }
    leakage_power () {
      value : 407.322;
      when : "A & OE";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00705992;
      rise_capacitance : 0.00705906;
      fall_capacitance : 0.00705992;
    }
    pin (OE) {
      direction : input;
      capacitance : 0.00698189;
      rise_capacitance : 0.00698189;
      fall_capacitance : 0.0069254;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!OE";
      capacitance : 0.00317402;
      rise_capacitance : 0.00317402;
      fall_capacitance : 0.00317344;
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
            "0.0619058, 0.0762411, 0.109434, 0.206453, 0.481805", \
            "0.0722744, 0.0864712, 0.119763, 0.216953, 0.492358", \
            "0.0949919, 0.109334, 0.14275, 0.240122, 0.515655", \
            "0.135377, 0.152449, 0.187752, 0.285773, 0.56134", \
            "0.19077, 0.213538, 0.253323, 0.352066, 0.62853" \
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
            "0.0161584, 0.0295388, 0.0712753, 0.20965, 0.609134", \
            "0.0162132, 0.0296948, 0.0712977, 0.209657, 0.609131", \
            "0.0172035, 0.0300976, 0.0714217, 0.209666, 0.609135", \
            "0.0236761, 0.0354386, 0.0744486, 0.210325, 0.609135", \
            "0.0355511, 0.0472787, 0.0811257, 0.212901, 0.610471" \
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
            "0.0627331, 0.0767356, 0.106333, 0.18522, 0.404716", \
            "0.0725149, 0.0863403, 0.11597, 0.19494, 0.414462", \
            "0.0939781, 0.1078, 0.137579, 0.216715, 0.436323", \
            "0.129699, 0.145723, 0.177595, 0.258276, 0.477847", \
            "0.176893, 0.19726, 0.233067, 0.31499, 0.536515" \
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
            "0.016305, 0.0272841, 0.0583839, 0.159189, 0.45511", \
            "0.0164215, 0.0274034, 0.0583904, 0.159183, 0.45513", \
            "0.0174706, 0.0279905, 0.0586152, 0.159221, 0.455129", \
            "0.0239626, 0.0335716, 0.0626212, 0.160841, 0.455152", \
            "0.0340717, 0.0441629, 0.0697439, 0.164378, 0.457707" \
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
            "0.0617654, 0.0755349, 0.108412, 0.2053, 0.480634", \
            "0.0732305, 0.0870264, 0.119884, 0.216782, 0.492116", \
            "0.0942857, 0.108216, 0.141106, 0.238014, 0.513344", \
            "0.132659, 0.148861, 0.183534, 0.280859, 0.556098", \
            "0.186861, 0.208009, 0.247086, 0.345546, 0.621137" \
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
            "0.0171238, 0.030351, 0.0716065, 0.209677, 0.609135", \
            "0.0171917, 0.03049, 0.0715948, 0.209671, 0.609132", \
            "0.0176054, 0.0306861, 0.0716083, 0.209684, 0.609131", \
            "0.021939, 0.0348076, 0.0741296, 0.210163, 0.609135", \
            "0.0315358, 0.0445304, 0.0804541, 0.212393, 0.609969" \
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
            "0.0939015, 0.107496, 0.136972, 0.215781, 0.435214", \
            "0.106761, 0.120345, 0.149822, 0.228641, 0.448072", \
            "0.129752, 0.143356, 0.172846, 0.251661, 0.471092", \
            "0.167205, 0.180868, 0.210393, 0.28925, 0.50868", \
            "0.220759, 0.234648, 0.26437, 0.343265, 0.562694" \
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
            "0.0178102, 0.0287197, 0.0591847, 0.159331, 0.455132", \
            "0.0176875, 0.0286676, 0.0591147, 0.159322, 0.455118", \
            "0.0177285, 0.0287806, 0.0591861, 0.159337, 0.455132", \
            "0.0179334, 0.0288271, 0.0592069, 0.159349, 0.455132", \
            "0.0185483, 0.0293428, 0.0595342, 0.159424, 0.45514" \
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
            "0.0572167, 0.0572981, 0.0575316, 0.0576726, 0.0571964", \
            "0.0697298, 0.0697786, 0.0699135, 0.0699977, 0.0697544", \
            "0.0930744, 0.0931393, 0.0933035, 0.0934111, 0.0930767", \
            "0.12855, 0.128583, 0.128659, 0.128698, 0.128521", \
            "0.175389, 0.175413, 0.175469, 0.175504, 0.175329" \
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
            "0.0130034, 0.0130588, 0.0131914, 0.0132704, 0.0131175", \
            "0.0128455, 0.0128948, 0.0130077, 0.0130819, 0.0129822", \
            "0.0145123, 0.0145662, 0.0146946, 0.0147834, 0.0146705", \
            "0.0193282, 0.0193723, 0.0194759, 0.0196007, 0.019597", \
            "0.028594, 0.0286256, 0.0287032, 0.0288124, 0.0288102" \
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
            "0.0338345, 0.0338847, 0.034053, 0.0342932, 0.0340173", \
            "0.0458832, 0.0459787, 0.046237, 0.0464842, 0.0461106", \
            "0.0681017, 0.0681257, 0.0681872, 0.0682606, 0.0681427", \
            "0.0990749, 0.0990826, 0.099101, 0.0991222, 0.0990299", \
            "0.138316, 0.138319, 0.138323, 0.138327, 0.138245" \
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
            "0.013514, 0.0135534, 0.0137086, 0.0138232, 0.013633", \
            "0.0168226, 0.0168737, 0.017, 0.0171195, 0.0170881", \
            "0.0310689, 0.0310975, 0.0311759, 0.0312817, 0.0312973", \
            "0.056973, 0.0569948, 0.0570691, 0.057199, 0.0572842", \
            "0.100396, 0.100415, 0.100496, 0.100633, 0.100761" \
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
            "0.00794301, 0.00835551, 0.00860923, 0.00865404, 0.00864656", \
            "0.00729833, 0.00762573, 0.00793801, 0.0080855, 0.00811212", \
            "0.00688141, 0.0071608, 0.00749415, 0.00775411, 0.00785591", \
            "0.00715717, 0.00738227, 0.00769261, 0.00801106, 0.00820093", \
            "0.00900703, 0.00916893, 0.00943156, 0.00975608, 0.0100109" \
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
            "0.0192809, 0.0197985, 0.020171, 0.0202911, 0.0203196", \
            "0.0187443, 0.0191711, 0.0195689, 0.0197487, 0.0197995", \
            "0.0185098, 0.018818, 0.0192294, 0.0195185, 0.0196295", \
            "0.0190313, 0.0191868, 0.0195237, 0.0198798, 0.0200681", \
            "0.0211937, 0.0211786, 0.0213734, 0.0217136, 0.0219651" \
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
            "0.00878121, 0.00878559, 0.0087872, 0.00878808, 0.00878854", \
            "0.00828407, 0.00828848, 0.00829008, 0.00828961, 0.00828635", \
            "0.00809977, 0.00810171, 0.00810255, 0.00810266, 0.0081022", \
            "0.00841694, 0.00841702, 0.00841729, 0.00841681, 0.00841668", \
            "0.010097, 0.0100929, 0.0100917, 0.0100917, 0.0100914" \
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
            "0.0113987, 0.0114013, 0.0114016, 0.0113993, 0.0113931", \
            "0.0110644, 0.0110696, 0.0110696, 0.0110636, 0.0110467", \
            "0.0109096, 0.0109148, 0.0109169, 0.0109174, 0.0109172", \
            "0.0111219, 0.0111278, 0.0111298, 0.0111306, 0.0111308", \
            "0.012162, 0.0121676, 0.0121697, 0.0121705, 0.0121709" \
          );
        }
      }
    }
  }
  cell (asdec_mux2_tg) {
    area : 12.7008;
    cell_leakage_power : 116.804;
    leakage_power () {
      value : 63.0466;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 104.08;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 135.226;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 170.781;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 129.748;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 176.259;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 57.1293;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 98.1624;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00581283;
      rise_capacitance : 0.00581283;
      fall_capacitance : 0.00581282;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00584289;
      rise_capacitance : 0.00584165;
      fall_capacitance : 0.00584289;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00703657;
      rise_capacitance : 0.00703571;
      fall_capacitance : 0.00703657;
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
            "0.00817256, 0.00899248, 0.0106766, 0.0133063, 0.0159052", \
            "0.0159644, 0.0172696, 0.0197398, 0.0229092, 0.0257528", \
            "0.0228763, 0.0249278, 0.0287393, 0.0338684, 0.0384523", \
            "0.028949, 0.0318615, 0.0374703, 0.0452849, 0.0524617", \
            "0.0326063, 0.0361757, 0.04318, 0.0533213, 0.0630417" \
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
            "0.0201235, 0.0214366, 0.024534, 0.0291888, 0.034164", \
            "0.047545, 0.0483609, 0.0502684, 0.0534051, 0.0566593", \
            "0.107598, 0.108644, 0.110623, 0.113355, 0.115801", \
            "0.255412, 0.256242, 0.258065, 0.261061, 0.264231", \
            "0.604533, 0.605099, 0.60627, 0.608138, 0.610176" \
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
            "0.0106326, 0.0115791, 0.0134645, 0.0161832, 0.018887", \
            "0.0190289, 0.0201956, 0.0224896, 0.0255577, 0.0282894", \
            "0.0260747, 0.0282074, 0.0320334, 0.0371718, 0.0417205", \
            "0.0320248, 0.035154, 0.0410365, 0.0491649, 0.0564742", \
            "0.034994, 0.0388265, 0.0462995, 0.0570497, 0.0672613" \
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
            "0.019295, 0.0205839, 0.0228012, 0.026346, 0.0302864", \
            "0.0433949, 0.0437429, 0.0446789, 0.0464103, 0.0482984", \
            "0.100347, 0.100808, 0.101732, 0.103024, 0.104177", \
            "0.246894, 0.246692, 0.246478, 0.246596, 0.247212", \
            "0.596239, 0.595842, 0.59507, 0.593972, 0.592965" \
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
            "0.0109479, 0.011905, 0.0138613, 0.0167188, 0.0195909", \
            "0.018879, 0.0200809, 0.0223838, 0.0255322, 0.0283646", \
            "0.0259089, 0.0279556, 0.0316977, 0.0367705, 0.0413237", \
            "0.031942, 0.0349372, 0.0405958, 0.0484528, 0.0556225", \
            "0.0351963, 0.0388409, 0.0459629, 0.056248, 0.066069" \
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
            "0.0226022, 0.024016, 0.0271385, 0.0318208, 0.0367745", \
            "0.0485436, 0.0494587, 0.0515157, 0.0546365, 0.0579763", \
            "0.108342, 0.109418, 0.11145, 0.114177, 0.116608", \
            "0.255705, 0.256567, 0.258471, 0.261581, 0.264848", \
            "0.604733, 0.6053, 0.606475, 0.608354, 0.610415" \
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
            "0.00933338, 0.0100809, 0.0115999, 0.0139912, 0.0163505", \
            "0.0179131, 0.0192438, 0.0213188, 0.0244115, 0.0269372", \
            "0.0255511, 0.0275421, 0.0312249, 0.036182, 0.0406187", \
            "0.0322734, 0.0352824, 0.0409638, 0.0488372, 0.0559669", \
            "0.0359297, 0.0396763, 0.0470014, 0.057543, 0.0675691" \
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
            "0.0160984, 0.017118, 0.0191416, 0.0223865, 0.026206", \
            "0.0418318, 0.0420609, 0.0426499, 0.0440516, 0.0456789", \
            "0.0992345, 0.0996095, 0.100321, 0.101449, 0.102496", \
            "0.246558, 0.246315, 0.245993, 0.245909, 0.246322", \
            "0.596013, 0.595611, 0.594828, 0.593711, 0.59268" \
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
            "0.0347892, 0.0356785, 0.0373674, 0.0398469, 0.0423342", \
            "0.048059, 0.048936, 0.0506683, 0.0532193, 0.0557185", \
            "0.0731997, 0.0742781, 0.0762458, 0.0790915, 0.0818362", \
            "0.111761, 0.113242, 0.115985, 0.119813, 0.12339", \
            "0.162573, 0.164574, 0.16837, 0.173454, 0.178061" \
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
            "0.0273462, 0.0286986, 0.0316207, 0.0361848, 0.0408069", \
            "0.0271706, 0.0286352, 0.0312555, 0.0356896, 0.0403049", \
            "0.0285511, 0.0299813, 0.0327341, 0.0372641, 0.0417947", \
            "0.0347338, 0.0359377, 0.038622, 0.0428685, 0.0472462", \
            "0.045658, 0.0470822, 0.0499211, 0.0537775, 0.057822" \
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
            "0.0388563, 0.0397694, 0.0414993, 0.0439323, 0.0463299", \
            "0.0515627, 0.0524328, 0.0541752, 0.0567061, 0.0591284", \
            "0.0758961, 0.0769139, 0.0789124, 0.0816145, 0.0842322", \
            "0.112595, 0.114062, 0.116633, 0.120282, 0.123648", \
            "0.157558, 0.159425, 0.162998, 0.167775, 0.172075" \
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
            "0.0282163, 0.0293806, 0.0314968, 0.034553, 0.0376336", \
            "0.0280417, 0.0289392, 0.0308429, 0.0339062, 0.0369776", \
            "0.0282498, 0.0294046, 0.031611, 0.0346684, 0.0376668", \
            "0.0339936, 0.0349904, 0.0371468, 0.0403728, 0.0434504", \
            "0.0441805, 0.0452683, 0.04767, 0.0508864, 0.0540652" \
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
            "0.0179226, 0.0191133, 0.0214964, 0.0251602, 0.0289438", \
            "0.0301825, 0.0316063, 0.0342249, 0.0378999, 0.0416455", \
            "0.0455128, 0.0479928, 0.0525736, 0.0587736, 0.0644013", \
            "0.066233, 0.0703887, 0.0780957, 0.0885488, 0.0980727", \
            "0.0910448, 0.0975085, 0.109544, 0.126002, 0.141067" \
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
            "0.0147581, 0.0167405, 0.0205325, 0.0264508, 0.0329155", \
            "0.0190837, 0.0203855, 0.0232708, 0.0285314, 0.034094", \
            "0.0332093, 0.0347483, 0.0383255, 0.0431577, 0.0474794", \
            "0.0576178, 0.0605606, 0.0662662, 0.0744833, 0.0818912", \
            "0.0978872, 0.102529, 0.11174, 0.125273, 0.13764" \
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
            "0.0157775, 0.0168001, 0.0187162, 0.0215518, 0.024495", \
            "0.028349, 0.0296353, 0.0318944, 0.0349543, 0.037929", \
            "0.0442997, 0.0464319, 0.0504759, 0.05587, 0.0607565", \
            "0.0674434, 0.0712015, 0.0781616, 0.0874994, 0.0959438", \
            "0.098439, 0.104447, 0.115639, 0.130811, 0.144567" \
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
            "0.011229, 0.0125945, 0.0152918, 0.0197435, 0.024402", \
            "0.0154578, 0.0163317, 0.0183639, 0.0218357, 0.0260598", \
            "0.028426, 0.0296042, 0.0323367, 0.0362382, 0.0396235", \
            "0.0517029, 0.0539957, 0.058609, 0.0654212, 0.0714343", \
            "0.0915035, 0.0954287, 0.103194, 0.114774, 0.125187" \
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
            "-0.00409402, -0.00409635, -0.00409593, -0.00409532, -0.00409643", \
            "-0.0040944, -0.00409529, -0.00409518, -0.00409446, -0.00409505", \
            "-0.00409453, -0.00409469, -0.00409469, -0.00409449, -0.0040947", \
            "-0.00409442, -0.00409446, -0.00409446, -0.00409442, -0.00409445", \
            "-0.00409437, -0.00409438, -0.00409438, -0.00409437, -0.00409438" \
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
            "0.00409016, 0.0040903, 0.0040906, 0.00409084, 0.00409087", \
            "0.00409358, 0.00409344, 0.00409341, 0.00409346, 0.00409345", \
            "0.00409408, 0.0040941, 0.00409411, 0.00409411, 0.0040941", \
            "0.00409423, 0.00409424, 0.00409424, 0.00409423, 0.00409424", \
            "0.00409509, 0.00409504, 0.00409498, 0.00409491, 0.00409489" \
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
            "-0.00172274, -0.00172353, -0.00172357, -0.00172344, -0.00172404", \
            "-0.00172167, -0.0017225, -0.0017224, -0.00172185, -0.00172228", \
            "-0.00172162, -0.00172174, -0.00172174, -0.00172157, -0.00172176", \
            "-0.00172144, -0.00172145, -0.00172145, -0.00172144, -0.00172145", \
            "-0.00172114, -0.00172108, -0.00172096, -0.00172089, -0.00172088" \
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
            "0.00172346, 0.00172175, 0.00172299, 0.00172261, 0.00172232", \
            "0.00172616, 0.001726, 0.00172586, 0.0017259, 0.00172581", \
            "0.00172657, 0.00172658, 0.00172659, 0.0017266, 0.0017266", \
            "0.00172679, 0.0017268, 0.0017268, 0.0017268, 0.0017268", \
            "0.00172689, 0.00172689, 0.00172689, 0.00172689, 0.00172689" \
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
            "-0.00155075, -0.00153328, -0.00153041, -0.0015435, -0.00152312", \
            "-0.00181526, -0.0018151, -0.00181498, -0.00181275, -0.00181332", \
            "-0.00186708, -0.00186774, -0.00186729, -0.00186621, -0.00186627", \
            "-0.00157756, -0.0015773, -0.00157702, -0.00157674, -0.00157629", \
            "-0.000481657, -0.000481131, -0.000480313, -0.000479363, -0.000478477" \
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
            "0.0109246, 0.0109264, 0.010932, 0.0109395, 0.0109428", \
            "0.0106828, 0.0106838, 0.0106855, 0.0106876, 0.01069", \
            "0.01068, 0.0106801, 0.0106808, 0.010682, 0.0106827", \
            "0.0110067, 0.0110069, 0.0110075, 0.0110084, 0.0110091", \
            "0.0121334, 0.0121339, 0.0121348, 0.0121359, 0.0121369" \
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
            "0.00523755, 0.00523998, 0.00524545, 0.00525244, 0.00525626", \
            "0.00500988, 0.00500982, 0.00501079, 0.00501266, 0.00501384", \
            "0.005033, 0.00503171, 0.0050299, 0.00502824, 0.00502701", \
            "0.00541194, 0.00540878, 0.00540376, 0.00539821, 0.00539408", \
            "0.00663441, 0.00662813, 0.00661783, 0.00660621, 0.00659749" \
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
            "0.000739792, 0.000731207, 0.00073811, 0.000751871, 0.000749261", \
            "0.000463895, 0.000457652, 0.000460103, 0.000468348, 0.000465707", \
            "0.000444312, 0.000443462, 0.000441863, 0.000440202, 0.00043941", \
            "0.00079355, 0.000790496, 0.000785358, 0.000779563, 0.0007755", \
            "0.00199292, 0.00198662, 0.00197608, 0.001964, 0.00195497" \
          );
        }
      }
    }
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
