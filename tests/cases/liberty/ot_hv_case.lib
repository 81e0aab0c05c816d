library (ot_hv_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
    index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
  }

  cell (ot_hv_tap) {
    area : 1.44;
  }

  cell (ot_hv_fill_1) {
    area : 0.48;
  }

  cell (ot_hv_inv_1) {
    area : 2.88;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.011, 1.011, 2.011, 3.011, 4.011", \
            "10.011, 11.011, 12.011, 13.011, 14.011", \
            "20.011, 21.011, 22.011, 23.011, 24.011", \
            "30.011, 31.011, 32.011, 33.011, 34.011", \
            "40.011, 41.011, 42.011, 43.011, 44.011" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.022, 1.022, 2.022, 3.022, 4.022", \
            "10.022, 11.022, 12.022, 13.022, 14.022", \
            "20.022, 21.022, 22.022, 23.022, 24.022", \
            "30.022, 31.022, 32.022, 33.022, 34.022", \
            "40.022, 41.022, 42.022, 43.022, 44.022" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.033, 1.033, 2.033, 3.033, 4.033", \
            "10.033, 11.033, 12.033, 13.033, 14.033", \
            "20.033, 21.033, 22.033, 23.033, 24.033", \
            "30.033, 31.033, 32.033, 33.033, 34.033", \
            "40.033, 41.033, 42.033, 43.033, 44.033" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.044, 1.044, 2.044, 3.044, 4.044", \
            "10.044, 11.044, 12.044, 13.044, 14.044", \
            "20.044, 21.044, 22.044, 23.044, 24.044", \
            "30.044, 31.044, 32.044, 33.044, 34.044", \
            "40.044, 41.044, 42.044, 43.044, 44.044" \
          );
        }
      }
    }
  }

  cell (ot_hv_dfrbp_tg_1) {
    area : 34.56;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.055, 1.055, 2.055, 3.055, 4.055", \
            "10.055, 11.055, 12.055, 13.055, 14.055", \
            "20.055, 21.055, 22.055, 23.055, 24.055", \
            "30.055, 31.055, 32.055, 33.055, 34.055", \
            "40.055, 41.055, 42.055, 43.055, 44.055" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.066, 1.066, 2.066, 3.066, 4.066", \
            "10.066, 11.066, 12.066, 13.066, 14.066", \
            "20.066, 21.066, 22.066, 23.066, 24.066", \
            "30.066, 31.066, 32.066, 33.066, 34.066", \
            "40.066, 41.066, 42.066, 43.066, 44.066" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.077, 1.077, 2.077, 3.077, 4.077", \
            "10.077, 11.077, 12.077, 13.077, 14.077", \
            "20.077, 21.077, 22.077, 23.077, 24.077", \
            "30.077, 31.077, 32.077, 33.077, 34.077", \
            "40.077, 41.077, 42.077, 43.077, 44.077" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.088, 1.088, 2.088, 3.088, 4.088", \
            "10.088, 11.088, 12.088, 13.088, 14.088", \
            "20.088, 21.088, 22.088, 23.088, 24.088", \
            "30.088, 31.088, 32.088, 33.088, 34.088", \
            "40.088, 41.088, 42.088, 43.088, 44.088" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.099, 1.099, 2.099, 3.099, 4.099", \
            "10.099, 11.099, 12.099, 13.099, 14.099", \
            "20.099, 21.099, 22.099, 23.099, 24.099", \
            "30.099, 31.099, 32.099, 33.099, 34.099", \
            "40.099, 41.099, 42.099, 43.099, 44.099" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.110, 1.110, 2.110, 3.110, 4.110", \
            "10.110, 11.110, 12.110, 13.110, 14.110", \
            "20.110, 21.110, 22.110, 23.110, 24.110", \
            "30.110, 31.110, 32.110, 33.110, 34.110", \
            "40.110, 41.110, 42.110, 43.110, 44.110" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.121, 1.121, 2.121, 3.121, 4.121", \
            "10.121, 11.121, 12.121, 13.121, 14.121", \
            "20.121, 21.121, 22.121, 23.121, 24.121", \
            "30.121, 31.121, 32.121, 33.121, 34.121", \
            "40.121, 41.121, 42.121, 43.121, 44.121" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.132, 1.132, 2.132, 3.132, 4.132", \
            "10.132, 11.132, 12.132, 13.132, 14.132", \
            "20.132, 21.132, 22.132, 23.132, 24.132", \
            "30.132, 31.132, 32.132, 33.132, 34.132", \
            "40.132, 41.132, 42.132, 43.132, 44.132" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.143, 1.143, 2.143, 3.143, 4.143", \
            "10.143, 11.143, 12.143, 13.143, 14.143", \
            "20.143, 21.143, 22.143, 23.143, 24.143", \
            "30.143, 31.143, 32.143, 33.143, 34.143", \
            "40.143, 41.143, 42.143, 43.143, 44.143" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.154, 1.154, 2.154, 3.154, 4.154", \
            "10.154, 11.154, 12.154, 13.154, 14.154", \
            "20.154, 21.154, 22.154, 23.154, 24.154", \
            "30.154, 31.154, 32.154, 33.154, 34.154", \
            "40.154, 41.154, 42.154, 43.154, 44.154" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.165, 1.165, 2.165, 3.165, 4.165", \
            "10.165, 11.165, 12.165, 13.165, 14.165", \
            "20.165, 21.165, 22.165, 23.165, 24.165", \
            "30.165, 31.165, 32.165, 33.165, 34.165", \
            "40.165, 41.165, 42.165, 43.165, 44.165" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.176, 1.176, 2.176, 3.176, 4.176", \
            "10.176, 11.176, 12.176, 13.176, 14.176", \
            "20.176, 21.176, 22.176, 23.176, 24.176", \
            "30.176, 31.176, 32.176, 33.176, 34.176", \
            "40.176, 41.176, 42.176, 43.176, 44.176" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.487");
        }
        fall_constraint (scalar) {
          values ("0.598");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.312");
        }
        fall_constraint (scalar) {
          values ("-0.021");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.143");
        }
        fall_constraint (scalar) {
          values ("0.254");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.619");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.365");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("-0.176");
        }
      }
    }
  }
}
