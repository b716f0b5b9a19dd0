/* ugvale at tt_0p65V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_tt_0p65V_25C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by a straight ramp from rail to rail in the slew over 0.6. Internal energy is the supply energy less leakage and, on a rising output, the load charge. Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q delay stays within 10% of its delay at a wide margin, found by bisection; removal is the least at which Q stays within 10% of the supply of its cleared level. Internal energy of Q from CLK is that of the capturing edge less the energy of the same clock edge with D equal to Q, which pin CLK carries, and from RESET_B likewise.";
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
  default_max_transition : 1.4;
  operating_conditions (tt_0p65V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.65;
  }
  default_operating_conditions : tt_0p65V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.18, 1.4");
    index_2 ("0.02, 0.18, 1.4");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.18, 1.4");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
  }
  cell (ug_inv_1) {
    area : 7.8624;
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
      capacitance : 0.00351755;
      rise_capacitance : 0.00351755;
      fall_capacitance : 0.00351755;
      max_transition : 1.4;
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
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0951883, 0.128248, 0.212033, 0.418272, 0.911609", \
            "0.115995, 0.14981, 0.234559, 0.441436, 0.935057", \
            "0.184191, 0.217806, 0.303363, 0.51122, 1.00552", \
            "0.361861, 0.405074, 0.490739, 0.699081, 1.19417", \
            "0.729742, 0.826263, 0.991239, 1.2327, 1.72727" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0662472, 0.108561, 0.221384, 0.503418, 1.18029", \
            "0.0662903, 0.108582, 0.22138, 0.503397, 1.18029", \
            "0.0663112, 0.108582, 0.221383, 0.503418, 1.18027", \
            "0.107834, 0.132931, 0.225784, 0.503415, 1.1803", \
            "0.254974, 0.296135, 0.368494, 0.55224, 1.18031" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0768797, 0.102286, 0.166807, 0.325763, 0.706051", \
            "0.0990138, 0.125124, 0.190408, 0.349832, 0.730339", \
            "0.169921, 0.196021, 0.262116, 0.422263, 0.803242", \
            "0.347801, 0.386697, 0.456315, 0.616932, 0.998389", \
            "0.718043, 0.807816, 0.95829, 1.1692, 1.54963" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0508135, 0.0831743, 0.169472, 0.385246, 0.903094", \
            "0.0508372, 0.0831989, 0.169486, 0.385257, 0.903088", \
            "0.0514621, 0.0831965, 0.169513, 0.385285, 0.90312", \
            "0.0991431, 0.11597, 0.178902, 0.385325, 0.9032", \
            "0.249596, 0.282212, 0.337302, 0.454625, 0.905282" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00128701, 0.00130465, 0.00131502, 0.00132083, 0.00132273", \
            "0.00125069, 0.0012788, 0.0013008, 0.00131283, 0.00131824", \
            "0.00120822, 0.00123745, 0.00127166, 0.00129664, 0.00130875", \
            "0.00117548, 0.00119819, 0.00123125, 0.00126693, 0.00129165", \
            "0.00115148, 0.00116788, 0.00119297, 0.00122539, 0.00126051" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000114752, -9.80364e-05, -8.86058e-05, -8.451e-05, -8.29117e-05", \
            "-0.000153502, -0.0001238, -0.000101221, -9.00263e-05, -8.51311e-05", \
            "-0.000201924, -0.000168872, -0.000131402, -0.000105041, -9.18997e-05", \
            "-0.000240276, -0.000214555, -0.000176074, -0.000135976, -0.000108128", \
            "-0.000266732, -0.000249379, -0.0002208, -0.000182131, -0.000141619" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 10.4832;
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
      capacitance : 0.00416658;
      rise_capacitance : 0.00416635;
      fall_capacitance : 0.0041668;
      max_transition : 1.4;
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
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.26205, 0.297289, 0.383868, 0.590153, 1.08073", \
            "0.284278, 0.319451, 0.406118, 0.61319, 1.10409", \
            "0.354035, 0.38888, 0.47495, 0.682464, 1.17467", \
            "0.546094, 0.580369, 0.665947, 0.87399, 1.36813", \
            "1.05783, 1.09389, 1.18032, 1.38757, 1.88208" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0778015, 0.118611, 0.229979, 0.511458, 1.18818", \
            "0.0778563, 0.118607, 0.229977, 0.511448, 1.18817", \
            "0.0778898, 0.11865, 0.229981, 0.51145, 1.18815", \
            "0.0782022, 0.118876, 0.230035, 0.511421, 1.18808", \
            "0.0922358, 0.128946, 0.234445, 0.512207, 1.18807" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.305313, 0.33627, 0.406074, 0.566088, 0.945191", \
            "0.326069, 0.356961, 0.427011, 0.587459, 0.966501", \
            "0.392814, 0.423494, 0.49342, 0.654446, 1.03389", \
            "0.578681, 0.608895, 0.678513, 0.840452, 1.22115", \
            "1.08386, 1.11688, 1.18939, 1.35171, 1.73346" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0769666, 0.1077, 0.190874, 0.404038, 0.921126", \
            "0.0770157, 0.107738, 0.19086, 0.404032, 0.92112", \
            "0.0770366, 0.107798, 0.190911, 0.404022, 0.921128", \
            "0.0774536, 0.108196, 0.191113, 0.404094, 0.921192", \
            "0.0926269, 0.121012, 0.19843, 0.405941, 0.921277" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000975631, 0.00100246, 0.0010343, 0.00103378, 0.00100218", \
            "0.000939606, 0.000966053, 0.000999544, 0.00100804, 0.000980017", \
            "0.000877735, 0.000899833, 0.000926135, 0.000941861, 0.000929442", \
            "0.000790915, 0.00080663, 0.000828078, 0.000849939, 0.000866315", \
            "0.000711029, 0.000723871, 0.000742972, 0.000764496, 0.000782887" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00273744, 0.00276741, 0.00279415, 0.00278519, 0.00275633", \
            "0.00270131, 0.00273024, 0.00276015, 0.00275601, 0.00272648", \
            "0.00264482, 0.00267038, 0.0026982, 0.0027045, 0.0026798", \
            "0.00257312, 0.00259113, 0.00261478, 0.00263216, 0.00262765", \
            "0.00249733, 0.00251259, 0.00253432, 0.00255763, 0.00257329" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 52.416;
    cell_leakage_power : 91.9826;
    leakage_power () {
      value : 73.6379;
      when : "!D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 81.4367;
      when : "!D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 114.203;
      when : "!D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 72.7051;
      when : "!D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 76.8621;
      when : "!D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 91.6153;
      when : "!D & CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 83.3411;
      when : "D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 121.823;
      when : "D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 111.622;
      when : "D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 89.442;
      when : "D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 93.5989;
      when : "D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 93.5042;
      when : "D & CLK & RESET_B & Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00340903;
      rise_capacitance : 0.00340414;
      fall_capacitance : 0.00341392;
      max_transition : 1.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "0.955404, 0.853512, 0.0383231", \
            "1.04837, 0.946478, 0.12907", \
            "1.752, 1.65012, 0.832797" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "1.08977, 0.978202, 0.370091", \
            "1.17759, 1.06602, 0.452282", \
            "1.87681, 1.76526, 1.15918" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "0.142713, 0.231242, 0.94062", \
            "0.0549301, 0.144594, 0.850173", \
            "-0.676391, -0.593635, 0.134389" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "-0.440327, -0.35213, 0.141823", \
            "-0.528996, -0.440809, 0.0508873", \
            "-1.22518, -1.13699, -0.640813" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00455924, 0.00455555, 0.00448671, 0.00441636, 0.00437087" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00659764, 0.0065725, 0.00652595, 0.00648524, 0.00643642" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.000399328, 0.000392594, 0.000321852, 0.00023905, 0.00023436" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00183056, 0.00184602, 0.00179552, 0.0017472, 0.00173892" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00412037;
      rise_capacitance : 0.00412242;
      fall_capacitance : 0.00411832;
      max_transition : 1.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.18, 1.4");
          values ( \
            "0.88641, 0.878809, 2.08193" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.18, 1.4");
          values ( \
            "1.58053, 1.56989, 2.0549" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.0038435, 0.00380706, 0.00376349, 0.00367666, 0.00356962" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00554072, 0.00551892, 0.00549077, 0.0054183, 0.00531333" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00634923;
      rise_capacitance : 0.00593328;
      fall_capacitance : 0.00676518;
      max_transition : 1.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "-0.00571911, -0.110614, -0.929918", \
            "0.0772083, -0.0276874, -0.855974", \
            "0.680546, 0.574134, -0.258633" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "0.576172, 0.666504, 1.40137", \
            "0.480957, 0.57373, 1.31104", \
            "-0.114746, -0.0219727, 0.722656" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.02, 0.18, 1.4");
          values ( \
            "0.868674, 1.04728, 2.56002" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "-0.000610671, -0.00065071, -0.000686946, -0.000714256, -0.000735407" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00177676, 0.0017919, 0.00177783, 0.00177466, 0.00175818" \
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
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.31746, 1.36136, 1.46445, 1.69022, 2.19425", \
            "1.33824, 1.3821, 1.48521, 1.71102, 2.21506", \
            "1.41005, 1.454, 1.5571, 1.78288, 2.28693", \
            "1.60338, 1.64723, 1.75032, 1.97613, 2.48013", \
            "2.15204, 2.19588, 2.29901, 2.52492, 3.02892" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.239279, 0.28205, 0.3912, 0.660674, 1.32185", \
            "0.239659, 0.281472, 0.39107, 0.660803, 1.32184", \
            "0.240287, 0.282502, 0.390676, 0.660748, 1.32182", \
            "0.239966, 0.281336, 0.391081, 0.660921, 1.32188", \
            "0.240245, 0.281235, 0.391127, 0.661075, 1.322" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.955371, 0.994374, 1.08351, 1.26917, 1.66467", \
            "0.976566, 1.01566, 1.1048, 1.29045, 1.68596", \
            "1.04966, 1.08868, 1.17769, 1.36339, 1.75898", \
            "1.24524, 1.28431, 1.37349, 1.5592, 1.95478", \
            "1.79808, 1.83726, 1.92666, 2.11263, 2.50872" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.218251, 0.253061, 0.338758, 0.544667, 1.04461", \
            "0.21826, 0.253038, 0.338458, 0.544449, 1.0446", \
            "0.218239, 0.252265, 0.339126, 0.545176, 1.04443", \
            "0.218882, 0.25366, 0.339131, 0.54486, 1.04469", \
            "0.220624, 0.255316, 0.340749, 0.545853, 1.04492" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00320823, 0.00320425, 0.00328523, 0.00335257, 0.00339477", \
            "0.00321705, 0.00325054, 0.00328184, 0.00333659, 0.00336645", \
            "0.00322304, 0.00324393, 0.00327588, 0.0033199, 0.00336096", \
            "0.00321419, 0.00323152, 0.00327187, 0.00330838, 0.00335325", \
            "0.00320316, 0.00322203, 0.00326089, 0.00330598, 0.0033526" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00277392, 0.00273171, 0.00282937, 0.00285708, 0.00289116", \
            "0.00276378, 0.00275806, 0.00280577, 0.00289651, 0.00291843", \
            "0.00275445, 0.00277195, 0.00283088, 0.00288644, 0.00292138", \
            "0.00274368, 0.00277738, 0.00282808, 0.00287644, 0.0029121", \
            "0.00269904, 0.00273634, 0.00278478, 0.00283584, 0.00287196" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.11902, 1.16374, 1.26565, 1.46445, 1.8568", \
            "1.13882, 1.18352, 1.28546, 1.48431, 1.87653", \
            "1.20822, 1.25294, 1.35486, 1.55384, 1.94628", \
            "1.39546, 1.44007, 1.54192, 1.74069, 2.13325", \
            "1.92541, 1.96982, 2.07099, 2.26898, 2.66161" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.256027, 0.29366, 0.376529, 0.559269, 1.0288", \
            "0.256343, 0.293152, 0.376558, 0.559227, 1.02853", \
            "0.256322, 0.293744, 0.376876, 0.55862, 1.02851", \
            "0.256728, 0.292656, 0.37656, 0.559017, 1.02824", \
            "0.256431, 0.293772, 0.37672, 0.558205, 1.02805" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00490442, 0.00491194, 0.0049999, 0.00506827, 0.00512812", \
            "0.00486584, 0.00492142, 0.00496014, 0.00503646, 0.00509786", \
            "0.00487331, 0.00489578, 0.00493729, 0.00501165, 0.00507378", \
            "0.00483171, 0.00485826, 0.0049031, 0.00496895, 0.0050373", \
            "0.00476379, 0.00478543, 0.00482377, 0.00488197, 0.00494793" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 20.9664;
    cell_leakage_power : 42.1684;
    leakage_power () {
      value : 34.5797;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 41.62;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 39.7311;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 52.0294;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 44.9892;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 46.7714;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 35.2928;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 42.3332;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00334511;
      rise_capacitance : 0.00341086;
      fall_capacitance : 0.00327935;
      max_transition : 1.4;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00332787;
      rise_capacitance : 0.00339395;
      fall_capacitance : 0.00326178;
      max_transition : 1.4;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00745832;
      rise_capacitance : 0.00745814;
      fall_capacitance : 0.00745849;
      max_transition : 1.4;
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
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.5516, 0.595092, 0.69125, 0.906144, 1.40429", \
            "0.57612, 0.619562, 0.715684, 0.930639, 1.42883", \
            "0.648423, 0.691899, 0.788026, 1.0029, 1.50119", \
            "0.832305, 0.875744, 0.971737, 1.18668, 1.68511", \
            "1.33854, 1.3817, 1.47732, 1.69226, 2.19148" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.123156, 0.162434, 0.268972, 0.544723, 1.21935", \
            "0.123151, 0.162452, 0.26899, 0.544726, 1.21935", \
            "0.123161, 0.162468, 0.268996, 0.54475, 1.21936", \
            "0.123205, 0.162507, 0.26905, 0.544792, 1.21941", \
            "0.123841, 0.163136, 0.269454, 0.544949, 1.21949" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.712803, 0.75933, 0.852868, 1.03713, 1.43247", \
            "0.735193, 0.781738, 0.875116, 1.05937, 1.45468", \
            "0.804315, 0.850804, 0.944217, 1.12853, 1.52391", \
            "0.978497, 1.02498, 1.11864, 1.30336, 1.69933", \
            "1.45707, 1.50321, 1.5964, 1.78111, 2.17786" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.153493, 0.186244, 0.269164, 0.474867, 0.982991", \
            "0.15348, 0.186254, 0.269174, 0.474869, 0.982991", \
            "0.15348, 0.186258, 0.269196, 0.474897, 0.983005", \
            "0.153478, 0.186285, 0.269258, 0.47494, 0.983053", \
            "0.154062, 0.186988, 0.269959, 0.475347, 0.983189" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00178558, 0.00182286, 0.00187024, 0.00191393, 0.00193989", \
            "0.00177696, 0.0018145, 0.00186235, 0.00190682, 0.00193335", \
            "0.00176579, 0.00180299, 0.00185085, 0.00189614, 0.00192429", \
            "0.0017508, 0.00178707, 0.00183388, 0.00187913, 0.0019086", \
            "0.00171971, 0.00175119, 0.00179342, 0.00183957, 0.00188016" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00280249, 0.00303984, 0.00311992, 0.00318964, 0.00323834", \
            "0.00279902, 0.00303098, 0.00311018, 0.00317921, 0.00322823", \
            "0.00280772, 0.00301894, 0.00309766, 0.00316836, 0.00321636", \
            "0.00285182, 0.00300382, 0.00307877, 0.00314832, 0.00320133", \
            "0.00291023, 0.00297631, 0.00304115, 0.00311016, 0.00316999" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.54754, 0.590732, 0.686743, 0.901976, 1.40015", \
            "0.570723, 0.613898, 0.709875, 0.925189, 1.42346", \
            "0.642711, 0.685898, 0.781812, 0.997066, 1.49557", \
            "0.829142, 0.872282, 0.968043, 1.1832, 1.68194", \
            "1.34142, 1.38418, 1.4794, 1.69428, 2.19375" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.121072, 0.160551, 0.26764, 0.544166, 1.21921", \
            "0.121079, 0.16057, 0.267646, 0.54417, 1.21921", \
            "0.121088, 0.16057, 0.267659, 0.544202, 1.21923", \
            "0.121114, 0.160596, 0.267722, 0.54423, 1.21929", \
            "0.12167, 0.161164, 0.268114, 0.544389, 1.21935" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.756378, 0.803085, 0.896911, 1.08155, 1.47699", \
            "0.777986, 0.824645, 0.918429, 1.10309, 1.49852", \
            "0.844233, 0.890916, 0.9848, 1.1696, 1.56517", \
            "1.01392, 1.06062, 1.15455, 1.33959, 1.73573", \
            "1.48732, 1.53364, 1.62704, 1.81194, 2.20878" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.154185, 0.186886, 0.269611, 0.47502, 0.983", \
            "0.154182, 0.186892, 0.26962, 0.475009, 0.982997", \
            "0.154179, 0.18689, 0.269636, 0.475049, 0.982996", \
            "0.154203, 0.186902, 0.2697, 0.47506, 0.982978", \
            "0.154674, 0.187487, 0.270293, 0.475466, 0.983163" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00139289, 0.00142851, 0.00147801, 0.00152629, 0.00155162", \
            "0.00138108, 0.00141716, 0.0014673, 0.00151668, 0.00154316", \
            "0.00136083, 0.00139663, 0.00144646, 0.00149711, 0.00152719", \
            "0.0013291, 0.00136461, 0.00141245, 0.00146129, 0.0014933", \
            "0.00127869, 0.00130961, 0.00135168, 0.00139909, 0.00144228" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00306214, 0.00348944, 0.00359142, 0.00367412, 0.00373186", \
            "0.00306117, 0.00347645, 0.00357718, 0.00365957, 0.00371801", \
            "0.00308567, 0.003454, 0.00355329, 0.00363791, 0.00369649", \
            "0.0031754, 0.00342472, 0.00351726, 0.00360068, 0.0036647", \
            "0.00329027, 0.00338228, 0.00346155, 0.00354389, 0.00361524" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.723959, 0.775285, 0.871252, 1.08519, 1.58326", \
            "0.75268, 0.801106, 0.896987, 1.11103, 1.60897", \
            "0.829818, 0.874651, 0.970472, 1.1846, 1.6824", \
            "1.02272, 1.06621, 1.16205, 1.37643, 1.87416", \
            "1.53778, 1.58112, 1.67694, 1.8917, 2.39014" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.123202, 0.162518, 0.269109, 0.544792, 1.21936", \
            "0.12319, 0.162529, 0.269109, 0.544789, 1.21936", \
            "0.123183, 0.162513, 0.269088, 0.544796, 1.21936", \
            "0.123214, 0.162532, 0.269077, 0.544819, 1.21946", \
            "0.123333, 0.162651, 0.269172, 0.544809, 1.21943" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.873486, 0.919465, 1.01188, 1.19446, 1.58814", \
            "0.903419, 0.949387, 1.04191, 1.22469, 1.61839", \
            "0.978106, 1.024, 1.1165, 1.29921, 1.6929", \
            "1.16561, 1.21148, 1.30395, 1.48681, 1.88076", \
            "1.67132, 1.71719, 1.8096, 1.99253, 2.3866" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.154187, 0.1869, 0.269695, 0.475145, 0.983035", \
            "0.154184, 0.186897, 0.269685, 0.475124, 0.98303", \
            "0.154186, 0.186899, 0.269687, 0.475126, 0.983046", \
            "0.154204, 0.186913, 0.269711, 0.475132, 0.983054", \
            "0.154237, 0.186975, 0.269764, 0.47518, 0.983002" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00307147, 0.00312577, 0.00317363, 0.00321158, 0.00323163", \
            "0.00305891, 0.00310338, 0.00315138, 0.00319034, 0.00321036", \
            "0.00302212, 0.00305553, 0.00310185, 0.00314258, 0.00316364", \
            "0.00295579, 0.00298682, 0.00303046, 0.00307131, 0.0030978", \
            "0.00287468, 0.0029067, 0.00294931, 0.00299283, 0.00302668" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00317948, 0.00377397, 0.00387408, 0.00392823, 0.00395805", \
            "0.0031361, 0.00374962, 0.0038515, 0.00390667, 0.00393676", \
            "0.00309897, 0.00368952, 0.00378848, 0.00384511, 0.00387504", \
            "0.00314381, 0.00360234, 0.00368811, 0.00374488, 0.00378117", \
            "0.0033545, 0.00350752, 0.00357474, 0.00363466, 0.00367859" \
          );
        }
      }
    }
  }
}
