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
    area : 7.8624;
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
      capacitance : 0.00339369;
      rise_capacitance : 0.00339627;
      fall_capacitance : 0.00339111;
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
            "0.674916, 0.909076, 1.50952, 2.98987, 6.53109", \
            "0.865292, 1.10251, 1.70577, 3.18779, 6.7298", \
            "1.41195, 1.65023, 2.25637, 3.7397, 7.28353", \
            "3.0491, 3.28452, 3.89095, 5.37905, 8.92269", \
            "7.46399, 7.85769, 8.53814, 10.0205, 13.5675" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.501323, 0.818852, 1.66556, 3.78233, 8.86255", \
            "0.50143, 0.818714, 1.66552, 3.7823, 8.86254", \
            "0.501293, 0.818948, 1.6653, 3.78205, 8.86251", \
            "0.518426, 0.819211, 1.66524, 3.78203, 8.86227", \
            "1.05661, 1.24517, 1.83141, 3.78222, 8.86202" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.554341, 0.736931, 1.2067, 2.36659, 5.14206", \
            "0.745708, 0.930713, 1.40284, 2.56395, 5.34", \
            "1.2911, 1.47771, 1.95233, 3.11354, 5.89094", \
            "2.92383, 3.10718, 3.58196, 4.74764, 7.52394", \
            "7.1733, 7.55807, 8.2093, 9.37254, 12.1499" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.394791, 0.645109, 1.31261, 2.98137, 6.9864", \
            "0.394763, 0.64521, 1.31266, 2.98136, 6.98641", \
            "0.394672, 0.64517, 1.31269, 2.98149, 6.98631", \
            "0.447757, 0.661808, 1.31267, 2.98151, 6.9867", \
            "1.0699, 1.24502, 1.62267, 3.0174, 6.98635" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00103568, 0.00104088, 0.00104292, 0.00104527, 0.00104586", \
            "0.00101983, 0.00103017, 0.00103856, 0.0010413, 0.00104387", \
            "0.00100176, 0.00101524, 0.00102769, 0.00103439, 0.00103749", \
            "0.000982622, 0.000996019, 0.00101202, 0.00102579, 0.00102948", \
            "0.000965914, 0.000977421, 0.000992449, 0.00100848, 0.00102169" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-6.3172e-05, -5.78344e-05, -5.48954e-05, -5.36422e-05, -5.31643e-05", \
            "-7.53891e-05, -6.45525e-05, -5.731e-05, -5.38581e-05, -5.23958e-05", \
            "-9.62753e-05, -8.11946e-05, -6.74448e-05, -5.89285e-05, -5.50156e-05", \
            "-0.000117772, -0.00010294, -8.50662e-05, -6.97422e-05, -6.07241e-05", \
            "-0.000137229, -0.000123659, -0.000106742, -8.81674e-05, -7.212e-05" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 10.4832;
    cell_leakage_power : 0.130297;
    leakage_power () {
      value : 0.130294;
      when : "!A";
    }
    leakage_power () {
      value : 0.1303;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00404133;
      rise_capacitance : 0.00404373;
      fall_capacitance : 0.00403894;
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
            "2.06063, 2.30055, 2.91227, 4.4048, 7.93817", \
            "2.25225, 2.49209, 3.10383, 4.59834, 8.14077", \
            "2.79605, 3.03559, 3.64554, 5.13537, 8.68377", \
            "4.41575, 4.6531, 5.2599, 6.74879, 10.2956", \
            "9.05629, 9.29221, 9.89719, 11.3853, 14.9343" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.615029, 0.925302, 1.76578, 3.87951, 8.9584", \
            "0.615167, 0.925236, 1.76568, 3.87947, 8.95839", \
            "0.6152, 0.92532, 1.76564, 3.87929, 8.95836", \
            "0.615438, 0.925349, 1.76538, 3.87914, 8.95807", \
            "0.616173, 0.925892, 1.76599, 3.87916, 8.95782" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.3486, 2.54658, 3.03437, 4.20454, 6.96975", \
            "2.5391, 2.73703, 3.22581, 4.39936, 7.17047", \
            "3.08296, 3.28053, 3.7674, 4.93948, 7.71831", \
            "4.71012, 4.90625, 5.39084, 6.56205, 9.34215", \
            "9.35442, 9.54996, 10.033, 11.2039, 13.9893" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.58307, 0.821237, 1.47428, 3.13491, 7.13709", \
            "0.582991, 0.821275, 1.47423, 3.13489, 7.13708", \
            "0.583179, 0.821173, 1.47435, 3.1349, 7.13708", \
            "0.583403, 0.821576, 1.47447, 3.13475, 7.13649", \
            "0.584053, 0.822368, 1.47463, 3.13508, 7.13681" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000816541, 0.000828598, 0.000847054, 0.000865153, 0.000854853", \
            "0.000806058, 0.000818325, 0.000836629, 0.000857138, 0.00085924", \
            "0.000782845, 0.000795007, 0.000811451, 0.00082859, 0.000838765", \
            "0.000746581, 0.000755584, 0.000767476, 0.00078138, 0.00079255", \
            "0.000701347, 0.000708589, 0.00072078, 0.000734696, 0.000746626" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00221083, 0.00222406, 0.00224227, 0.00225542, 0.00223478", \
            "0.00219674, 0.00220844, 0.0022306, 0.00224666, 0.00223763", \
            "0.00217492, 0.00218699, 0.00220512, 0.00222226, 0.0022238", \
            "0.00214455, 0.00215468, 0.00216813, 0.00218179, 0.00218914", \
            "0.00210174, 0.00211013, 0.00212146, 0.00213435, 0.00214353" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 52.416;
    cell_leakage_power : 0.706427;
    leakage_power () {
      value : 0.787433;
      when : "!D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.621551;
      when : "!D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.60352;
      when : "!D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 0.782619;
      when : "!D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.616667;
      when : "!D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.679794;
      when : "!D & CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 0.793557;
      when : "D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.757177;
      when : "D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.72291;
      when : "D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 0.795246;
      when : "D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 0.629304;
      when : "D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 0.687347;
      when : "D & CLK & RESET_B & Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00324643;
      rise_capacitance : 0.00322834;
      fall_capacitance : 0.00326451;
      max_transition : 10;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "7.8868, 7.11443, 0.313505", \
            "8.60491, 7.83254, 1.03188", \
            "14.8821, 14.1097, 7.30959" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "9.72857, 8.86745, 2.98618", \
            "10.4802, 9.61913, 3.72253", \
            "16.7999, 15.93, 9.73895" \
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
            "1.35498, 2.06558, 8.23813", \
            "0.707742, 1.42765, 7.53774", \
            "-5.61548, -4.92383, 1.27903" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "-3.02095, -2.27479, 3.18038", \
            "-3.73904, -3.00598, 2.46838", \
            "-10.078, -9.33188, -3.83841" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00363331, 0.00364409, 0.00361124, 0.00358, 0.0035396" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00509499, 0.00510009, 0.00508196, 0.00507778, 0.00505154" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.000302662, 0.000331442, 0.000297514, 0.000247234, 0.000238057" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00146806, 0.00144937, 0.00143424, 0.00141154, 0.00140227" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00401038;
      rise_capacitance : 0.0040368;
      fall_capacitance : 0.00398395;
      max_transition : 10;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.14, 1.2, 10");
          values ( \
            "8.98682, 8.82976, 17.6055" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.14, 1.2, 10");
          values ( \
            "12.9263, 12.887, 17.9392" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00310958, 0.00308069, 0.00306865, 0.00304687, 0.00299476" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00440292, 0.00440496, 0.00438022, 0.00435837, 0.00430057" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00610238;
      rise_capacitance : 0.00574453;
      fall_capacitance : 0.00646022;
      max_transition : 10;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.14, 1.2, 10");
          index_2 ("0.14, 1.2, 10");
          values ( \
            "-0.185675, -0.970921, -7.57716", \
            "0.581781, -0.229643, -7.04714", \
            "6.04064, 5.2423, -1.61364" \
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
            "5.23438, 5.95703, 12.1094", \
            "4.45313, 5.17578, 11.3477", \
            "-1.19141, -0.449219, 5.80078" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.14, 1.2, 10");
          values ( \
            "7.55211, 9.24355, 22.7768" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "-0.000502373, -0.000516141, -0.000531857, -0.000541347, -0.000555892" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          values ( \
            "0.00136927, 0.00139039, 0.00139446, 0.00139113, 0.00138751" \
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
            "11.708, 11.9936, 12.678, 14.2368, 17.8222", \
            "11.8951, 12.1797, 12.8661, 14.4245, 18.0096", \
            "12.4317, 12.7182, 13.4046, 14.9623, 18.5473", \
            "14.0751, 14.3598, 15.0458, 16.604, 20.1888", \
            "18.6985, 18.9834, 19.6692, 21.2276, 24.8127" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.78092, 2.08225, 2.89281, 4.93826, 9.96752", \
            "1.78461, 2.08685, 2.89475, 4.93836, 9.96749", \
            "1.78764, 2.09083, 2.89468, 4.93706, 9.9669", \
            "1.78402, 2.08612, 2.89453, 4.93844, 9.96758", \
            "1.78375, 2.08575, 2.89443, 4.93853, 9.9677" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "8.03274, 8.27493, 8.84546, 10.0982, 12.9224", \
            "8.22189, 8.4655, 9.03511, 10.2887, 13.1134", \
            "8.7666, 9.01206, 9.58055, 10.8349, 13.6607", \
            "10.4144, 10.6585, 11.2307, 12.4863, 15.3122", \
            "15.1437, 15.3886, 15.9622, 17.2186, 20.0449" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.71288, 1.94241, 2.55383, 4.13109, 8.05894", \
            "1.71214, 1.94125, 2.55363, 4.13029, 8.05913", \
            "1.70969, 1.93572, 2.55271, 4.13183, 8.05906", \
            "1.71124, 1.94107, 2.55347, 4.13021, 8.05887", \
            "1.71541, 1.94361, 2.55377, 4.13181, 8.05796" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00254474, 0.00254655, 0.00257365, 0.00260149, 0.00258727", \
            "0.00258972, 0.00256976, 0.00259346, 0.00260138, 0.00263912", \
            "0.00256263, 0.00256834, 0.00258607, 0.00260317, 0.00263339", \
            "0.00255882, 0.00256065, 0.00258389, 0.00260684, 0.00263099", \
            "0.0025375, 0.00253997, 0.00255977, 0.00258269, 0.00261267" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00218856, 0.00223166, 0.00221901, 0.00230417, 0.00225319", \
            "0.00220715, 0.00219375, 0.0022557, 0.00224447, 0.00230911", \
            "0.0021944, 0.00222697, 0.00225143, 0.00227517, 0.00229904", \
            "0.00217735, 0.00221482, 0.00223509, 0.00227247, 0.00229713", \
            "0.00218236, 0.00217454, 0.00220712, 0.00223958, 0.00227052" \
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
            "9.87112, 10.1524, 10.815, 12.1785, 14.9569", \
            "10.0637, 10.344, 11.0058, 12.3704, 15.15", \
            "10.6047, 10.8834, 11.5459, 12.9111, 15.6924", \
            "12.2493, 12.5296, 13.1908, 14.5549, 17.3386", \
            "16.8956, 17.1756, 17.835, 19.1937, 21.976" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.9149, 2.18525, 2.81076, 4.2306, 7.92729", \
            "1.91445, 2.18635, 2.81193, 4.22984, 7.92728", \
            "1.90973, 2.18608, 2.81277, 4.23092, 7.92561", \
            "1.91473, 2.18582, 2.81141, 4.22882, 7.92598", \
            "1.91438, 2.18389, 2.80794, 4.22612, 7.92407" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00392534, 0.00394107, 0.00388233, 0.00396587, 0.00399721", \
            "0.00388907, 0.00389691, 0.003928, 0.00395525, 0.00398861", \
            "0.00388498, 0.00390142, 0.00392075, 0.00394429, 0.00398077", \
            "0.00386525, 0.00387215, 0.00389734, 0.00393152, 0.00397141", \
            "0.00383428, 0.00385138, 0.00387031, 0.00390267, 0.00393814" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 20.9664;
    cell_leakage_power : 0.315698;
    leakage_power () {
      value : 0.407223;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 0.34813;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 0.340583;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 0.293347;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 0.352443;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 0.281497;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 0.280732;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 0.221628;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00313338;
      rise_capacitance : 0.00322696;
      fall_capacitance : 0.00303979;
      max_transition : 10;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00311703;
      rise_capacitance : 0.00321022;
      fall_capacitance : 0.00302383;
      max_transition : 10;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00720333;
      rise_capacitance : 0.007208;
      fall_capacitance : 0.00719867;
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
            "4.71683, 4.99427, 5.64569, 7.16577, 10.7324", \
            "4.91587, 5.19329, 5.84461, 7.36497, 10.9322", \
            "5.4679, 5.7451, 6.39568, 7.914, 11.4822", \
            "7.09625, 7.37373, 8.02487, 9.54555, 13.1145", \
            "11.6533, 11.9294, 12.5791, 14.099, 17.6695" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.977635, 1.27393, 2.09175, 4.18837, 9.2636", \
            "0.977728, 1.27399, 2.09167, 4.18832, 9.26359", \
            "0.977742, 1.27403, 2.09161, 4.1881, 9.26346", \
            "0.977838, 1.27406, 2.09174, 4.18811, 9.26322", \
            "0.978019, 1.27432, 2.09216, 4.18803, 9.26323" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "6.14559, 6.41309, 6.99253, 8.24277, 11.0775", \
            "6.33855, 6.60611, 7.18556, 8.43611, 11.2711", \
            "6.89256, 7.1598, 7.73856, 8.98754, 11.8231", \
            "8.52249, 8.79007, 9.36972, 10.6209, 13.4571", \
            "13.0371, 13.3043, 13.8832, 15.1351, 17.9755" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.17352, 1.40065, 2.02552, 3.64272, 7.62122", \
            "1.17354, 1.40069, 2.02551, 3.64271, 7.62121", \
            "1.17355, 1.40074, 2.02552, 3.64261, 7.62109", \
            "1.17356, 1.40075, 2.0257, 3.64246, 7.62106", \
            "1.17369, 1.40113, 2.02612, 3.64276, 7.62054" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00146029, 0.00147678, 0.00149814, 0.0015185, 0.00152979", \
            "0.00145918, 0.00147568, 0.00149705, 0.00151783, 0.00152993", \
            "0.00145421, 0.00147079, 0.00149234, 0.00151397, 0.00152753", \
            "0.00144784, 0.00146484, 0.00148631, 0.00150698, 0.00152148", \
            "0.00143546, 0.00145078, 0.00147063, 0.00149242, 0.00150969" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00238987, 0.00241003, 0.00243733, 0.0024697, 0.00249291", \
            "0.00238551, 0.00240451, 0.0024342, 0.00246486, 0.00248994", \
            "0.00238056, 0.00240006, 0.00242806, 0.00245996, 0.00248479", \
            "0.00237214, 0.00239265, 0.0024217, 0.00245464, 0.00248076", \
            "0.00235744, 0.00237786, 0.00240552, 0.00243784, 0.00246831" \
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
            "4.67892, 4.95596, 5.60826, 7.13274, 10.7029", \
            "4.87226, 5.14932, 5.80163, 7.32628, 10.8975", \
            "5.42164, 5.69848, 6.35005, 7.87272, 11.4455", \
            "7.05966, 7.33665, 7.98873, 9.51282, 13.086", \
            "11.6403, 11.9161, 12.5661, 14.088, 17.6615" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.972026, 1.26894, 2.08853, 4.18684, 9.26259", \
            "0.972113, 1.26895, 2.08846, 4.18681, 9.26257", \
            "0.972129, 1.26905, 2.08846, 4.18662, 9.26248", \
            "0.97213, 1.26896, 2.08854, 4.18638, 9.26212", \
            "0.972434, 1.26935, 2.08883, 4.1865, 9.26224" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "6.52804, 6.79666, 7.37703, 8.62936, 11.4661", \
            "6.7199, 6.98849, 7.56879, 8.82124, 11.6587", \
            "7.26493, 7.53331, 8.11307, 9.364, 12.2025", \
            "8.87327, 9.14202, 9.72279, 10.9758, 13.8149", \
            "13.3623, 13.6309, 14.2111, 15.4635, 18.3052" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.17632, 1.40317, 2.02688, 3.64243, 7.62033", \
            "1.17636, 1.40316, 2.02687, 3.64241, 7.62033", \
            "1.17639, 1.40318, 2.02695, 3.64224, 7.62023", \
            "1.17642, 1.4033, 2.0269, 3.64226, 7.62002", \
            "1.17647, 1.40337, 2.02706, 3.64228, 7.62005" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00116527, 0.0011819, 0.00120452, 0.00123024, 0.00124588", \
            "0.00116339, 0.00118006, 0.00120271, 0.00122866, 0.00124588", \
            "0.00115522, 0.00117194, 0.00119559, 0.00122355, 0.00124287", \
            "0.00114213, 0.00115941, 0.00118195, 0.00120652, 0.0012277", \
            "0.00112198, 0.00113769, 0.00115811, 0.00118181, 0.00120285" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0027279, 0.00274935, 0.00277938, 0.00281934, 0.00285125", \
            "0.00272219, 0.0027425, 0.00277493, 0.00281304, 0.00284755", \
            "0.00271282, 0.00273366, 0.00276486, 0.00280448, 0.00283958", \
            "0.0026953, 0.00271748, 0.00275005, 0.00279075, 0.00282636", \
            "0.00266926, 0.00269251, 0.0027252, 0.00276471, 0.00280431" \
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
            "6.08662, 6.36313, 7.01084, 8.52431, 12.0894", \
            "6.35988, 6.63686, 7.28649, 8.80267, 12.3668", \
            "6.97545, 7.25215, 7.90188, 9.4184, 12.9836", \
            "8.63611, 8.91311, 9.56363, 11.0821, 14.6435", \
            "13.3084, 13.5857, 14.2368, 15.7571, 19.3257" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.977698, 1.27407, 2.09198, 4.18847, 9.26363", \
            "0.977727, 1.27406, 2.09183, 4.18838, 9.26362", \
            "0.977777, 1.27406, 2.09182, 4.18818, 9.26355", \
            "0.977746, 1.27414, 2.09169, 4.18792, 9.26314", \
            "0.977995, 1.27395, 2.09182, 4.18798, 9.26291" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "7.51477, 7.78194, 8.35779, 9.60019, 12.4251", \
            "7.81572, 8.08298, 8.65993, 9.9048, 12.7315", \
            "8.40387, 8.67046, 9.24675, 10.4902, 13.3178", \
            "10.0113, 10.278, 10.8541, 12.0982, 14.9211", \
            "14.6002, 14.8669, 15.4434, 16.6889, 19.5183" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.17635, 1.40319, 2.02697, 3.64261, 7.62039", \
            "1.17639, 1.40318, 2.02688, 3.64251, 7.62036", \
            "1.17638, 1.40317, 2.02684, 3.6423, 7.62032", \
            "1.17643, 1.40329, 2.02701, 3.64236, 7.62003", \
            "1.17653, 1.40344, 2.02702, 3.64221, 7.61987" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00251187, 0.00252865, 0.00254829, 0.00256747, 0.00257612", \
            "0.00253014, 0.00254626, 0.00256933, 0.0025892, 0.00260025", \
            "0.0025305, 0.00254692, 0.00256832, 0.0025896, 0.00260189", \
            "0.00250482, 0.00252095, 0.00254127, 0.00256151, 0.00257207", \
            "0.00246828, 0.00248377, 0.00250364, 0.0025244, 0.00254239" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00305552, 0.00307595, 0.00310226, 0.00313039, 0.00314405", \
            "0.00306851, 0.00308794, 0.00311696, 0.00314571, 0.00316313", \
            "0.00305082, 0.00307055, 0.00309774, 0.00312757, 0.00314625", \
            "0.00300794, 0.00302821, 0.0030548, 0.0030832, 0.00310148", \
            "0.00294843, 0.00296788, 0.00299413, 0.00302311, 0.00304356" \
          );
        }
      }
    }
  }
}
