library (specify_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.65;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.001, 0.005, 0.021");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2");
    index_2 ("0.05, 0.2");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.2");
  }
  cell (ug_inv_1) {
    area : 4.368;
    pin (A) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.020, 0.040, 0.100", \
            "0.030, 0.052, 0.120", \
            "0.050, 0.080, 0.160" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.018, 0.045, 0.150", \
            "0.030, 0.058, 0.165", \
            "0.052, 0.081, 0.190" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.015, 0.030, 0.070", \
            "0.024, 0.040, 0.090", \
            "0.040, 0.064, 0.128" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.014, 0.036, 0.120", \
            "0.026, 0.047, 0.133", \
            "0.045, 0.066, 0.152" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 5.824;
    pin (A) {
      direction : "input";
      capacitance : 0.0009;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.055, 0.070, 0.120", \
            "0.063, 0.078, 0.131", \
            "0.077, 0.093, 0.150" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.016, 0.040, 0.138", \
            "0.019, 0.043, 0.140", \
            "0.024, 0.047, 0.143" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.060, 0.075, 0.130", \
            "0.068, 0.084, 0.142", \
            "0.082, 0.100, 0.162" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.013, 0.033, 0.112", \
            "0.015, 0.035, 0.114", \
            "0.019, 0.038, 0.117" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 20.966;
    pin (A0) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0034;
    }
    pin (X) {
      direction : "output";
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.070, 0.090, 0.150", \
            "0.080, 0.100, 0.162", \
            "0.096, 0.118, 0.183" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.080, 0.098, 0.160", \
            "0.090, 0.108, 0.171", \
            "0.107, 0.126, 0.192" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.071, 0.091, 0.151", \
            "0.081, 0.101, 0.163", \
            "0.097, 0.119, 0.184" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.082, 0.100, 0.162", \
            "0.092, 0.110, 0.173", \
            "0.109, 0.128, 0.194" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.090, 0.110, 0.172", \
            "0.101, 0.121, 0.184", \
            "0.118, 0.140, 0.205" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.105, 0.125, 0.188", \
            "0.116, 0.136, 0.200", \
            "0.133, 0.155, 0.221" \
          );
        }
      }
    }
  }
  cell (ug_xor2_1) {
    area : 17.741;
    pin (A) {
      direction : "input";
      capacitance : 0.0042;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0043;
    }
    pin (X) {
      direction : "output";
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.120, 0.140, 0.200", \
            "0.132, 0.152, 0.212", \
            "0.144, 0.164, 0.224" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.100, 0.120, 0.180", \
            "0.112, 0.132, 0.192", \
            "0.124, 0.144, 0.204" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.125, 0.145, 0.205", \
            "0.137, 0.157, 0.217", \
            "0.149, 0.169, 0.229" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.104, 0.124, 0.184", \
            "0.116, 0.136, 0.196", \
            "0.128, 0.148, 0.208" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 52.416;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0034;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.30, 0.40", \
            "0.50, 0.60" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.33, 0.42", \
            "0.54, 0.63" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.10, 0.13", \
            "-0.20, -0.08" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.40, -0.31", \
            "-0.70, -0.58" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0041;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.80, 0.95" \
          );
        }
        fall_constraint (width_2) {
          index_1 ("0.05, 0.2");
          values ( \
            "1.50, 1.62" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0063;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.02, -0.10", \
            "0.60, 0.45" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.55, 0.70", \
            "0.40, 0.52" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          index_1 ("0.05, 0.2");
          values ( \
            "0.86, 1.04" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "1.20, 1.30, 1.60", \
            "1.25, 1.35, 1.65", \
            "1.35, 1.45, 1.75" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.90, 1.00, 1.30", \
            "0.95, 1.05, 1.35", \
            "1.05, 1.15, 1.45" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "1.10, 1.20, 1.50", \
            "1.15, 1.25, 1.55", \
            "1.25, 1.35, 1.65" \
          );
        }
      }
    }
  }
}
