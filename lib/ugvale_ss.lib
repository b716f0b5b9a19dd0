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
  default_max_transition : 10;
  operating_conditions (ss_0p585V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.585;
  }
  default_operating_conditions : ss_0p585V_m40C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.14, 0.42, 1.2, 3.5, 10");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.14, 0.42, 1.2, 3.5, 10");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.14, 1.2, 10");
    index_2 ("0.14, 1.2, 10");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.14, 1.2, 10");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.14, 0.42, 1.2, 3.5, 10");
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
      capacitance : 0.00353458;
      rise_capacitance : 0.00353726;
      fall_capacitance : 0.0035319;
      max_transition : 10;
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
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.693757, 0.928402, 1.52943, 3.0102, 6.55163", \
            "0.883868, 1.12181, 1.72557, 3.20806, 6.75031", \
            "1.43003, 1.66889, 2.27588, 3.75983, 7.30399", \
            "3.0667, 3.30244, 3.90988, 5.39882, 8.943", \
            "7.49673, 7.88243, 8.55639, 10.0397, 13.5874" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.51467, 0.83219, 1.67891, 3.79567, 8.8759", \
            "0.514652, 0.8322, 1.67885, 3.79566, 8.87589", \
            "0.514951, 0.832151, 1.67878, 3.79545, 8.87576", \
            "0.528347, 0.832475, 1.67884, 3.79545, 8.87558", \
            "1.05495, 1.24205, 1.83613, 3.79529, 8.87513" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.569318, 0.752213, 1.2224, 2.38257, 5.1582", \
            "0.760448, 0.945917, 1.4184, 2.5799, 5.35612", \
            "1.30563, 1.49251, 1.9678, 3.1295, 5.907", \
            "2.93738, 3.12116, 3.59689, 4.76308, 7.5399", \
            "7.20441, 7.58162, 8.22506, 9.38761, 12.1656" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.405325, 0.655629, 1.32313, 2.99189, 6.99692", \
            "0.405415, 0.655537, 1.32311, 2.99184, 6.99692", \
            "0.405407, 0.655524, 1.3231, 2.99181, 6.99684", \
            "0.452719, 0.669529, 1.32329, 2.99183, 6.99709", \
            "1.06792, 1.24074, 1.62318, 3.02592, 6.99702" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00107503, 0.00108039, 0.00108251, 0.00108494, 0.00108552", \
            "0.00105868, 0.00106945, 0.00107801, 0.00108084, 0.00108353", \
            "0.00103986, 0.00105383, 0.00106672, 0.00107376, 0.00107704", \
            "0.00101987, 0.00103376, 0.00105038, 0.0010647, 0.00106879", \
            "0.00100255, 0.00101432, 0.00102994, 0.00104668, 0.00106054" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-6.62087e-05, -6.0712e-05, -5.76697e-05, -5.63709e-05, -5.58724e-05", \
            "-7.8871e-05, -6.77051e-05, -6.02066e-05, -5.66227e-05, -5.51035e-05", \
            "-0.000100549, -8.49755e-05, -7.07308e-05, -6.18903e-05, -5.78113e-05", \
            "-0.000123008, -0.000107623, -8.90705e-05, -7.31393e-05, -6.37485e-05", \
            "-0.000143338, -0.000129288, -0.00011167, -9.23356e-05, -7.56241e-05" \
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
      capacitance : 0.00426265;
      rise_capacitance : 0.00426513;
      fall_capacitance : 0.00426017;
      max_transition : 10;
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
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.12415, 2.36393, 2.97569, 4.46908, 8.00341", \
            "2.31546, 2.55517, 3.16687, 4.66198, 8.20553", \
            "2.85876, 3.09806, 3.7082, 5.19846, 8.7476", \
            "4.47755, 4.71483, 5.32178, 6.81069, 10.358", \
            "9.11508, 9.35102, 9.95641, 11.4446, 14.9949" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.62648, 0.936656, 1.77695, 3.89058, 8.96945", \
            "0.626592, 0.936573, 1.77685, 3.89056, 8.96944", \
            "0.626523, 0.936509, 1.77683, 3.89039, 8.96935", \
            "0.626773, 0.936761, 1.77677, 3.8904, 8.96877", \
            "0.627458, 0.936961, 1.77674, 3.89025, 8.96911" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.42449, 2.62267, 3.11075, 4.28199, 7.04712", \
            "2.61459, 2.81258, 3.30172, 4.47611, 7.24762", \
            "3.15751, 3.35542, 3.84273, 5.01541, 7.79488", \
            "4.78373, 4.98027, 5.46528, 6.63698, 9.41729", \
            "9.42598, 9.62165, 10.1051, 11.2765, 14.0615" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.593529, 0.831524, 1.48401, 3.14418, 7.14624", \
            "0.59356, 0.831529, 1.48399, 3.14417, 7.14624", \
            "0.593625, 0.831603, 1.484, 3.14395, 7.14622", \
            "0.593553, 0.831807, 1.48417, 3.14402, 7.14627", \
            "0.594706, 0.832844, 1.484, 3.14412, 7.1457" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000832763, 0.000844621, 0.00086296, 0.000882118, 0.000873046", \
            "0.000821719, 0.000833752, 0.000851933, 0.000873108, 0.000876673", \
            "0.000797242, 0.000809217, 0.000825801, 0.000843507, 0.000854502", \
            "0.000759726, 0.000768606, 0.000780481, 0.000794542, 0.000809807", \
            "0.000711994, 0.000719453, 0.000731474, 0.00074622, 0.00075973" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00230317, 0.00231616, 0.00233419, 0.00234885, 0.00232792", \
            "0.00228833, 0.00229969, 0.00232181, 0.00233885, 0.00233043", \
            "0.00226519, 0.002277, 0.00229517, 0.002313, 0.00231538", \
            "0.00223354, 0.00224372, 0.00225732, 0.00227119, 0.00227845", \
            "0.00218862, 0.00219678, 0.00220831, 0.00222092, 0.00223222" \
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
      capacitance : 0.00337851;
      rise_capacitance : 0.00336566;
      fall_capacitance : 0.00339137;
      max_transition : 10;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "6.1237, 5.34341, -1.29274", \
            "6.8369, 6.05661, -0.579354", \
            "13.1327, 12.3654, 5.71079" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "9.41744, 8.57872, 2.86648", \
            "10.1312, 9.29258, 3.56464", \
            "16.4949, 15.647, 9.61564" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "1.47142, 2.18088, 8.33746", \
            "0.776901, 1.51587, 7.62409", \
            "-5.52555, -4.80658, 1.38116" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "-3.19705, -2.50782, 2.96082", \
            "-3.93482, -3.21959, 2.22991", \
            "-10.2428, -9.55356, -4.02769" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00403771, 0.00404766, 0.00400769, 0.0039733, 0.00394357" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00558579, 0.00559111, 0.0055759, 0.00557577, 0.00554275" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.000370575, 0.000377891, 0.000351985, 0.000314812, 0.000282179" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00156126, 0.00154251, 0.0015323, 0.00152049, 0.00149748" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00423276;
      rise_capacitance : 0.00426056;
      fall_capacitance : 0.00420496;
      max_transition : 10;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.14, 1.2, 10");
          values ( \
            "8.81439, 8.65838, 17.7797" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.14, 1.2, 10");
          values ( \
            "11.3253, 11.2733, 18.0046" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00325111, 0.00322125, 0.00321059, 0.00319858, 0.0031362" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00469364, 0.00469417, 0.00466843, 0.00463849, 0.00458672" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00679603;
      rise_capacitance : 0.00640926;
      fall_capacitance : 0.0071828;
      max_transition : 10;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "-1.29076, -2.05779, -8.691", \
            "-0.749872, -1.5559, -8.07442", \
            "4.69596, 3.90293, -2.78768" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "5.72266, 6.42578, 12.6172", \
            "4.98047, 5.70313, 11.9141", \
            "-0.546875, 0.175781, 6.42578" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.14, 1.2, 10");
          values ( \
            "8.10086, 9.78199, 23.1432" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "-0.00056277, -0.000578014, -0.00059578, -0.000605739, -0.000622049" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00151499, 0.00153796, 0.00154198, 0.00153711, 0.00153269" \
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
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "11.6639, 11.9307, 12.5914, 14.1277, 17.7038", \
            "11.8506, 12.1178, 12.779, 14.3146, 17.8908", \
            "12.3866, 12.6571, 13.3163, 14.8514, 18.4278", \
            "14.0298, 14.2965, 14.9579, 16.4934, 20.0692", \
            "18.6517, 18.9183, 19.5798, 21.1155, 24.6915" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.7553, 2.05652, 2.87016, 4.93389, 9.98798", \
            "1.75838, 2.06007, 2.87045, 4.93271, 9.98761", \
            "1.75911, 2.06125, 2.86694, 4.93133, 9.9873", \
            "1.75801, 2.05967, 2.87058, 4.93306, 9.98778", \
            "1.75792, 2.05952, 2.8707, 4.9333, 9.98797" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "8.56268, 8.80199, 9.36849, 10.6239, 13.4534", \
            "8.74995, 8.98831, 9.55641, 10.8126, 13.6423", \
            "9.29019, 9.52983, 10.0981, 11.3559, 14.1864", \
            "10.9327, 11.1729, 11.7433, 13.0023, 15.8339", \
            "15.6485, 15.8913, 16.4617, 17.7221, 20.5554" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.8013, 2.03323, 2.6557, 4.23925, 8.16676", \
            "1.8026, 2.03565, 2.65246, 4.23991, 8.1659", \
            "1.80406, 2.03693, 2.65317, 4.23886, 8.16652", \
            "1.80056, 2.03388, 2.65298, 4.23948, 8.16606", \
            "1.80584, 2.03195, 2.65685, 4.2388, 8.16681" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00277214, 0.00277353, 0.00280376, 0.00283244, 0.00282128", \
            "0.00281635, 0.00279725, 0.00282146, 0.0028317, 0.00287264", \
            "0.00278596, 0.00279087, 0.00281038, 0.00283072, 0.00286264", \
            "0.00277919, 0.00278197, 0.00280647, 0.0028328, 0.00285924", \
            "0.00276057, 0.00276387, 0.00278587, 0.00281131, 0.00284532" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00234651, 0.00241378, 0.00239303, 0.00249771, 0.00244251", \
            "0.00237386, 0.00236602, 0.00242586, 0.00243209, 0.00249824", \
            "0.00237801, 0.00238752, 0.00241549, 0.00245761, 0.00248651", \
            "0.00239061, 0.00237374, 0.00240943, 0.00244663, 0.00248508", \
            "0.00232934, 0.00236675, 0.00238922, 0.00243454, 0.0024614" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "10.6796, 10.9531, 11.5679, 12.8033, 15.5878", \
            "10.8702, 11.143, 11.7585, 12.9931, 15.7792", \
            "11.4081, 11.6807, 12.2947, 13.5314, 16.32", \
            "13.0504, 13.323, 13.9375, 15.172, 17.9623", \
            "17.6937, 17.9656, 18.577, 19.8085, 22.5971" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.98082, 2.18614, 2.71291, 4.13731, 7.9452", \
            "1.98082, 2.18648, 2.71279, 4.13686, 7.94456", \
            "1.97729, 2.18413, 2.70895, 4.13496, 7.9444", \
            "1.98107, 2.18669, 2.71284, 4.1365, 7.94462", \
            "1.97908, 2.18422, 2.71076, 4.13535, 7.94466" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00428061, 0.00428416, 0.00422323, 0.00431478, 0.00434926", \
            "0.00424045, 0.00423694, 0.0042734, 0.00430284, 0.00433976", \
            "0.004231, 0.00424347, 0.00426484, 0.00428937, 0.00432955", \
            "0.00419522, 0.00421264, 0.00423529, 0.00427079, 0.00431508", \
            "0.00417862, 0.00418516, 0.00420804, 0.00424322, 0.00428245" \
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
      capacitance : 0.00367289;
      rise_capacitance : 0.00378338;
      fall_capacitance : 0.00356239;
      max_transition : 10;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00362619;
      rise_capacitance : 0.00373756;
      fall_capacitance : 0.00351482;
      max_transition : 10;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00796632;
      rise_capacitance : 0.00797152;
      fall_capacitance : 0.00796111;
      max_transition : 10;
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
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.28386, 4.55379, 5.19735, 6.71273, 10.2766", \
            "4.48509, 4.75499, 5.39841, 6.91421, 10.4788", \
            "5.03528, 5.30493, 5.94784, 7.46247, 11.0282", \
            "6.6506, 6.92054, 7.5639, 9.07978, 12.6471", \
            "11.1816, 11.4503, 12.0919, 13.6077, 17.1762" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.906907, 1.20761, 2.03291, 4.1367, 9.21484", \
            "0.907017, 1.20762, 2.03286, 4.13667, 9.21481", \
            "0.907063, 1.20764, 2.0328, 4.13655, 9.21474", \
            "0.907113, 1.20776, 2.03288, 4.13642, 9.21422", \
            "0.907521, 1.2079, 2.03324, 4.13636, 9.21452" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.52908, 5.78364, 6.34613, 7.58277, 10.4102", \
            "5.72167, 5.97633, 6.53884, 7.7758, 10.6035", \
            "6.27495, 6.5293, 7.09111, 8.32679, 11.1552", \
            "7.90166, 8.15642, 8.71911, 9.95671, 12.7865", \
            "12.41, 12.6642, 13.2258, 14.464, 17.2977" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.05497, 1.2855, 1.91789, 3.54791, 7.53648", \
            "1.05499, 1.28553, 1.91787, 3.5479, 7.53647", \
            "1.05498, 1.28555, 1.91789, 3.54777, 7.53634", \
            "1.05503, 1.28554, 1.91799, 3.54776, 7.53595", \
            "1.05533, 1.2861, 1.91846, 3.548, 7.53617" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00159023, 0.00160774, 0.00163039, 0.0016515, 0.00166283", \
            "0.00158847, 0.00160599, 0.00162862, 0.00165031, 0.00166262", \
            "0.00158226, 0.00159984, 0.00162295, 0.00164531, 0.00165933", \
            "0.00157435, 0.00159241, 0.00161474, 0.00163703, 0.00165167", \
            "0.00155817, 0.00157414, 0.0015954, 0.00161837, 0.0016386" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00266576, 0.00268746, 0.00271711, 0.00275215, 0.00277722", \
            "0.00266009, 0.00268047, 0.00271291, 0.00274593, 0.00277316", \
            "0.00265363, 0.00267458, 0.00270506, 0.00273942, 0.00276644", \
            "0.00264312, 0.00266521, 0.00269674, 0.00273244, 0.00276074", \
            "0.00262521, 0.00264684, 0.00267662, 0.00271199, 0.00274585" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.17013, 4.4404, 5.08586, 6.60636, 10.1733", \
            "4.36305, 4.63341, 5.27889, 6.79963, 10.3679", \
            "4.91185, 5.18192, 5.82684, 7.34677, 10.9168", \
            "6.54676, 6.8169, 7.46216, 8.98202, 12.5529", \
            "11.1158, 11.3846, 12.0271, 13.5449, 17.1168" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.900709, 1.20233, 2.02969, 4.13521, 9.21381", \
            "0.900765, 1.2024, 2.02961, 4.13518, 9.21379", \
            "0.90085, 1.20243, 2.02956, 4.13505, 9.21371", \
            "0.9009, 1.20237, 2.02978, 4.1348, 9.21356", \
            "0.901067, 1.20265, 2.02992, 4.13504, 9.21334" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.89773, 6.15338, 6.71678, 7.9557, 10.7852", \
            "6.08988, 6.34542, 6.90873, 8.14788, 10.9782", \
            "6.63431, 6.88967, 7.45242, 8.69021, 11.5217", \
            "8.23889, 8.49455, 9.05822, 10.2978, 13.1304", \
            "12.7201, 12.9753, 13.5381, 14.7769, 17.6121" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.05836, 1.2885, 1.91956, 3.54792, 7.53594", \
            "1.05843, 1.28855, 1.91958, 3.54788, 7.53592", \
            "1.05838, 1.28853, 1.91961, 3.54769, 7.53588", \
            "1.05851, 1.28864, 1.91957, 3.54773, 7.53552", \
            "1.05871, 1.28868, 1.9199, 3.54776, 7.53548" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00122189, 0.0012397, 0.00126407, 0.00129093, 0.00130573", \
            "0.00121908, 0.00123704, 0.00126147, 0.00128869, 0.00130531", \
            "0.00120921, 0.00122719, 0.00125321, 0.00128253, 0.00130167", \
            "0.00119353, 0.00121202, 0.00123544, 0.00126239, 0.00128226", \
            "0.00116853, 0.00118479, 0.0012065, 0.00123131, 0.00125605" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00307022, 0.0030934, 0.00312629, 0.00317003, 0.00320448", \
            "0.00306278, 0.00308459, 0.0031204, 0.00316205, 0.00319948", \
            "0.00305093, 0.00307353, 0.00310783, 0.00315119, 0.00318933", \
            "0.00303008, 0.0030541, 0.00308989, 0.00313443, 0.00317265", \
            "0.00299961, 0.00302448, 0.00306001, 0.00310347, 0.00314743" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.85955, 6.12828, 6.76796, 8.27684, 11.8391", \
            "6.12572, 6.39504, 7.03673, 8.54877, 12.1105", \
            "6.72861, 6.99774, 7.63945, 9.1517, 12.715", \
            "8.3846, 8.65408, 9.2966, 10.811, 14.3709", \
            "13.0541, 13.3237, 13.9668, 15.483, 19.0491" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.906998, 1.20776, 2.03309, 4.13677, 9.21486", \
            "0.907077, 1.20775, 2.03298, 4.1367, 9.21484", \
            "0.907139, 1.20781, 2.03298, 4.1364, 9.21472", \
            "0.907128, 1.2078, 2.03283, 4.13642, 9.2146", \
            "0.907282, 1.20798, 2.03295, 4.13625, 9.2144" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "7.09591, 7.35016, 7.90945, 9.13954, 11.9586", \
            "7.3723, 7.62655, 8.18668, 9.41896, 12.2399", \
            "7.94517, 8.19891, 8.75831, 9.98891, 12.8105", \
            "9.55295, 9.80667, 10.366, 11.597, 14.4149", \
            "14.134, 14.3878, 14.9472, 16.1792, 19.004" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.0584, 1.28854, 1.91966, 3.54805, 7.53598", \
            "1.0584, 1.28852, 1.91957, 3.54798, 7.53595", \
            "1.05846, 1.28863, 1.91957, 3.54789, 7.53582", \
            "1.05845, 1.28864, 1.91966, 3.54785, 7.53555", \
            "1.0584, 1.28875, 1.91981, 3.54759, 7.53555" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00273077, 0.00274851, 0.00276961, 0.00279019, 0.00279871", \
            "0.00275466, 0.00277175, 0.00279651, 0.00281814, 0.00282985", \
            "0.00275515, 0.00277256, 0.00279531, 0.00281815, 0.00283162", \
            "0.00272704, 0.00274393, 0.0027654, 0.00278725, 0.00279883", \
            "0.00268821, 0.00270457, 0.00272575, 0.00274848, 0.0027686" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00337302, 0.00339486, 0.00342345, 0.00345434, 0.00346926", \
            "0.00338475, 0.00340548, 0.00343695, 0.00346835, 0.00348748", \
            "0.00336262, 0.0033838, 0.00341299, 0.00344563, 0.00346603", \
            "0.00331508, 0.00333648, 0.00336499, 0.00339563, 0.00341606", \
            "0.00324484, 0.00326573, 0.00329417, 0.00332576, 0.00335097" \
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
}
