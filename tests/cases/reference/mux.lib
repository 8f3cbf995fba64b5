/* The kit's groups of a mux select in the kit's order, and a three-state buffer whose load index counts its output's own capacitance */
library (reference_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.001, 0.004");
  }
  cell (sg13g2_mux2_1) {
    pin (A0) { direction : "input"; capacitance : 0.003; }
    pin (A1) { direction : "input"; capacitance : 0.003; }
    pin (S) { direction : "input"; capacitance : 0.005; }
    pin (X) {
      direction : "output";
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        cell_fall (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        rise_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        cell_fall (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        rise_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A0 * A1)";
        cell_rise (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        cell_fall (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        rise_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("2, 2", "2, 2");
        }
        cell_fall (delay_2x2) {
          values ("2, 2", "2, 2");
        }
        rise_transition (delay_2x2) {
          values ("2, 2", "2, 2");
        }
        fall_transition (delay_2x2) {
          values ("2, 2", "2, 2");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A0 * !A1)";
        cell_rise (delay_2x2) {
          values ("3, 3", "3, 3");
        }
        cell_fall (delay_2x2) {
          values ("3, 3", "3, 3");
        }
        rise_transition (delay_2x2) {
          values ("3, 3", "3, 3");
        }
        fall_transition (delay_2x2) {
          values ("3, 3", "3, 3");
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    pin (A) { direction : "input"; capacitance : 0.0026; }
    pin (TE_B) { direction : "input"; capacitance : 0.0064; }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      min_capacitance : 0.001;
      capacitance : 0.0045;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0045;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("4, 4", "4, 4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("4, 4", "4, 4");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("4, 4", "4, 4");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("4, 4", "4, 4");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("5, 5", "5, 5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("5, 5", "5, 5");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("5, 5", "5, 5");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("5, 5", "5, 5");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("6, 6", "6, 6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("6, 6", "6, 6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("6, 6", "6, 6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.0055, 0.6045");
          values ("6, 6", "6, 6");
        }
      }
    }
  }
}
