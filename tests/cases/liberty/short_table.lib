library (pads) {
  /* units and thresholds */
  time_unit : "1ns";
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  capacitive_load_unit (1,pf);
  cell (pad_cell) {
    pin (pad) {
      direction : inout;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("1, 2, 10");
          values ( \
            "1.5, 2.0, 5.4", \
            "1.6, 2.1, 5.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("1, 2, 10");
          values ("1.4, 1.9, 5.3");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("1, 2, 10");
          values ("9, 9, 9", "9, 9, 9");
        }
      }
    }
  }
}
