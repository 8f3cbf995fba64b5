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
