library (ot_hv_hand) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 2");
    index_2 ("0.001, 0.004, 0.016, 0.064");
  }
  cell (ot_hv_dfrbp_tg_1) {
    pin (Q) {
      direction : output;
      max_capacitance : 0.064;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x4) {
          index_1 ("0.05, 2");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.40, 0.42, 0.45, 0.60", "0.50, 0.52, 0.55, 0.70");
        }
        cell_fall (delay_2x4) {
          index_1 ("0.05, 2");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.41, 0.43, 0.46, 0.61", "0.51, 0.53, 0.56, 0.71");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x4) {
          index_1 ("0.05, 2");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.30, 0.32, 0.35, 0.50", "0.60, 0.62, 0.65, 0.80");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.064;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x4) {
          index_1 ("0.05, 2");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.55, 0.57, 0.60, 0.75", "0.65, 0.67, 0.70, 0.85");
        }
        cell_fall (delay_2x4) {
          index_1 ("0.05, 2");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.56, 0.58, 0.61, 0.76", "0.66, 0.68, 0.71, 0.86");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        cell_rise (delay_2x4) {
          index_1 ("0.05, 2");
          index_2 ("0.001, 0.004, 0.016, 0.064");
          values ("0.31, 0.33, 0.36, 0.51", "0.61, 0.63, 0.66, 0.81");
        }
      }
    }
  }
}
