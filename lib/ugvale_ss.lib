/* ugvale at ss_0p585V_m40C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_ss_0p585V_m40C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by a straight ramp from rail to rail in the slew over 0.6. Internal energy is the supply energy less leakage and, on a rising output, the load charge. Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q delay stays within 10% of its delay at a wide margin, found by bisection; removal is the least at which Q stays within 10% of the supply of its cleared level. Internal energy of Q from CLK is that of the capturing edge less the energy of the same clock edge with D equal to Q, which pin CLK carries, and from RESET_B likewise.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.585;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 20;
  operating_conditions (ss_0p585V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.585;
  }
  default_operating_conditions : ss_0p585V_m40C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.14, 0.5, 1.7, 5.8, 20");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.14, 0.5, 1.7, 5.8, 20");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.14, 1.7, 20");
    index_2 ("0.14, 1.7, 20");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.14, 1.7, 20");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.14, 0.5, 1.7, 5.8, 20");
  }
  cell (ug_inv_1) {
    area : 6.6528;
    cell_leakage_power : 0.0651503;
    leakage_power () {
      value : 0.0946986;
      when : "!A";
    }
    leakage_power () {
      value : 0.035602;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00353938;
      rise_capacitance : 0.0035388;
      fall_capacitance : 0.00353997;
      max_transition : 20;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.693757, 0.928402, 1.52943, 3.0102, 6.55163", \
            "0.938953, 1.17736, 1.78173, 3.26468, 6.80711", \
            "1.78397, 2.02239, 2.63041, 4.11621, 7.65904", \
            "4.69854, 4.94689, 5.55047, 7.03912, 10.5864", \
            "13.6047, 14.3152, 15.5021, 17.2014, 20.7396" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.51467, 0.83219, 1.67891, 3.79567, 8.8759", \
            "0.514527, 0.83218, 1.67882, 3.79563, 8.87588", \
            "0.514808, 0.832187, 1.67881, 3.79552, 8.87576", \
            "0.659978, 0.901679, 1.68032, 3.79543, 8.87535", \
            "2.00171, 2.3057, 2.79123, 4.16531, 8.87553" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.569318, 0.752213, 1.2224, 2.38257, 5.1582", \
            "0.815408, 1.00124, 1.47426, 2.63606, 5.41244", \
            "1.65834, 1.84509, 2.32119, 3.48497, 6.26122", \
            "4.51761, 4.75596, 5.23243, 6.39782, 9.17665", \
            "13.0727, 13.7642, 14.9191, 16.5253, 19.2902" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.405325, 0.655629, 1.32313, 2.99189, 6.99692", \
            "0.405446, 0.655731, 1.3231, 2.99185, 6.99691", \
            "0.405488, 0.65569, 1.32295, 2.99189, 6.99703", \
            "0.64922, 0.802061, 1.35476, 2.99171, 6.997", \
            "2.04929, 2.33473, 2.78349, 3.65604, 7.04543" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00107503, 0.00108039, 0.00108251, 0.00108494, 0.00108552", \
            "0.00105542, 0.0010681, 0.00107652, 0.00108102, 0.00108294", \
            "0.00103314, 0.001048, 0.00106313, 0.001073, 0.00107364", \
            "0.00101092, 0.00102418, 0.00104024, 0.00105656, 0.00106633", \
            "0.000990453, 0.00100279, 0.00101705, 0.00103322, 0.0010493" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-6.62087e-05, -6.0712e-05, -5.76697e-05, -5.63709e-05, -5.58724e-05", \
            "-8.28022e-05, -7.04441e-05, -6.18429e-05, -5.7626e-05, -5.57873e-05", \
            "-0.000107892, -9.20153e-05, -7.57395e-05, -6.48914e-05, -5.95839e-05", \
            "-0.000133162, -0.000118297, -9.98919e-05, -8.14265e-05, -6.83408e-05", \
            "-0.000156108, -0.000142503, -0.000125835, -0.000107385, -8.83368e-05" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 8.8704;
    cell_leakage_power : 0.130288;
    leakage_power () {
      value : 0.130274;
      when : "!A";
    }
    leakage_power () {
      value : 0.130302;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0042683;
      rise_capacitance : 0.00426774;
      fall_capacitance : 0.00426885;
      max_transition : 20;
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.12415, 2.36393, 2.97569, 4.46908, 8.00341", \
            "2.37044, 2.61003, 3.2217, 4.7167, 8.26163", \
            "3.20942, 3.44865, 4.05778, 5.5474, 9.09476", \
            "6.10889, 6.34551, 6.95169, 8.44016, 11.9896", \
            "16.1012, 16.3381, 16.9391, 18.4175, 21.9643" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.62648, 0.936656, 1.77695, 3.89058, 8.96945", \
            "0.626542, 0.936612, 1.77689, 3.89053, 8.96943", \
            "0.62664, 0.936682, 1.77688, 3.89035, 8.96917", \
            "0.626792, 0.936862, 1.7769, 3.89026, 8.96888", \
            "0.69284, 0.980661, 1.79424, 3.89192, 8.96893" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.42449, 2.62267, 3.11075, 4.28199, 7.04712", \
            "2.66924, 2.86745, 3.3565, 4.53135, 7.30424", \
            "3.50935, 3.70707, 4.19389, 5.36635, 8.14482", \
            "6.42038, 6.61622, 7.1005, 8.27194, 11.0547", \
            "16.5323, 16.7312, 17.213, 18.3803, 21.1651" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.593529, 0.831524, 1.48401, 3.14418, 7.14624", \
            "0.593623, 0.83153, 1.48396, 3.14417, 7.14625", \
            "0.593659, 0.831541, 1.48401, 3.14391, 7.14605", \
            "0.594366, 0.832146, 1.48418, 3.14407, 7.1462", \
            "0.638364, 0.861798, 1.4943, 3.14488, 7.14558" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000832763, 0.000844621, 0.00086296, 0.000882118, 0.000873046", \
            "0.000817665, 0.000829891, 0.000848043, 0.00086913, 0.000874567", \
            "0.000787373, 0.000798833, 0.000813984, 0.000829818, 0.000841691", \
            "0.000735863, 0.000744065, 0.000755085, 0.000768861, 0.00077576", \
            "0.000681374, 0.000688089, 0.000697911, 0.000708545, 0.000725214" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00230317, 0.00231616, 0.00233419, 0.00234885, 0.00232792", \
            "0.00228466, 0.0022977, 0.00231831, 0.00233741, 0.00232992", \
            "0.00225585, 0.00226845, 0.00228596, 0.00230266, 0.00230408", \
            "0.00221217, 0.00222125, 0.00223308, 0.00224718, 0.00225542", \
            "0.00216078, 0.00216797, 0.0021783, 0.00219068, 0.00220341" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 44.352;
    cell_leakage_power : 0.803697;
    leakage_power () {
      value : 0.893523;
      when : "!D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.702079;
      when : "!D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.657332;
      when : "!D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 0.862946;
      when : "!D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.671365;
      when : "!D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.772265;
      when : "!D & CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 0.941568;
      when : "D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.90378;
      when : "D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.842799;
      when : "D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 0.895;
      when : "D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.703422;
      when : "D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.798289;
      when : "D & CLK & RESET_B & Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00339896;
      rise_capacitance : 0.00339824;
      fall_capacitance : 0.00339968;
      max_transition : 20;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.7, 20");
          index_2 ("0.14, 1.7, 20");
          values ( \
            "6.1237, 4.96194, -8.44363", \
            "7.1935, 6.0184, -7.37845", \
            "20.1538, 18.9788, 5.58051" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 1.7, 20");
          index_2 ("0.14, 1.7, 20");
          values ( \
            "9.41744, 8.12994, -3.22643", \
            "10.4971, 9.20989, -2.11822", \
            "23.6296, 22.3336, 10.7581" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.7, 20");
          index_2 ("0.14, 1.7, 20");
          values ( \
            "1.47142, 2.53266, 15.4169", \
            "0.438821, 1.49995, 14.3484", \
            "-12.537, -11.5376, 1.5128" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 1.7, 20");
          index_2 ("0.14, 1.7, 20");
          values ( \
            "-3.19705, -2.08876, 8.26132", \
            "-4.29142, -3.18314, 7.17349", \
            "-17.3499, -16.3084, -5.8623" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.00403771, 0.00402136, 0.00399226, 0.00395221, 0.00393347" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.00558579, 0.00559207, 0.00556761, 0.00557511, 0.00551573" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.000370575, 0.000358351, 0.000344108, 0.000269939, 0.000283417" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.00156126, 0.00155945, 0.00152541, 0.00150409, 0.00151132" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00423447;
      rise_capacitance : 0.00425337;
      fall_capacitance : 0.00421557;
      max_transition : 20;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.14, 1.7, 20");
          values ( \
            "8.81439, 8.6008, 32.1012" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.14, 1.7, 20");
          values ( \
            "11.3253, 11.2452, 31.8261" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.00325111, 0.00323077, 0.0032038, 0.00317321, 0.00311595" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.00469364, 0.00469096, 0.00465406, 0.00462542, 0.00454106" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0068053;
      rise_capacitance : 0.00643426;
      fall_capacitance : 0.00717634;
      max_transition : 20;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.7, 20");
          index_2 ("0.14, 1.7, 20");
          values ( \
            "-1.29076, -2.45211, -16.1826", \
            "-0.454839, -1.64288, -15.2405", \
            "10.8546, 9.66654, -4.30248" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.7, 20");
          index_2 ("0.14, 1.7, 20");
          values ( \
            "5.72266, 6.77734, 19.6393", \
            "4.60938, 5.68359, 18.6021", \
            "-6.42578, -5.35156, 7.73438" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.14, 1.7, 20");
          values ( \
            "8.10086, 10.6215, 37.3938" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "-0.00056277, -0.0005619, -0.000600391, -0.00061529, -0.000634335" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          values ( \
            "0.00151499, 0.00153138, 0.00154049, 0.00153594, 0.00152654" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "11.6639, 11.9307, 12.5914, 14.1277, 17.7038", \
            "11.8763, 12.1449, 12.8054, 14.3409, 17.9171", \
            "12.7454, 13.015, 13.6732, 15.2083, 18.7852", \
            "15.6647, 15.9327, 16.5911, 18.1277, 21.7039", \
            "25.8146, 26.0811, 26.7423, 28.2784, 31.8547" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.7553, 2.05652, 2.87016, 4.93389, 9.98798", \
            "1.7592, 2.06127, 2.8698, 4.93145, 9.98726", \
            "1.75542, 2.0587, 2.86356, 4.93272, 9.98776", \
            "1.75106, 2.0516, 2.86859, 4.93396, 9.9882", \
            "1.75667, 2.05804, 2.8707, 4.93393, 9.98835" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "8.56268, 8.80199, 9.36849, 10.6239, 13.4534", \
            "8.77685, 9.01452, 9.5834, 10.8399, 13.6697", \
            "9.64794, 9.88932, 10.4567, 11.7155, 14.5466", \
            "12.5885, 12.8373, 13.4061, 14.6667, 17.4996", \
            "22.8836, 23.1273, 23.6982, 24.9611, 27.7952" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.8013, 2.03323, 2.6557, 4.23925, 8.16676", \
            "1.80363, 2.03673, 2.65239, 4.23989, 8.16595", \
            "1.80508, 2.03603, 2.65346, 4.23725, 8.16692", \
            "1.80468, 2.0331, 2.65554, 4.23808, 8.16696", \
            "1.80959, 2.03875, 2.65543, 4.23748, 8.16627" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00277214, 0.00277353, 0.00280376, 0.00283244, 0.00282128", \
            "0.00279978, 0.0028029, 0.0027983, 0.00280865, 0.00286743", \
            "0.00278466, 0.0027858, 0.00280783, 0.00282908, 0.00285914", \
            "0.00277042, 0.00278744, 0.00280447, 0.00281375, 0.00286205", \
            "0.00274604, 0.00274819, 0.0027777, 0.00280633, 0.00284328" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00234651, 0.00241378, 0.00239303, 0.00249771, 0.00244251", \
            "0.00238737, 0.00239832, 0.00242246, 0.0024345, 0.00249543", \
            "0.00238859, 0.00237918, 0.00241343, 0.00245182, 0.00248348", \
            "0.00237073, 0.00238826, 0.00241929, 0.00244645, 0.00248266", \
            "0.00230998, 0.00235811, 0.00238533, 0.00242511, 0.00245441" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "10.6796, 10.9531, 11.5679, 12.8033, 15.5878", \
            "10.8932, 11.1658, 11.7808, 13.0152, 15.8018", \
            "11.7651, 12.0383, 12.6516, 13.8891, 16.6783", \
            "14.6946, 14.9675, 15.5796, 16.8149, 19.6046", \
            "24.8389, 25.1097, 25.7184, 26.947, 29.7339" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.98082, 2.18614, 2.71291, 4.13731, 7.9452", \
            "1.9802, 2.18526, 2.71196, 4.13625, 7.94387", \
            "1.97778, 2.18447, 2.70869, 4.13493, 7.94538", \
            "1.97963, 2.18421, 2.71053, 4.13512, 7.94586", \
            "1.97707, 2.18176, 2.70864, 4.13394, 7.94445" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00428061, 0.00428416, 0.00422323, 0.00431478, 0.00434926", \
            "0.00424748, 0.00425072, 0.00428079, 0.00428655, 0.00434021", \
            "0.00421783, 0.00422323, 0.00425383, 0.00428733, 0.00432631", \
            "0.00418436, 0.00419759, 0.00422042, 0.00425719, 0.00429955", \
            "0.00414474, 0.00415506, 0.00417708, 0.00420829, 0.00424589" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 17.7408;
    cell_leakage_power : 0.369154;
    leakage_power () {
      value : 0.48691;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 0.427836;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 0.401797;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 0.339517;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 0.39863;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 0.342724;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 0.307448;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 0.248371;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00368162;
      rise_capacitance : 0.00378846;
      fall_capacitance : 0.00357477;
      max_transition : 20;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00363433;
      rise_capacitance : 0.00374292;
      fall_capacitance : 0.00352574;
      max_transition : 20;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00797615;
      rise_capacitance : 0.00797491;
      fall_capacitance : 0.00797738;
      max_transition : 20;
    }
    pin (X) {
      direction : "output";
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.28386, 4.55379, 5.19735, 6.71273, 10.2766", \
            "4.54148, 4.81137, 5.45483, 6.97065, 10.5355", \
            "5.38689, 5.6567, 6.30001, 7.81594, 11.3812", \
            "8.2555, 8.52502, 9.16757, 10.6831, 14.2494", \
            "18.1032, 18.3732, 19.0157, 20.5327, 24.1056" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.906907, 1.20761, 2.03291, 4.1367, 9.21484", \
            "0.907039, 1.20764, 2.03284, 4.13663, 9.21482", \
            "0.90703, 1.20773, 2.03278, 4.13657, 9.21458", \
            "0.906968, 1.20783, 2.033, 4.1364, 9.21423", \
            "0.908565, 1.20848, 2.03356, 4.13663, 9.21411" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.52908, 5.78364, 6.34613, 7.58277, 10.4102", \
            "5.77764, 6.03221, 6.5947, 7.83168, 10.6596", \
            "6.63154, 6.88589, 7.4481, 8.68415, 11.5121", \
            "9.5028, 9.75769, 10.3202, 11.5583, 14.3898", \
            "19.2946, 19.5482, 20.1097, 21.348, 24.1844" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.05497, 1.2855, 1.91789, 3.54791, 7.53648", \
            "1.05501, 1.28555, 1.9179, 3.54789, 7.53647", \
            "1.05503, 1.28558, 1.91789, 3.54777, 7.53637", \
            "1.05507, 1.28568, 1.91795, 3.54781, 7.53629", \
            "1.05665, 1.28749, 1.91974, 3.54851, 7.53644" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00159023, 0.00160774, 0.00163039, 0.0016515, 0.00166283", \
            "0.00158711, 0.00160472, 0.00162734, 0.00164909, 0.0016617", \
            "0.00158062, 0.00159818, 0.00162069, 0.00164158, 0.00165481", \
            "0.00156881, 0.00158618, 0.00160814, 0.00163078, 0.00164572", \
            "0.00153871, 0.00155422, 0.00157537, 0.00160098, 0.00163151" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00266576, 0.00268746, 0.00271711, 0.00275215, 0.00277722", \
            "0.00265898, 0.00268064, 0.00271176, 0.00274635, 0.00277235", \
            "0.00265088, 0.0026726, 0.00270361, 0.00273827, 0.00276424", \
            "0.00263584, 0.00265817, 0.00268899, 0.00272424, 0.0027548", \
            "0.00260236, 0.00262325, 0.00265344, 0.00269058, 0.00272878" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.17013, 4.4404, 5.08586, 6.60636, 10.1733", \
            "4.41856, 4.6888, 5.33433, 6.85513, 10.4237", \
            "5.26661, 5.53687, 6.18221, 7.70304, 11.2728", \
            "8.16803, 8.43809, 9.08209, 10.6009, 14.1711", \
            "18.097, 18.3655, 19.0074, 20.5248, 24.0992" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.900709, 1.20233, 2.02969, 4.13521, 9.21381", \
            "0.900839, 1.20236, 2.02961, 4.13518, 9.21379", \
            "0.900856, 1.20235, 2.02962, 4.13505, 9.21359", \
            "0.900947, 1.20225, 2.02977, 4.1349, 9.21338", \
            "0.902082, 1.20304, 2.03019, 4.13533, 9.21309" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.89773, 6.15338, 6.71678, 7.9557, 10.7852", \
            "6.14508, 6.4006, 6.96399, 8.20318, 11.0337", \
            "6.98527, 7.24067, 7.80376, 9.0422, 11.873", \
            "9.82725, 10.0831, 10.6468, 11.886, 14.7202", \
            "19.5784, 19.8333, 20.3957, 21.6339, 24.4716" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.05836, 1.2885, 1.91956, 3.54792, 7.53594", \
            "1.05841, 1.28858, 1.91958, 3.5479, 7.53593", \
            "1.05847, 1.28863, 1.91952, 3.54766, 7.5357", \
            "1.05845, 1.28869, 1.91966, 3.54763, 7.53521", \
            "1.05958, 1.29044, 1.9212, 3.54851, 7.53578" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00122189, 0.0012397, 0.00126407, 0.00129093, 0.00130573", \
            "0.00121754, 0.00123545, 0.00126001, 0.00128733, 0.00130433", \
            "0.0012059, 0.00122393, 0.00124833, 0.00127462, 0.00129429", \
            "0.0011837, 0.0012015, 0.00122451, 0.00125075, 0.00126923", \
            "0.00114328, 0.00115885, 0.00118023, 0.00120644, 0.00124015" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00307022, 0.0030934, 0.00312629, 0.00317003, 0.00320448", \
            "0.00306104, 0.00308417, 0.00311869, 0.00316193, 0.00319831", \
            "0.00304526, 0.0030688, 0.00310373, 0.00314719, 0.00318454", \
            "0.00301679, 0.00304152, 0.00307738, 0.0031215, 0.00316196", \
            "0.00296603, 0.00299066, 0.00302735, 0.00307328, 0.00312127" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.85955, 6.12828, 6.76796, 8.27684, 11.8391", \
            "6.19358, 6.46294, 7.10489, 8.61758, 12.1795", \
            "7.0907, 7.3599, 8.00203, 9.5152, 13.0768", \
            "10.0371, 10.3067, 10.9495, 12.465, 16.0282", \
            "20.1994, 20.4687, 21.1119, 22.6287, 26.1972" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.906998, 1.20776, 2.03309, 4.13677, 9.21486", \
            "0.907115, 1.20776, 2.03294, 4.13669, 9.21483", \
            "0.906983, 1.20772, 2.03301, 4.13644, 9.2146", \
            "0.906966, 1.20764, 2.03303, 4.1364, 9.21469", \
            "0.907728, 1.20812, 2.03328, 4.13621, 9.21419" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "7.09591, 7.35016, 7.90945, 9.13954, 11.9586", \
            "7.43604, 7.6901, 8.25016, 9.48263, 12.3039", \
            "8.29709, 8.55102, 9.11001, 10.34, 13.1597", \
            "11.1613, 11.4152, 11.9745, 13.2059, 16.0266", \
            "21.1212, 21.3749, 21.9341, 23.1658, 25.9896" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.0584, 1.28854, 1.91966, 3.54805, 7.53598", \
            "1.05843, 1.28857, 1.9196, 3.54796, 7.53595", \
            "1.05848, 1.28863, 1.91962, 3.54787, 7.5357", \
            "1.05845, 1.2887, 1.91978, 3.54785, 7.53545", \
            "1.05879, 1.28925, 1.92012, 3.54802, 7.53544" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00273077, 0.00274851, 0.00276961, 0.00279019, 0.00279871", \
            "0.00275658, 0.00277492, 0.00279869, 0.00282195, 0.00283323", \
            "0.0027478, 0.00276573, 0.00278838, 0.00281042, 0.00282193", \
            "0.00270962, 0.00272616, 0.00274716, 0.00276923, 0.00278677", \
            "0.00265552, 0.00267193, 0.00269356, 0.00271738, 0.00273776" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00337302, 0.00339486, 0.00342345, 0.00345434, 0.00346926", \
            "0.00338241, 0.0034045, 0.00343493, 0.00346782, 0.00348639", \
            "0.00334967, 0.00337174, 0.00340105, 0.0034324, 0.00345079", \
            "0.00328308, 0.003304, 0.00333176, 0.00336286, 0.00338329", \
            "0.00319225, 0.00321383, 0.00324368, 0.00327683, 0.00330549" \
          );
        }
      }
    }
  }
  cell (ug_xor2_1) {
    area : 17.7408;
    cell_leakage_power : 0.370672;
    leakage_power () {
      value : 0.519198;
      when : "!A & !B";
    }
    leakage_power () {
      value : 0.371078;
      when : "!A & B";
    }
    leakage_power () {
      value : 0.43257;
      when : "A & !B";
    }
    leakage_power () {
      value : 0.159844;
      when : "A & B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00780122;
      rise_capacitance : 0.00790894;
      fall_capacitance : 0.0076935;
      max_transition : 20;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00734452;
      rise_capacitance : 0.00734393;
      fall_capacitance : 0.00734511;
      max_transition : 20;
    }
    pin (X) {
      direction : "output";
      function : "A^B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.47061, 3.94327, 5.15504, 8.12068, 15.2822", \
            "3.72572, 4.20755, 5.44665, 8.44297, 15.6011", \
            "4.5621, 5.04318, 6.29302, 9.3372, 16.5443", \
            "7.42097, 7.89426, 9.13693, 12.1997, 19.477", \
            "17.357, 17.8237, 19.0563, 22.1117, 29.4039" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.87874, 2.46824, 4.04231, 7.98029, 17.4335", \
            "1.87859, 2.46809, 4.04223, 7.98025, 17.4335", \
            "1.87858, 2.46804, 4.04209, 7.98012, 17.4334", \
            "1.87858, 2.46802, 4.04202, 7.98008, 17.4332", \
            "1.87991, 2.46966, 4.04171, 7.97989, 17.4333" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.28746, 3.58221, 4.33882, 6.20938, 10.7649", \
            "3.54386, 3.84641, 4.61949, 6.5021, 11.0522", \
            "4.38713, 4.69314, 5.48389, 7.40278, 11.968", \
            "7.28311, 7.58673, 8.38041, 10.3305, 14.9575", \
            "17.3741, 17.6753, 18.4667, 20.4214, 25.0786" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.37115, 1.75189, 2.77115, 5.32434, 11.4559", \
            "1.37111, 1.75195, 2.77122, 5.32438, 11.4559", \
            "1.37098, 1.75185, 2.7712, 5.32435, 11.4558", \
            "1.37129, 1.75193, 2.77106, 5.32437, 11.4558", \
            "1.37465, 1.75335, 2.77158, 5.32401, 11.4555" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00231082, 0.00231673, 0.00231544, 0.00226971, 0.00221185", \
            "0.00229074, 0.00230106, 0.00231146, 0.002275, 0.00221701", \
            "0.00224964, 0.00226099, 0.00227719, 0.00225728, 0.00221285", \
            "0.00218362, 0.0021932, 0.00220934, 0.00220066, 0.00217986", \
            "0.00211347, 0.00212233, 0.00213934, 0.0021446, 0.00212052" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00167819, 0.00167859, 0.00166767, 0.00163972, 0.00160372", \
            "0.00166184, 0.00166735, 0.00166703, 0.00164491, 0.00160702", \
            "0.00162448, 0.00163306, 0.00164379, 0.00164109, 0.00160988", \
            "0.00156467, 0.00157283, 0.00158703, 0.00160373, 0.00160755", \
            "0.00149755, 0.00150472, 0.00151923, 0.00154098, 0.00156542" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.8355, 4.28044, 5.45743, 8.41119, 15.5873", \
            "4.12015, 4.57462, 5.76765, 8.73069, 15.8949", \
            "4.97117, 5.43205, 6.64441, 9.6464, 16.8398", \
            "7.85855, 8.32795, 9.55968, 12.5957, 19.8382", \
            "17.7984, 18.2723, 19.5177, 22.5827, 29.8655" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.0703, 2.6681, 4.25732, 8.21836, 17.7031", \
            "2.07015, 2.66799, 4.25723, 8.21834, 17.7031", \
            "2.07007, 2.66792, 4.25715, 8.21816, 17.703", \
            "2.07018, 2.66784, 4.25708, 8.21815, 17.7028", \
            "2.07165, 2.66846, 4.25699, 8.21805, 17.7029" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.61591, 3.9064, 4.65879, 6.53094, 11.0946", \
            "3.8752, 4.17276, 4.93976, 6.82228, 11.3806", \
            "4.72296, 5.02392, 5.80763, 7.72325, 12.2944", \
            "7.62781, 7.92749, 8.71546, 10.6606, 15.2877", \
            "17.7685, 18.0679, 18.8556, 20.8057, 25.4594" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.37296, 1.75328, 2.77163, 5.32439, 11.456", \
            "1.37284, 1.7532, 2.77163, 5.3244, 11.456", \
            "1.37274, 1.75311, 2.77154, 5.32437, 11.4559", \
            "1.37298, 1.75329, 2.77142, 5.32432, 11.4558", \
            "1.37435, 1.75413, 2.77162, 5.32398, 11.4558" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0023419, 0.0023371, 0.00232272, 0.002301, 0.00227798", \
            "0.00233454, 0.00233403, 0.0023275, 0.00230854, 0.00228257", \
            "0.00229928, 0.00230185, 0.00230358, 0.00229879, 0.00227995", \
            "0.00224374, 0.00224919, 0.00225792, 0.00226724, 0.00226777", \
            "0.00216813, 0.00217683, 0.00219307, 0.00221494, 0.00223861" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.5, 1.7, 5.8, 20");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00177994, 0.00177868, 0.00176646, 0.00173974, 0.00170704", \
            "0.00176678, 0.00176976, 0.00176663, 0.00174463, 0.00171019", \
            "0.00173465, 0.00174008, 0.00174652, 0.0017415, 0.00171221", \
            "0.0016847, 0.0016895, 0.0016985, 0.00171011, 0.00171145", \
            "0.00163564, 0.0016388, 0.0016452, 0.00165821, 0.00167712" \
          );
        }
      }
    }
  }
  cell (ug_tap) {
    area : 4.4352;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_endcap) {
    area : 4.4352;
    cell_footprint : "endcap";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_fill_1) {
    area : 2.2176;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_fill_2) {
    area : 4.4352;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_fill_4) {
    area : 8.8704;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
  }
}
