/* Made for the liberty.test cases, not copied from a kit: one output pad
   with hand-picked tables. */
library (pad_reference) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5");
    index_2 ("1, 4, 10");
  }
  cell (pad_out) {
    pin (c2p) {
      direction : input;
      capacitance : 0.004;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.003;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "1.2, 1.5, 2.1", \
            "1.4, 1.85, 2.7" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.8");
          index_2 ("2, 5, 12");
          values ("1.1, 1.32, 1.96", \
                  "1.25, 1.7, 2.44");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.05, 0.5");
          index_2 ("1, 4, 10");
          values ( \
            "0.31, 0.62, 1.18", \
            "0.36, 0.69, 1.3" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.05, 0.5");
          index_2 ("1, 4, 10");
          values ( \
            "0.27, 0.55, 1.04", \
            "0.33, 0.64, 1.21" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x3) {
          values ( \
            "3.1, 3.45, 4.02", \
            "3.3, 3.76, 4.51" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "2.9, 3.22, 3.88", \
            "3.05, 3.47, 4.23" \
          );
        }
      }
    }
  }
}
