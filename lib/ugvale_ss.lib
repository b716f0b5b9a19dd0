/* ugvale at ss_0p585V_m40C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_ss_0p585V_m40C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by the edge of params/characterise.toml [edge.ugvale], the falling output of ug_inv_1 into 4 x ug_inv_1 A at ss, mirrored for the other direction and scaled so that its 20% to 80% time is the index slew. Internal energy is the supply energy less leakage and, on a rising output, the load charge. Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q delay stays within 10% of its delay at a wide margin, found by bisection; removal is the least at which Q stays within 10% of the supply of its cleared level. Internal energy of Q from CLK is that of the capturing edge less the energy of the same clock edge with D equal to Q, which pin CLK carries, and from RESET_B likewise.";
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
  default_max_transition : 48;
  operating_conditions (ss_0p585V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.585;
  }
  default_operating_conditions : ss_0p585V_m40C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.14, 0.6, 2.4, 10, 48");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.14, 0.6, 2.4, 10, 48");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.14, 2.4, 48");
    index_2 ("0.14, 2.4, 48");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.14, 2.4, 48");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.14, 0.6, 2.4, 10, 48");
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
      capacitance : 0.00353725;
      rise_capacitance : 0.00353959;
      fall_capacitance : 0.00353491;
      max_transition : 48;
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
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.86408, 1.09915, 1.70055, 3.18153, 6.72305", \
            "1.74997, 1.98552, 2.58871, 4.07115, 7.61341", \
            "3.87481, 4.57351, 5.94086, 7.57267, 11.1064", \
            "9.49969, 10.6131, 13.122, 17.978, 25.6112", \
            "31.7641, 34.2724, 38.9982, 47.2601, 62.3879" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.514664, 0.832186, 1.6789, 3.79567, 8.8759", \
            "0.575721, 0.844285, 1.67886, 3.79562, 8.87586", \
            "1.67319, 2.29836, 2.88535, 4.14168, 8.8758", \
            "2.74899, 3.91178, 6.49798, 11.0628, 14.2099", \
            "6.94896, 8.51857, 11.9968, 19.4861, 34.5848" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.735638, 0.918826, 1.38947, 2.54998, 5.32575", \
            "1.60303, 1.79623, 2.26601, 3.42641, 6.20255", \
            "3.42092, 4.01185, 5.2497, 6.89303, 9.64771", \
            "8.78653, 9.72149, 11.7621, 15.8293, 22.9567", \
            "30.2729, 32.5539, 36.7283, 43.7152, 56.033" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.405324, 0.655631, 1.32313, 2.99189, 6.99692", \
            "0.567917, 0.722342, 1.32577, 2.99187, 6.99691", \
            "1.476, 2.05803, 2.85525, 3.74307, 7.0176", \
            "2.46431, 3.42947, 5.6552, 9.81385, 13.7277", \
            "6.84423, 8.25012, 11.1167, 17.2599, 30.1322" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0010749, 0.00108008, 0.00108309, 0.00108447, 0.00108505", \
            "0.00105602, 0.00106833, 0.00107775, 0.00108254, 0.00108464", \
            "0.00102947, 0.00104364, 0.00105951, 0.00107224, 0.00107879", \
            "0.00100395, 0.00101689, 0.0010325, 0.00105013, 0.00106469", \
            "0.00097802, 0.000989773, 0.00100422, 0.00101999, 0.00103601" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-6.5007e-05, -6.00475e-05, -5.73106e-05, -5.6164e-05, -5.57212e-05", \
            "-8.34562e-05, -7.10063e-05, -6.21886e-05, -5.7779e-05, -5.58179e-05", \
            "-0.000112668, -9.68709e-05, -7.97199e-05, -6.70817e-05, -6.06077e-05", \
            "-0.000141222, -0.000126741, -0.000109026, -9.00015e-05, -7.40395e-05", \
            "-0.000170028, -0.000156673, -0.000140282, -0.00012289, -0.000104593" \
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
      capacitance : 0.00426728;
      rise_capacitance : 0.00426998;
      fall_capacitance : 0.00426458;
      max_transition : 48;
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
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.29026, 2.53, 3.14123, 4.63506, 8.17904", \
            "3.15357, 3.39022, 3.99726, 5.48836, 9.04194", \
            "6.53313, 6.7679, 7.36864, 8.8534, 12.4051", \
            "13.8954, 14.1862, 14.8289, 16.3148, 19.8495", \
            "40.0679, 40.471, 41.2479, 42.7871, 46.3028" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.626484, 0.936652, 1.77695, 3.89058, 8.96945", \
            "0.626747, 0.936793, 1.77685, 3.8905, 8.96942", \
            "0.679754, 0.967376, 1.78569, 3.8905, 8.96896", \
            "1.19796, 1.44394, 2.16428, 4.16375, 9.1802", \
            "1.938, 2.18444, 2.80629, 4.59929, 9.45365" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.59479, 2.79279, 3.281, 4.45547, 7.22743", \
            "3.47158, 3.66739, 4.15198, 5.32532, 8.10992", \
            "6.95163, 7.14888, 7.63253, 8.80483, 11.5922", \
            "14.9737, 15.2476, 15.8094, 17.0081, 19.7889", \
            "41.6385, 42.0207, 42.7252, 44.0164, 46.7998" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.59352, 0.831532, 1.48401, 3.14417, 7.14624", \
            "0.593951, 0.832018, 1.48416, 3.14418, 7.14623", \
            "0.61528, 0.845029, 1.48785, 3.1443, 7.14573", \
            "1.21526, 1.41008, 1.95446, 3.47759, 7.39605", \
            "1.94218, 2.13576, 2.62059, 3.96612, 7.70398" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000833758, 0.000845581, 0.000863247, 0.000882937, 0.000887086", \
            "0.000805298, 0.000813593, 0.000825491, 0.000841577, 0.000859006", \
            "0.000754022, 0.000762521, 0.000774531, 0.000791032, 0.000806531", \
            "0.000702182, 0.00070991, 0.00072034, 0.000732529, 0.000745571", \
            "0.000648471, 0.000641433, 0.000657836, 0.000671207, 0.000686355" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00230239, 0.00231528, 0.0023349, 0.00235366, 0.00234458", \
            "0.00227892, 0.00228776, 0.00230066, 0.00231716, 0.00233004", \
            "0.00222292, 0.00223205, 0.00224489, 0.00226129, 0.00227933", \
            "0.00217536, 0.00218396, 0.00219564, 0.00220992, 0.00222481", \
            "0.0021219, 0.00212709, 0.00213811, 0.00214878, 0.00216098" \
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
      capacitance : 0.00343944;
      rise_capacitance : 0.00343973;
      fall_capacitance : 0.00343916;
      max_transition : 48;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 2.4, 48");
          index_2 ("0.14, 2.4, 48");
          values ( \
            "6.12589, 1.61177, -35.3747", \
            "10.3553, 5.80779, -32.61", \
            "44.5013, 40.0043, 1.53089" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 2.4, 48");
          index_2 ("0.14, 2.4, 48");
          values ( \
            "9.39475, 5.98425, -18.7768", \
            "13.7635, 10.3536, -14.4623", \
            "49.5852, 46.112, 20.9691" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 2.4, 48");
          index_2 ("0.14, 2.4, 48");
          values ( \
            "1.46425, 5.73726, 43.8073", \
            "-2.76855, 1.66867, 39.4634", \
            "-35.3886, -31.2847, 6.72711" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 2.4, 48");
          index_2 ("0.14, 2.4, 48");
          values ( \
            "-3.15644, -0.916198, 23.5297", \
            "-7.52302, -5.31623, 19.187", \
            "-42.7666, -40.6936, -15.9044" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.00403632, 0.00400787, 0.00398852, 0.00394069, 0.00391274" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.00561849, 0.00561202, 0.00558535, 0.00555733, 0.00557866" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.00035864, 0.000348472, 0.000317959, 0.000290435, 0.000258325" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.00156171, 0.00156418, 0.00153983, 0.00151532, 0.0014927" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00426243;
      rise_capacitance : 0.00426109;
      fall_capacitance : 0.00426376;
      max_transition : 48;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.14, 2.4, 48");
          values ( \
            "8.76703, 9.53591, 73.1278" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.14, 2.4, 48");
          values ( \
            "11.3162, 11.4166, 72.447" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.00322924, 0.00322779, 0.00317436, 0.00312282, 0.0030445" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.0047075, 0.00468573, 0.00463236, 0.00457951, 0.00454271" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00684721;
      rise_capacitance : 0.00650699;
      fall_capacitance : 0.00718742;
      max_transition : 48;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 2.4, 48");
          index_2 ("0.14, 2.4, 48");
          values ( \
            "-1.33457, -5.94772, -49.56", \
            "1.27215, -3.47466, -45.7711", \
            "104.861, 95.9694, -3.8526" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 2.4, 48");
          index_2 ("0.14, 2.4, 48");
          values ( \
            "5.74219, 10.0977, 51.9727", \
            "3.08594, 7.42188, 49.8437", \
            "-24.5508, -20.1758, 21.9922" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.14, 2.4, 48");
          values ( \
            "8.26972, 14.4693, 88.7672" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "-0.000590665, -0.000594912, -0.000601206, -0.000620576, -0.000639044" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          values ( \
            "0.00155077, 0.00155065, 0.00154147, 0.00153882, 0.00152782" \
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
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "11.848, 12.1149, 12.7754, 14.3117, 17.8879", \
            "12.7139, 12.9818, 13.6425, 15.1779, 18.754", \
            "16.1904, 16.4606, 17.1196, 18.6548, 22.2315", \
            "27.3006, 27.5699, 28.2275, 29.7624, 33.3388", \
            "57.6971, 57.9664, 58.6265, 60.1614, 63.7373" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.75519, 2.0564, 2.87012, 4.93391, 9.98796", \
            "1.759, 2.06091, 2.87017, 4.93206, 9.98744", \
            "1.75857, 2.0608, 2.86625, 4.93187, 9.98755", \
            "1.75271, 2.05073, 2.86693, 4.93251, 9.98814", \
            "1.76228, 2.06462, 2.87271, 4.93376, 9.99035" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "8.75439, 8.99393, 9.5603, 10.8157, 13.6454", \
            "9.64566, 9.88476, 10.4534, 11.71, 14.5398", \
            "13.2661, 13.5072, 14.0773, 15.3353, 18.1651", \
            "24.5851, 24.8232, 25.3901, 26.6436, 29.4759", \
            "55.5434, 55.7806, 56.3408, 57.5851, 60.4018" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.80262, 2.0326, 2.65606, 4.23916, 8.16688", \
            "1.80349, 2.03626, 2.6537, 4.24013, 8.16608", \
            "1.80755, 2.03858, 2.65779, 4.24043, 8.16652", \
            "1.85091, 2.07647, 2.68042, 4.25122, 8.16999", \
            "1.99593, 2.20194, 2.77872, 4.30423, 8.18491" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00279111, 0.00279399, 0.00281156, 0.00282936, 0.00286333", \
            "0.00278313, 0.00279018, 0.00280837, 0.00283473, 0.00285971", \
            "0.00277557, 0.002785, 0.00280243, 0.0028307, 0.00285907", \
            "0.00285609, 0.00286789, 0.00288203, 0.00289888, 0.00292663", \
            "0.00294718, 0.00295425, 0.00295684, 0.00297464, 0.00299102" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00236301, 0.00238989, 0.00241235, 0.00245488, 0.0024823", \
            "0.00238969, 0.00237544, 0.00240827, 0.00244137, 0.00247873", \
            "0.00234595, 0.00235405, 0.00240694, 0.00243395, 0.00246255", \
            "0.00231923, 0.00232559, 0.00236889, 0.00238772, 0.0024279", \
            "0.00234367, 0.00234646, 0.00237022, 0.00238492, 0.0024164" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "10.8711, 11.1446, 11.759, 12.9954, 15.7813", \
            "11.7583, 12.0309, 12.6453, 13.8797, 16.669", \
            "15.2328, 15.503, 16.1107, 17.3415, 20.1322", \
            "29.5552, 29.8187, 30.4035, 31.6199, 34.4132", \
            "68.6864, 68.9595, 69.5345, 70.7376, 73.5175" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.98058, 2.18567, 2.71252, 4.13673, 7.94567", \
            "1.97994, 2.18537, 2.71173, 4.13597, 7.94437", \
            "1.97001, 2.17607, 2.70086, 4.12982, 7.9438", \
            "1.9476, 2.1388, 2.6543, 4.08988, 7.93876", \
            "2.89178, 2.90295, 3.10306, 4.26169, 8.04455" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00424622, 0.00425173, 0.00428132, 0.0043206, 0.00435789", \
            "0.00422515, 0.00424574, 0.00426703, 0.00430403, 0.00434533", \
            "0.00419686, 0.00420297, 0.00422456, 0.00425673, 0.00429839", \
            "0.00414251, 0.00414992, 0.00416765, 0.00419468, 0.00423374", \
            "0.00411559, 0.00412239, 0.00413403, 0.00415386, 0.00418214" \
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
      capacitance : 0.00368393;
      rise_capacitance : 0.00379579;
      fall_capacitance : 0.00357207;
      max_transition : 48;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00363615;
      rise_capacitance : 0.00374819;
      fall_capacitance : 0.00352412;
      max_transition : 48;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00797267;
      rise_capacitance : 0.00797776;
      fall_capacitance : 0.00796757;
      max_transition : 48;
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
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.45442, 4.72434, 5.3679, 6.88379, 10.4483", \
            "5.29814, 5.56802, 6.21117, 7.72711, 11.2938", \
            "8.45455, 8.72502, 9.36854, 10.8864, 14.4587", \
            "17.563, 17.892, 18.5974, 20.1425, 23.7118", \
            "45.7969, 46.2075, 47.0134, 48.6219, 52.2078" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.906913, 1.20761, 2.03291, 4.1367, 9.21483", \
            "0.90694, 1.20772, 2.03284, 4.13665, 9.21481", \
            "0.907617, 1.20831, 2.0331, 4.13637, 9.21423", \
            "1.33869, 1.60656, 2.36384, 4.37556, 9.34742", \
            "1.91111, 2.16672, 2.86075, 4.76135, 9.6801" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "5.70615, 5.96065, 6.52309, 7.76004, 10.5877", \
            "6.55663, 6.81163, 7.37472, 8.61364, 11.4456", \
            "9.67694, 9.93068, 10.4924, 11.7317, 14.5681", \
            "19.6895, 20.0167, 20.6734, 21.9826, 24.8388", \
            "48.4729, 48.8935, 49.6854, 51.1192, 54.0376" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.05497, 1.28549, 1.91789, 3.5479, 7.53647", \
            "1.05502, 1.2855, 1.91793, 3.54791, 7.53645", \
            "1.05625, 1.28727, 1.91945, 3.54843, 7.53623", \
            "1.5767, 1.78512, 2.36174, 3.88349, 7.70023", \
            "2.27741, 2.49042, 3.04465, 4.4728, 8.21759" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0015907, 0.00160819, 0.00163086, 0.00165267, 0.00166487", \
            "0.00158717, 0.0016048, 0.001627, 0.0016489, 0.00166409", \
            "0.00156426, 0.00157914, 0.00159921, 0.00162309, 0.0016461", \
            "0.00154295, 0.00155775, 0.0015772, 0.00160024, 0.0016241", \
            "0.00151614, 0.00153393, 0.00154981, 0.00157035, 0.00158642" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00266485, 0.00268655, 0.00271755, 0.00275205, 0.00277791", \
            "0.00266004, 0.00268159, 0.00271181, 0.00274667, 0.00277583", \
            "0.00263988, 0.00265795, 0.00268439, 0.00271839, 0.00275379", \
            "0.00261877, 0.00263693, 0.00266234, 0.00269566, 0.00273228", \
            "0.00260902, 0.00262715, 0.00264621, 0.00267199, 0.00270295" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.33865, 4.60892, 5.25438, 6.77524, 10.3437", \
            "5.21987, 5.49, 6.13496, 7.65497, 11.2264", \
            "8.46962, 8.73831, 9.3807, 10.8991, 14.4742", \
            "17.7667, 18.0932, 18.7963, 20.3417, 23.9169", \
            "46.1187, 46.5258, 47.3268, 48.9325, 52.5185" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.900712, 1.20233, 2.02969, 4.13521, 9.21381", \
            "0.900808, 1.20234, 2.02952, 4.13515, 9.21376", \
            "0.901328, 1.20287, 2.0299, 4.13492, 9.21335", \
            "1.32618, 1.59512, 2.35409, 4.37112, 9.35634", \
            "1.8933, 2.1478, 2.84411, 4.74443, 9.67982" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "6.07549, 6.33099, 6.89427, 8.13343, 10.9638", \
            "6.91057, 7.1666, 7.73073, 8.97149, 11.8064", \
            "9.99444, 10.2492, 10.8117, 12.0509, 14.8894", \
            "20.0854, 20.4115, 21.0664, 22.3745, 25.2359", \
            "48.9704, 49.3895, 50.1788, 51.61, 54.5271" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.0584, 1.2885, 1.91956, 3.5479, 7.53592", \
            "1.05844, 1.28858, 1.91958, 3.54791, 7.53589", \
            "1.05946, 1.28993, 1.92099, 3.54833, 7.53592", \
            "1.56228, 1.77133, 2.35038, 3.87638, 7.70594", \
            "2.26175, 2.47468, 3.03064, 4.46237, 8.21105" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00122231, 0.00124012, 0.00126448, 0.00129187, 0.0013087", \
            "0.00121652, 0.00123448, 0.00125821, 0.00128444, 0.00130546", \
            "0.00118694, 0.00120183, 0.00122187, 0.00124664, 0.00127388", \
            "0.00115248, 0.0011672, 0.00118672, 0.0012102, 0.00123651", \
            "0.00111185, 0.00113893, 0.00115158, 0.00116728, 0.00118251" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00306931, 0.00309247, 0.00312676, 0.00316983, 0.00320603", \
            "0.00306159, 0.0030848, 0.00311917, 0.00316203, 0.00320249", \
            "0.00303481, 0.00305457, 0.00308415, 0.00312372, 0.00316814", \
            "0.00299983, 0.00301944, 0.00304784, 0.00308615, 0.00313045", \
            "0.00298473, 0.0030011, 0.00302282, 0.00305105, 0.00308766" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "6.08975, 6.35901, 7.00026, 8.51151, 12.0733", \
            "7.07611, 7.34573, 7.9886, 9.50426, 13.0688", \
            "10.6032, 10.8727, 11.5157, 13.0325, 16.6008", \
            "19.542, 19.8043, 20.4388, 21.9474, 25.5051", \
            "47.5273, 47.7786, 48.4008, 49.8999, 53.4548" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.906981, 1.20771, 2.03303, 4.13675, 9.21485", \
            "0.907103, 1.20771, 2.03281, 4.13662, 9.2148", \
            "0.907098, 1.20774, 2.03298, 4.13641, 9.21442", \
            "0.927878, 1.22423, 2.04131, 4.13129, 9.2002", \
            "1.00611, 1.28633, 2.07587, 4.14897, 9.21263" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "7.33034, 7.58467, 8.14479, 9.37663, 12.1972", \
            "8.21809, 8.47174, 9.03097, 10.2629, 13.0843", \
            "11.5861, 11.8396, 12.3986, 13.6304, 16.4554", \
            "19.5005, 19.7522, 20.3081, 21.5349, 24.3469", \
            "46.6763, 46.9236, 47.4779, 48.6989, 51.5124" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.0584, 1.28853, 1.91963, 3.54799, 7.53596", \
            "1.05842, 1.28861, 1.9196, 3.54797, 7.53595", \
            "1.05853, 1.28857, 1.91973, 3.54788, 7.53568", \
            "1.07232, 1.30158, 1.92796, 3.54569, 7.51241", \
            "1.11622, 1.34751, 1.96021, 3.56636, 7.53268" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00276073, 0.00277887, 0.00280185, 0.00282344, 0.00283338", \
            "0.00279145, 0.002808, 0.00282987, 0.00285419, 0.00287206", \
            "0.00274932, 0.00276606, 0.00278785, 0.00281272, 0.00283318", \
            "0.00268567, 0.00270114, 0.00272125, 0.00274438, 0.00276597", \
            "0.00261147, 0.00261247, 0.00262847, 0.00264721, 0.0026704" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0033938, 0.00341572, 0.00344587, 0.00347777, 0.00349513", \
            "0.00337782, 0.00339853, 0.00342613, 0.0034576, 0.00348065", \
            "0.00330501, 0.00332486, 0.00335171, 0.00338355, 0.00341109", \
            "0.00323241, 0.00325108, 0.00327611, 0.00330573, 0.0033342", \
            "0.00314401, 0.00316395, 0.00318457, 0.00321, 0.00324135" \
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
      capacitance : 0.00780279;
      rise_capacitance : 0.00791694;
      fall_capacitance : 0.00768865;
      max_transition : 48;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00734556;
      rise_capacitance : 0.00735009;
      fall_capacitance : 0.00734103;
      max_transition : 48;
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
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.64235, 4.12194, 5.35314, 8.33735, 15.4937", \
            "4.46913, 4.9442, 6.19165, 9.2465, 16.4589", \
            "7.7986, 8.27104, 9.51571, 12.5886, 19.8743", \
            "15.3897, 15.84, 17.0446, 22.7046, 31.0004", \
            "41.9947, 42.4563, 44.6039, 53.9683, 72.6337" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.87874, 2.46824, 4.04231, 7.98029, 17.4335", \
            "1.87854, 2.46804, 4.04221, 7.98023, 17.4335", \
            "1.87949, 2.468, 4.0421, 7.98005, 17.4333", \
            "2.17685, 2.70949, 4.21544, 12.7816, 19.9169", \
            "2.8391, 3.2742, 13.2606, 22.811, 41.1918" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.46511, 3.76499, 4.53272, 6.4109, 10.9615", \
            "4.33524, 4.63937, 5.43176, 7.35739, 11.9271", \
            "7.79431, 8.09854, 8.89635, 10.8556, 15.4825", \
            "16.1426, 16.4467, 17.2227, 19.698, 27.1052", \
            "43.2727, 43.6205, 44.432, 49.9373, 65.1899" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.37113, 1.75189, 2.77116, 5.32434, 11.4559", \
            "1.37105, 1.7519, 2.77123, 5.32436, 11.4559", \
            "1.37212, 1.75204, 2.77111, 5.32437, 11.4557", \
            "1.81906, 2.12521, 3.03027, 10.9063, 14.8828", \
            "2.5745, 2.82568, 3.55729, 18.7459, 32.2715" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00231241, 0.00232056, 0.00232657, 0.00228491, 0.00222553", \
            "0.00227444, 0.00228299, 0.00229671, 0.00227887, 0.00223755", \
            "0.00221411, 0.00222337, 0.00224052, 0.00224568, 0.00221133", \
            "0.00215648, 0.00216423, 0.00217912, 0.00217819, 0.00215477", \
            "0.00210431, 0.00210845, 0.00211846, 0.00210874, 0.00208612" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00168097, 0.00168404, 0.00167981, 0.00165423, 0.00161587", \
            "0.0016534, 0.00165988, 0.00166932, 0.00166815, 0.00163969", \
            "0.00159132, 0.00159915, 0.00161366, 0.00163147, 0.00163159", \
            "0.00153256, 0.00153957, 0.00155314, 0.0015736, 0.00159304", \
            "0.00147292, 0.00147923, 0.00148732, 0.00150351, 0.00152354" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "4.03655, 4.48849, 5.6754, 8.6323, 15.7967", \
            "4.91262, 5.38201, 6.61007, 9.62252, 16.8031", \
            "8.25481, 8.72977, 9.97353, 13.0253, 20.269", \
            "15.7862, 16.2542, 17.4875, 22.514, 31.1889", \
            "42.3678, 42.8393, 44.0508, 53.705, 73.0227" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.0703, 2.6681, 4.25732, 8.21836, 17.7031", \
            "2.07005, 2.66792, 4.25722, 8.21833, 17.7031", \
            "2.07025, 2.66786, 4.2571, 8.21806, 17.7028", \
            "2.21292, 2.78767, 4.34568, 12.7988, 19.2958", \
            "2.62161, 3.13247, 4.5757, 22.736, 40.1165" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "3.79558, 4.09076, 4.8531, 6.7318, 11.2905", \
            "4.67215, 4.97262, 5.75941, 7.68183, 12.2568", \
            "8.16255, 8.46412, 9.2569, 11.2105, 15.8374", \
            "16.8287, 17.1508, 17.964, 19.9308, 24.5954", \
            "44.3178, 44.6804, 45.5457, 47.531, 54.2642" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.37288, 1.7532, 2.7716, 5.32439, 11.456", \
            "1.37292, 1.75321, 2.77159, 5.32442, 11.456", \
            "1.3735, 1.75344, 2.77147, 5.3244, 11.4558", \
            "1.58459, 1.94127, 2.91411, 5.42151, 11.5157", \
            "1.96076, 2.28983, 3.18971, 5.5865, 30.1616" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00235307, 0.0023502, 0.00233989, 0.00231753, 0.0022908", \
            "0.00233616, 0.00234032, 0.00234439, 0.00234025, 0.00231906", \
            "0.00228048, 0.00228721, 0.00229805, 0.00230865, 0.00230728", \
            "0.0022269, 0.00223317, 0.00224466, 0.0022605, 0.00227288", \
            "0.00217817, 0.00218136, 0.0021892, 0.00220497, 0.00222417" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.6, 2.4, 10, 48");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00178413, 0.00178503, 0.00177864, 0.00175369, 0.00171876", \
            "0.00176479, 0.00176857, 0.00177389, 0.00176996, 0.00174344", \
            "0.00171358, 0.0017185, 0.00172773, 0.00173933, 0.00173653", \
            "0.00166158, 0.00166592, 0.00167453, 0.00168859, 0.00170469", \
            "0.00161263, 0.00161315, 0.00161953, 0.00163037, 0.00164498" \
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
