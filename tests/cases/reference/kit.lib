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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.001, 0.002, 0.004");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.002, 0.004");
          values ( \
            "1, 2, 4", \
            "3, 5, 9", \
            "4, 8, 16" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 5, 9", \
            "4, 8, 16" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.002, 0.004");
          values ( \
            "1, 2, 4", \
            "3, 5, 9", \
            "4, 8, 16" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.002, 0.004");
          values ( \
            "1, 2, 4", \
            "3, 5, 9", \
            "4, 8, 16" \
          );
        }
      }
    }
  }
}
