library (ot_hv_hand) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 2");
    index_2 ("0.0015, 0.006, 0.024, 0.048, 0.096");
  }
  lu_table_template (hold_5) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.2, 0.5, 1, 2");
  }
  cell (ot_hv_dfrbp_tg_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02");
        }
        fall_constraint (scalar) {
          values ("0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hold_5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          values ("0.1, 0.2, 0.3, 0.4, 0.6");
        }
        fall_constraint (hold_5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          values ("0.04, 0.06, 0.1, 0.13, 0.2");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.25");
        }
        fall_constraint (scalar) {
          values ("0.5");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.1");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.0015, 0.006, 0.024, 0.048, 0.096");
          values ("1, 1, 1, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1", "1, 1, 1, 1, 1");
        }
      }
    }
  }
}
