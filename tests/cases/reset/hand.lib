library (ot_hv_reset_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 1.2");
    index_2 ("0.002, 0.02");
  }

  cell (ot_hv_dfrbp_case_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("-0.1");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
        }
        fall_constraint (scalar) {
          values ("-0.05");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 1.5, 0.3");
          index_2 ("0.002, 0.02");
          values ( \
            "0.3, 0.4", \
            "0.35, 0.45", \
            "0.5, 0.6" \
          );
        }
      }
    }
  }

  cell (ot_hv_dfrbp_case_2) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("-0.063");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.127");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02");
        }
        fall_constraint (scalar) {
          values ("0.04");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.3, 0.4", \
            "0.35, 0.45", \
            "0.5, 0.6" \
          );
        }
      }
    }
  }
}
