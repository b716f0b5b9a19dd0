/* ugvale at tt_0p65V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_tt_0p65V_25C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by the edge of params/characterise.toml [edge.ugvale], the falling output of ug_inv_1 into 4 x ug_inv_1 A at ss, mirrored for the other direction and scaled so that its 20% to 80% time is the index slew. Internal energy is the supply energy less leakage and, on a rising output, the load charge. Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q delay stays within 10% of its delay at a wide margin, found by bisection; removal is the least at which Q stays within 10% of the supply of its cleared level. Internal energy of Q from CLK is that of the capturing edge less the energy of the same clock edge with D equal to Q, which pin CLK carries, and from RESET_B likewise.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.65;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3.5;
  operating_conditions (tt_0p65V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.65;
  }
  default_operating_conditions : tt_0p65V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.22, 3.5");
    index_2 ("0.02, 0.22, 3.5");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.22, 3.5");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
  }
  cell (ug_inv_1) {
    area : 6.6528;
    cell_leakage_power : 11.3796;
    leakage_power () {
      value : 7.85947;
      when : "!A";
    }
    leakage_power () {
      value : 14.8998;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00365648;
      rise_capacitance : 0.00365672;
      fall_capacitance : 0.00365625;
      max_transition : 3.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.112396, 0.145469, 0.229261, 0.43551, 0.928833", \
            "0.170862, 0.209013, 0.293524, 0.500306, 0.993897", \
            "0.260338, 0.319477, 0.454917, 0.696242, 1.18969", \
            "0.515223, 0.595518, 0.767487, 1.13508, 1.86518", \
            "1.37116, 1.59024, 1.9708, 2.56986, 3.58943" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.068021, 0.11034, 0.22316, 0.505197, 1.18207", \
            "0.0891437, 0.122778, 0.223719, 0.505172, 1.18206", \
            "0.124494, 0.187299, 0.318962, 0.550164, 1.18204", \
            "0.194064, 0.259389, 0.432878, 0.837809, 1.46957", \
            "0.609727, 0.702973, 0.892601, 1.29407, 2.2898" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0946696, 0.120117, 0.184662, 0.343641, 0.723942", \
            "0.151667, 0.187957, 0.25373, 0.412962, 0.793399", \
            "0.241859, 0.293141, 0.40932, 0.623071, 1.00268", \
            "0.499597, 0.57263, 0.724976, 1.04115, 1.67201", \
            "1.38137, 1.58867, 1.94535, 2.4944, 3.39457" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0521697, 0.0845369, 0.170832, 0.386606, 0.904454", \
            "0.0795984, 0.103663, 0.175043, 0.386613, 0.904445", \
            "0.109252, 0.16227, 0.281991, 0.453318, 0.90658", \
            "0.184834, 0.239428, 0.383737, 0.725647, 1.26869", \
            "0.62166, 0.703254, 0.867157, 1.20208, 2.02889" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00133863, 0.001356, 0.00136585, 0.00137023, 0.00137089", \
            "0.00129603, 0.00132594, 0.00135009, 0.00136301, 0.00136764", \
            "0.00124969, 0.0012797, 0.0013157, 0.00134337, 0.00135893", \
            "0.00121048, 0.00123238, 0.00126484, 0.00130306, 0.00133382", \
            "0.00118369, 0.00119404, 0.00121403, 0.0012411, 0.00127459" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000116815, -0.00010008, -9.11621e-05, -8.73823e-05, -8.59081e-05", \
            "-0.000161571, -0.000129937, -0.000105719, -9.37439e-05, -8.84977e-05", \
            "-0.000214046, -0.000179651, -0.000139784, -0.000110968, -9.62029e-05", \
            "-0.00025934, -0.000234889, -0.00019702, -0.000153666, -0.000120033", \
            "-0.000285942, -0.000275322, -0.000254855, -0.000223954, -0.000184138" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 8.8704;
    cell_leakage_power : 22.7593;
    leakage_power () {
      value : 22.7594;
      when : "!A";
    }
    leakage_power () {
      value : 22.7593;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0043867;
      rise_capacitance : 0.00438671;
      fall_capacitance : 0.00438669;
      max_transition : 3.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.285817, 0.320965, 0.407616, 0.614561, 1.10513", \
            "0.352238, 0.386854, 0.473225, 0.68155, 1.17366", \
            "0.516922, 0.553616, 0.64133, 0.849156, 1.34227", \
            "0.839244, 0.877776, 0.966279, 1.17522, 1.67019", \
            "2.09172, 2.14565, 2.24885, 2.46045, 2.95397" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0794308, 0.120193, 0.231469, 0.512906, 1.18962", \
            "0.0796927, 0.120344, 0.231487, 0.512894, 1.18961", \
            "0.0913824, 0.129654, 0.236069, 0.513602, 1.18958", \
            "0.104404, 0.14089, 0.245001, 0.521444, 1.19693", \
            "0.179914, 0.209869, 0.291803, 0.54309, 1.20558" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.329742, 0.360749, 0.430932, 0.591241, 0.970066", \
            "0.391378, 0.422003, 0.492306, 0.653781, 1.03316", \
            "0.55823, 0.591914, 0.6647, 0.826839, 1.20684", \
            "0.874739, 0.910861, 0.987155, 1.15303, 1.53623", \
            "2.08981, 2.13942, 2.23187, 2.40719, 2.79239" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0785914, 0.109287, 0.192295, 0.405283, 0.922301", \
            "0.0788781, 0.109587, 0.192404, 0.405281, 0.922291", \
            "0.0926038, 0.121083, 0.198705, 0.406536, 0.922327", \
            "0.106744, 0.135708, 0.213507, 0.419524, 0.935303", \
            "0.176449, 0.200655, 0.265814, 0.450929, 0.947616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000996904, 0.00102247, 0.00105491, 0.00106192, 0.00103007", \
            "0.000937353, 0.000957209, 0.000987932, 0.00101154, 0.000997433", \
            "0.000854076, 0.000873315, 0.000901385, 0.00092885, 0.000931251", \
            "0.000759562, 0.000774647, 0.000796016, 0.000820257, 0.000838258", \
            "0.000663243, 0.000679887, 0.000690388, 0.000713043, 0.000737349" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00285404, 0.00288334, 0.00291336, 0.00290604, 0.00287139", \
            "0.00280008, 0.00282306, 0.00285421, 0.00286443, 0.00283785", \
            "0.00271729, 0.00273927, 0.00277052, 0.002792, 0.00278143", \
            "0.00263571, 0.00265326, 0.002678, 0.00270273, 0.00270982", \
            "0.00254336, 0.00255732, 0.00257469, 0.00259792, 0.00261992" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 44.352;
    cell_leakage_power : 98.7464;
    leakage_power () {
      value : 78.8892;
      when : "!D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 89.0543;
      when : "!D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 124.17;
      when : "!D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 77.5041;
      when : "!D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 83.0082;
      when : "!D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 97.9392;
      when : "!D & CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 91.4641;
      when : "D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 127.488;
      when : "D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 119.634;
      when : "D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 95.9602;
      when : "D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 101.464;
      when : "D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 98.3812;
      when : "D & CLK & RESET_B & Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00356127;
      rise_capacitance : 0.00355922;
      fall_capacitance : 0.00356332;
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 3.5");
          index_2 ("0.02, 0.22, 3.5");
          values ( \
            "0.769908, 0.466938, -1.47185", \
            "1.00263, 0.701399, -1.23007", \
            "2.62119, 2.31828, 0.37593" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 3.5");
          index_2 ("0.02, 0.22, 3.5");
          values ( \
            "1.06803, 0.826372, -0.373009", \
            "1.30394, 1.0609, -0.138456", \
            "2.90879, 2.66334, 1.44773" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 3.5");
          index_2 ("0.02, 0.22, 3.5");
          values ( \
            "0.157209, 0.418505, 2.19316", \
            "-0.0808544, 0.195947, 1.96052", \
            "-1.65649, -1.41397, 0.383512" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 3.5");
          index_2 ("0.02, 0.22, 3.5");
          values ( \
            "-0.450796, -0.314037, 0.743064", \
            "-0.684972, -0.551677, 0.512737", \
            "-2.27274, -2.13427, -1.05891" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.00508963, 0.00505046, 0.0050074, 0.00493247, 0.00488955" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.00726793, 0.00723572, 0.00719053, 0.00715962, 0.00714972" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.000468068, 0.000404202, 0.000392861, 0.000314127, 0.000272048" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.00200421, 0.00197053, 0.00194094, 0.00189051, 0.00186189" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00436998;
      rise_capacitance : 0.004382;
      fall_capacitance : 0.00435795;
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.22, 3.5");
          values ( \
            "0.885186, 0.92893, 4.07776" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.22, 3.5");
          values ( \
            "1.41693, 1.37364, 3.7915" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.00400035, 0.00396796, 0.00389811, 0.0038024, 0.00365654" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.00593389, 0.00591181, 0.00582976, 0.00575469, 0.00565857" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0071327;
      rise_capacitance : 0.0066618;
      fall_capacitance : 0.0076036;
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 3.5");
          index_2 ("0.02, 0.22, 3.5");
          values ( \
            "-0.160947, -0.467269, -2.6249", \
            "0.013167, -0.296614, -2.4323", \
            "2.40079, 1.92317, -0.420979" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 3.5");
          index_2 ("0.02, 0.22, 3.5");
          values ( \
            "0.651855, 0.925293, 2.91016", \
            "0.471191, 0.74707, 2.7417", \
            "-0.905762, -0.629883, 1.34766" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.02, 0.22, 3.5");
          values ( \
            "0.928041, 1.29861, 4.88369" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "-0.000754274, -0.000763301, -0.000769652, -0.000799633, -0.000830134" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          values ( \
            "0.00198748, 0.00198858, 0.00196789, 0.00195602, 0.0019325" \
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.3592, 1.40031, 1.49873, 1.71957, 2.22137", \
            "1.42665, 1.46762, 1.56598, 1.78697, 2.28872", \
            "1.63332, 1.67424, 1.77268, 1.99374, 2.49548", \
            "2.09388, 2.13503, 2.23334, 2.4544, 2.95612", \
            "3.60613, 3.64726, 3.74573, 3.96666, 4.46842" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.240819, 0.282492, 0.390904, 0.663273, 1.32906", \
            "0.239891, 0.281532, 0.390786, 0.663438, 1.32892", \
            "0.241085, 0.281296, 0.390303, 0.66352, 1.32875", \
            "0.239774, 0.280959, 0.389951, 0.663546, 1.329", \
            "0.241019, 0.28336, 0.391924, 0.664409, 1.32988" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.0395, 1.07808, 1.16711, 1.35369, 1.75052", \
            "1.10892, 1.14771, 1.23679, 1.42331, 1.82014", \
            "1.31871, 1.3576, 1.44682, 1.63349, 2.03051", \
            "1.78183, 1.82042, 1.9095, 2.0965, 2.49432", \
            "3.30232, 3.34083, 3.42971, 3.61712, 4.01572" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.234963, 0.269172, 0.355448, 0.561362, 1.06048", \
            "0.236152, 0.26983, 0.355134, 0.561191, 1.06065", \
            "0.237263, 0.270854, 0.355753, 0.561621, 1.0608", \
            "0.237891, 0.270987, 0.356967, 0.562291, 1.0613", \
            "0.240356, 0.274391, 0.359847, 0.564465, 1.06171" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00355958, 0.00357728, 0.00361222, 0.003661, 0.00370809", \
            "0.00355226, 0.00357043, 0.00360547, 0.00364769, 0.00369714", \
            "0.00355212, 0.00356715, 0.00359891, 0.0036487, 0.0036966", \
            "0.00361052, 0.00362752, 0.00365505, 0.00369658, 0.00374005", \
            "0.00369705, 0.00370291, 0.0037251, 0.00375401, 0.00379105" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00299698, 0.00302652, 0.00306992, 0.00313307, 0.00316978", \
            "0.00298489, 0.00301859, 0.00306762, 0.00312505, 0.00316777", \
            "0.00296221, 0.00300205, 0.00304897, 0.00310168, 0.0031418", \
            "0.00294763, 0.00297104, 0.00301334, 0.00307521, 0.00311682", \
            "0.00292395, 0.00295942, 0.00299003, 0.00303471, 0.00307687" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.22438, 1.26864, 1.3672, 1.55619, 1.94707", \
            "1.28759, 1.3318, 1.43028, 1.6194, 2.01016", \
            "1.47937, 1.52341, 1.62153, 1.81025, 2.20138", \
            "2.08679, 2.13278, 2.23238, 2.42002, 2.81112", \
            "3.73317, 3.78849, 3.90087, 4.0959, 4.48834" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.27391, 0.305782, 0.37935, 0.556951, 1.03487", \
            "0.274043, 0.30597, 0.378717, 0.557165, 1.03429", \
            "0.273697, 0.305382, 0.379008, 0.55658, 1.03407", \
            "0.296362, 0.323772, 0.389561, 0.558713, 1.03366", \
            "0.367746, 0.392373, 0.446651, 0.590618, 1.04514" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00536794, 0.00539327, 0.00544576, 0.00551764, 0.00558839", \
            "0.00534748, 0.00537295, 0.00542113, 0.00549295, 0.0055621", \
            "0.00530057, 0.00532082, 0.00536589, 0.0054349, 0.0055075", \
            "0.00522574, 0.00524527, 0.00528297, 0.0053445, 0.00541993", \
            "0.00516295, 0.00517841, 0.00520337, 0.00524586, 0.00530595" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 17.7408;
    cell_leakage_power : 46.2523;
    leakage_power () {
      value : 37.7471;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 44.7873;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 44.3451;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 57.1664;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 50.1261;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 51.3855;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 38.7105;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 45.7508;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00393211;
      rise_capacitance : 0.00400888;
      fall_capacitance : 0.00385534;
      max_transition : 3.5;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00388398;
      rise_capacitance : 0.00396145;
      fall_capacitance : 0.00380651;
      max_transition : 3.5;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00824606;
      rise_capacitance : 0.00824638;
      fall_capacitance : 0.00824574;
      max_transition : 3.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.534942, 0.576846, 0.6713, 0.885248, 1.38296", \
            "0.593103, 0.634951, 0.729273, 0.943281, 1.44119", \
            "0.751561, 0.793379, 0.88775, 1.10213, 1.60067", \
            "1.11748, 1.16339, 1.26249, 1.4794, 1.97898", \
            "2.5012, 2.55401, 2.66129, 2.88231, 3.3822" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.116704, 0.156222, 0.263712, 0.540896, 1.21623", \
            "0.116704, 0.156261, 0.26376, 0.540907, 1.21623", \
            "0.117377, 0.156794, 0.264099, 0.541028, 1.21632", \
            "0.13756, 0.176025, 0.279808, 0.551159, 1.22116", \
            "0.1749, 0.211725, 0.308419, 0.568055, 1.23156" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.677935, 0.721854, 0.811798, 0.992547, 1.38581", \
            "0.731096, 0.774985, 0.864899, 1.04597, 1.43962", \
            "0.880459, 0.924102, 1.01393, 1.19518, 1.58937", \
            "1.24972, 1.29808, 1.39479, 1.58281, 1.98106", \
            "2.56766, 2.62256, 2.7285, 2.92495, 3.32766" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.141398, 0.17384, 0.256705, 0.463551, 0.973684", \
            "0.141379, 0.173869, 0.25675, 0.46357, 0.973683", \
            "0.141897, 0.174433, 0.25726, 0.463802, 0.973814", \
            "0.165982, 0.198317, 0.279816, 0.481835, 0.983488", \
            "0.205803, 0.236933, 0.314933, 0.509138, 1.00225" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00195108, 0.00198885, 0.00203931, 0.00208524, 0.00211183", \
            "0.00194012, 0.00197686, 0.0020262, 0.00207281, 0.00210154", \
            "0.00191643, 0.00194954, 0.0019967, 0.00204746, 0.00208392", \
            "0.00189029, 0.00192024, 0.0019633, 0.00201185, 0.00205094", \
            "0.00184917, 0.00187527, 0.00190291, 0.00194578, 0.00199065" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00330165, 0.00341749, 0.00349535, 0.00356897, 0.00361997", \
            "0.00332847, 0.00340733, 0.00348121, 0.00355496, 0.00360686", \
            "0.00333885, 0.00338545, 0.00345242, 0.00352606, 0.0035848", \
            "0.00332536, 0.00336365, 0.00342299, 0.00349392, 0.00355501", \
            "0.00331269, 0.00333818, 0.00338059, 0.00343632, 0.00349931" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.522884, 0.564513, 0.65887, 0.873204, 1.37093", \
            "0.584345, 0.625904, 0.720053, 0.934428, 1.43251", \
            "0.751357, 0.792766, 0.88674, 1.10136, 1.60024", \
            "1.12207, 1.16766, 1.26633, 1.48332, 1.98406", \
            "2.51316, 2.56558, 2.67231, 2.89304, 3.3933" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.114325, 0.15411, 0.262262, 0.540319, 1.21608", \
            "0.114334, 0.154151, 0.262314, 0.540333, 1.21609", \
            "0.115097, 0.15475, 0.262661, 0.540451, 1.21616", \
            "0.135603, 0.174131, 0.278394, 0.550813, 1.22221", \
            "0.174139, 0.209958, 0.306826, 0.567455, 1.2317" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.719827, 0.763949, 0.854223, 1.03543, 1.42887", \
            "0.770882, 0.815033, 0.905391, 1.08688, 1.48069", \
            "0.915936, 0.9598, 1.0499, 1.23153, 1.6259", \
            "1.28188, 1.33037, 1.42725, 1.61559, 2.01551", \
            "2.59473, 2.64952, 2.75544, 2.95195, 3.3551" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.142245, 0.174622, 0.257263, 0.463793, 0.973764", \
            "0.142245, 0.174637, 0.257292, 0.4638, 0.97376", \
            "0.142646, 0.17508, 0.257702, 0.464043, 0.973849", \
            "0.166274, 0.19863, 0.280132, 0.482655, 0.985531", \
            "0.204691, 0.236299, 0.315097, 0.508987, 1.00278" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00146129, 0.00149875, 0.00155181, 0.00160236, 0.00162771", \
            "0.00144529, 0.00148211, 0.00153322, 0.00158437, 0.00161391", \
            "0.0014082, 0.0014412, 0.00148914, 0.00154422, 0.00158404", \
            "0.00135837, 0.00138841, 0.00143187, 0.00148272, 0.00152505", \
            "0.00128975, 0.00131688, 0.0013444, 0.00138764, 0.00143392" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00376784, 0.00396668, 0.00406027, 0.00414883, 0.00421047", \
            "0.00383403, 0.00395346, 0.00404145, 0.00413022, 0.00419328", \
            "0.00386625, 0.00392207, 0.00399956, 0.00408684, 0.00415762", \
            "0.00383894, 0.00388178, 0.00394897, 0.00403118, 0.00410403", \
            "0.00381306, 0.00384012, 0.00388691, 0.00394964, 0.00402235" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.739245, 0.783937, 0.877957, 1.09097, 1.58852", \
            "0.811073, 0.853644, 0.947724, 1.16102, 1.65845", \
            "0.994163, 1.0359, 1.12995, 1.34362, 1.84125", \
            "1.34114, 1.38289, 1.47695, 1.69054, 2.18702", \
            "2.6379, 2.67979, 2.77379, 2.98745, 3.48576" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.116756, 0.156311, 0.263831, 0.540949, 1.21624", \
            "0.116742, 0.156318, 0.263824, 0.540945, 1.21624", \
            "0.116803, 0.156343, 0.26384, 0.540978, 1.21626", \
            "0.118329, 0.157626, 0.264474, 0.539839, 1.21517", \
            "0.123762, 0.161566, 0.267113, 0.542127, 1.21614" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.865921, 0.909372, 0.998367, 1.17767, 1.5694", \
            "0.936252, 0.979614, 1.06863, 1.24811, 1.63994", \
            "1.1083, 1.1516, 1.24054, 1.4201, 1.81199", \
            "1.44168, 1.48501, 1.57382, 1.753, 2.1425", \
            "2.75081, 2.79412, 2.88293, 3.06251, 3.4544" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.142254, 0.174642, 0.257343, 0.463896, 0.973794", \
            "0.142254, 0.174645, 0.257338, 0.463883, 0.973792", \
            "0.142277, 0.174661, 0.257357, 0.463921, 0.973805", \
            "0.142926, 0.175203, 0.257576, 0.461791, 0.971943", \
            "0.145349, 0.177571, 0.260082, 0.46485, 0.973782" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00337446, 0.00342189, 0.00347297, 0.00351234, 0.00353102", \
            "0.0033643, 0.00340141, 0.00345137, 0.00349606, 0.00351829", \
            "0.00329049, 0.00332546, 0.00337357, 0.0034213, 0.00345114", \
            "0.00319266, 0.00322363, 0.00326625, 0.00331212, 0.00334782", \
            "0.0030796, 0.00310364, 0.00313825, 0.00318039, 0.00322443" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00383606, 0.00421282, 0.00429772, 0.00435488, 0.0043846", \
            "0.00394454, 0.0041745, 0.00425122, 0.00431153, 0.0043436", \
            "0.00401407, 0.00407836, 0.00414455, 0.00420803, 0.00424692", \
            "0.00391803, 0.00395689, 0.00401309, 0.0040727, 0.00411563", \
            "0.00377752, 0.00380828, 0.00385278, 0.00390556, 0.00395626" \
          );
        }
      }
    }
  }
  cell (ug_xor2_1) {
    area : 17.7408;
    cell_leakage_power : 50.7557;
    leakage_power () {
      value : 52.9264;
      when : "!A & !B";
    }
    leakage_power () {
      value : 42.739;
      when : "!A & B";
    }
    leakage_power () {
      value : 45.951;
      when : "A & !B";
    }
    leakage_power () {
      value : 61.4063;
      when : "A & B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00817348;
      rise_capacitance : 0.00825114;
      fall_capacitance : 0.00809582;
      max_transition : 3.5;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00767651;
      rise_capacitance : 0.00767683;
      fall_capacitance : 0.00767618;
      max_transition : 3.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.442172, 0.500555, 0.649036, 1.01199, 1.88907", \
            "0.505324, 0.564393, 0.716345, 1.08384, 1.96171", \
            "0.669763, 0.728527, 0.881692, 1.25384, 2.13499", \
            "0.999736, 1.05772, 1.20968, 1.58335, 2.46758", \
            "2.28764, 2.34636, 2.49512, 2.89778, 4.20777" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.229679, 0.302103, 0.495252, 0.97797, 2.13629", \
            "0.229645, 0.302048, 0.495224, 0.977941, 2.13627", \
            "0.230611, 0.302454, 0.495329, 0.977958, 2.13629", \
            "0.24006, 0.309967, 0.500242, 0.978258, 2.13472", \
            "0.288851, 0.346183, 0.518692, 1.56283, 3.02143" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.432796, 0.470558, 0.566029, 0.801721, 1.37564", \
            "0.494554, 0.533312, 0.631105, 0.868714, 1.44267", \
            "0.665574, 0.705108, 0.805134, 1.0459, 1.62084", \
            "0.993034, 1.03364, 1.13565, 1.38054, 2.0079", \
            "2.2442, 2.28931, 2.39548, 2.78333, 3.77145" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.170764, 0.217297, 0.342499, 0.657467, 1.41464", \
            "0.170898, 0.217344, 0.342603, 0.657686, 1.41501", \
            "0.175854, 0.220396, 0.343626, 0.657846, 1.41523", \
            "0.191685, 0.234827, 0.354636, 0.665137, 1.61237", \
            "0.250385, 0.28607, 0.389288, 1.276, 2.24585" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00293602, 0.00295138, 0.00294105, 0.00289612, 0.00289158", \
            "0.00286489, 0.00288575, 0.00289272, 0.00286369, 0.00286359", \
            "0.0027701, 0.00279304, 0.00281754, 0.00279744, 0.00281258", \
            "0.0026692, 0.00268707, 0.00270954, 0.00269808, 0.00273845", \
            "0.00258042, 0.0025912, 0.00260429, 0.00258646, 0.00263553" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00208974, 0.00209384, 0.00208482, 0.00205477, 0.00202163", \
            "0.00202884, 0.00204052, 0.00204668, 0.0020281, 0.00199579", \
            "0.00193013, 0.00194769, 0.00196983, 0.00197232, 0.00195008", \
            "0.00182406, 0.00183966, 0.00186692, 0.00189359, 0.00189508", \
            "0.00172126, 0.00173151, 0.00175126, 0.00178163, 0.0018157" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.516533, 0.570953, 0.714293, 1.07445, 1.95176", \
            "0.584535, 0.640896, 0.787523, 1.14981, 2.02594", \
            "0.750772, 0.808253, 0.957785, 1.32437, 2.20208", \
            "1.07684, 1.135, 1.28666, 1.65813, 2.54056", \
            "2.36175, 2.4203, 2.57196, 2.94552, 4.20988" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.281619, 0.355623, 0.551634, 1.03862, 2.20266", \
            "0.281569, 0.355566, 0.551536, 1.03857, 2.20265", \
            "0.281548, 0.355754, 0.55158, 1.03858, 2.20264", \
            "0.280747, 0.353736, 0.548429, 1.03327, 2.19759", \
            "0.304297, 0.370785, 0.556379, 1.0367, 2.91272" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.478094, 0.516054, 0.612064, 0.849139, 1.42524", \
            "0.540748, 0.579637, 0.677682, 0.916168, 1.4919", \
            "0.718208, 0.758103, 0.858607, 1.10005, 1.67654", \
            "1.05467, 1.09558, 1.19844, 1.44445, 2.02486", \
            "2.33337, 2.37799, 2.48573, 2.73566, 3.55262" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.171548, 0.218275, 0.343367, 0.658017, 1.4154", \
            "0.171575, 0.218215, 0.343311, 0.658, 1.41538", \
            "0.173343, 0.219342, 0.343691, 0.658077, 1.41541", \
            "0.181942, 0.227403, 0.349782, 0.661379, 1.41742", \
            "0.210507, 0.253424, 0.368324, 0.670319, 2.41698" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00299237, 0.00300631, 0.00300935, 0.00299472, 0.00297706", \
            "0.00294801, 0.00296837, 0.00298533, 0.00298032, 0.0029606", \
            "0.00286994, 0.00288911, 0.00291444, 0.00292664, 0.00291697", \
            "0.00278508, 0.00279898, 0.00282274, 0.00284862, 0.00285966", \
            "0.00270567, 0.00271414, 0.00273076, 0.00275726, 0.00278745" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 3.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00226587, 0.00226715, 0.0022569, 0.00222969, 0.0022019", \
            "0.00221569, 0.00222298, 0.00222488, 0.0022064, 0.00217815", \
            "0.00212855, 0.00214092, 0.00215604, 0.00215462, 0.00213397", \
            "0.00202928, 0.00204055, 0.00206128, 0.00208239, 0.00208248", \
            "0.00194385, 0.00195017, 0.00196338, 0.00198702, 0.00201568" \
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
