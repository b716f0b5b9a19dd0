/* ugvale at ff_0p715V_125C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_ff_0p715V_125C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by the edge of params/characterise.toml [edge.ugvale], the falling output of ug_inv_1 into 4 x ug_inv_1 A at ss, mirrored for the other direction and scaled so that its 20% to 80% time is the index slew. Internal energy is the supply energy less leakage and, on a rising output, the load charge. Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q delay stays within 10% of its delay at a wide margin, found by bisection; removal is the least at which Q stays within 10% of the supply of its cleared level. Internal energy of Q from CLK is that of the capturing edge less the energy of the same clock edge with D equal to Q, which pin CLK carries, and from RESET_B likewise.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.715;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1;
  operating_conditions (ff_0p715V_125C) {
    process : 1;
    temperature : 125;
    voltage : 0.715;
  }
  default_operating_conditions : ff_0p715V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.028, 0.09, 0.3, 1");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.028, 0.09, 0.3, 1");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.008, 0.09, 1");
    index_2 ("0.008, 0.09, 1");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.008, 0.09, 1");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.008, 0.028, 0.09, 0.3, 1");
  }
  cell (ug_inv_1) {
    area : 6.6528;
    cell_leakage_power : 4482.29;
    leakage_power () {
      value : 2579.98;
      when : "!A";
    }
    leakage_power () {
      value : 6384.59;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00379401;
      rise_capacitance : 0.00379025;
      fall_capacitance : 0.00379778;
      max_transition : 1;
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
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0383353, 0.0504332, 0.0804925, 0.153982, 0.329539", \
            "0.0500164, 0.0659954, 0.0984916, 0.172404, 0.348184", \
            "0.0720562, 0.0902386, 0.133555, 0.228203, 0.406128", \
            "0.116501, 0.148115, 0.208728, 0.322757, 0.562381", \
            "0.171672, 0.232454, 0.35007, 0.542651, 0.84883" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0248599, 0.0403342, 0.0815911, 0.184722, 0.43223", \
            "0.0331435, 0.0479027, 0.0848932, 0.184707, 0.432223", \
            "0.0419344, 0.0600977, 0.109568, 0.208791, 0.436104", \
            "0.0863311, 0.10501, 0.148918, 0.266852, 0.538751", \
            "0.188125, 0.226408, 0.298157, 0.417796, 0.684366" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0319014, 0.041033, 0.0638205, 0.119603, 0.252901", \
            "0.0437412, 0.0566342, 0.083927, 0.139946, 0.273369", \
            "0.067409, 0.0828188, 0.118328, 0.195752, 0.337115", \
            "0.117833, 0.145839, 0.198797, 0.294427, 0.489771", \
            "0.200167, 0.255288, 0.360463, 0.530645, 0.793398" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0186903, 0.0302432, 0.061062, 0.138106, 0.323026", \
            "0.0265132, 0.0398068, 0.0665949, 0.138205, 0.323017", \
            "0.0360499, 0.0500435, 0.0890047, 0.169384, 0.333989", \
            "0.0792916, 0.0945021, 0.129095, 0.220499, 0.443431", \
            "0.183197, 0.216408, 0.275826, 0.372165, 0.577959" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00162296, 0.00166122, 0.00168764, 0.0016985, 0.00170217", \
            "0.00155032, 0.00159887, 0.00165062, 0.001681, 0.00169448", \
            "0.00149961, 0.0015307, 0.00158591, 0.00163881, 0.00167244", \
            "0.00154621, 0.00154397, 0.00155408, 0.00158886, 0.00163329", \
            "0.00192324, 0.00186969, 0.00179247, 0.00171758, 0.00167485" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000197657, -0.000162172, -0.000139323, -0.000129375, -0.000125842", \
            "-0.000271307, -0.000221956, -0.000173109, -0.000144929, -0.0001325", \
            "-0.000328793, -0.000293729, -0.000235646, -0.000181411, -0.000149774", \
            "-0.000272118, -0.000274564, -0.000262495, -0.000224998, -0.000180637", \
            "0.000153915, 0.000102551, 2.32718e-05, -5.81906e-05, -0.00010675" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 8.8704;
    cell_leakage_power : 8966.02;
    leakage_power () {
      value : 8966.24;
      when : "!A";
    }
    leakage_power () {
      value : 8965.79;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00452376;
      rise_capacitance : 0.00451997;
      fall_capacitance : 0.00452754;
      max_transition : 1;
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
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0950318, 0.108261, 0.139439, 0.212798, 0.387564", \
            "0.113464, 0.126576, 0.157871, 0.231684, 0.406679", \
            "0.146405, 0.160251, 0.192121, 0.26694, 0.442186", \
            "0.224598, 0.239585, 0.272279, 0.346975, 0.523158", \
            "0.377052, 0.399342, 0.440462, 0.518662, 0.695393" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0300818, 0.0445292, 0.0845182, 0.187008, 0.434415", \
            "0.0304962, 0.0447921, 0.0845907, 0.187013, 0.434406", \
            "0.0343541, 0.048041, 0.0867418, 0.188279, 0.434687", \
            "0.0413684, 0.0537251, 0.0898756, 0.18934, 0.436116", \
            "0.0724451, 0.0836017, 0.112355, 0.199841, 0.43993" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.108742, 0.120713, 0.146449, 0.203226, 0.336388", \
            "0.125322, 0.137197, 0.163046, 0.220084, 0.353351", \
            "0.157753, 0.170604, 0.197757, 0.256598, 0.390257", \
            "0.230275, 0.24437, 0.272979, 0.332239, 0.466697", \
            "0.359612, 0.37994, 0.417207, 0.483108, 0.620113" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0296162, 0.0404112, 0.0693623, 0.144254, 0.328267", \
            "0.0299034, 0.0406437, 0.0694647, 0.144269, 0.328266", \
            "0.0344101, 0.0449231, 0.0731994, 0.147043, 0.329176", \
            "0.0412662, 0.0510377, 0.0775282, 0.148891, 0.330997", \
            "0.070957, 0.0805725, 0.102929, 0.165288, 0.338689" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00115548, 0.00119377, 0.00123237, 0.00122659, 0.00119501", \
            "0.0010517, 0.00108436, 0.00112788, 0.00114036, 0.00111756", \
            "0.000935262, 0.000960079, 0.000995963, 0.00102108, 0.00101423", \
            "0.000898958, 0.000911885, 0.000935557, 0.000964548, 0.000979149", \
            "0.00127519, 0.00126955, 0.00127318, 0.00128603, 0.00130828" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00346803, 0.00350634, 0.00354195, 0.00353279, 0.00350628", \
            "0.0033671, 0.00339854, 0.00343841, 0.00344262, 0.00342156", \
            "0.00325903, 0.003282, 0.00331673, 0.00333037, 0.00331818", \
            "0.00322404, 0.0032351, 0.00325839, 0.00328483, 0.00329244", \
            "0.00355451, 0.00354496, 0.00354404, 0.00355687, 0.00357494" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 44.352;
    cell_leakage_power : 38248.7;
    leakage_power () {
      value : 29982.4;
      when : "!D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 34118.6;
      when : "!D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 49777.5;
      when : "!D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 29577.7;
      when : "!D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 32105.8;
      when : "!D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 36819.2;
      when : "!D & CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 33056.6;
      when : "D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 49564.5;
      when : "D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 47445.9;
      when : "D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 37947.1;
      when : "D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 40476.4;
      when : "D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 38113.3;
      when : "D & CLK & RESET_B & Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00369278;
      rise_capacitance : 0.00369155;
      fall_capacitance : 0.00369401;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "0.25433, 0.174589, -0.190004", \
            "0.307094, 0.227356, -0.136359", \
            "0.553742, 0.473475, 0.107149" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "0.355808, 0.28676, 0.0848173", \
            "0.409681, 0.340214, 0.1375", \
            "0.637925, 0.567701, 0.36115" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "0.0100263, 0.0741453, 0.352632", \
            "-0.0460228, 0.0189662, 0.300545", \
            "-0.278652, -0.220368, 0.0611889" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "-0.159226, -0.12537, -0.00181423", \
            "-0.211982, -0.178127, -0.053695", \
            "-0.437702, -0.401667, -0.275482" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00626912, 0.00619086, 0.00612134, 0.00611277, 0.00646519" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00924159, 0.00918953, 0.00912707, 0.00915764, 0.00952056" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.000551957, 0.000476169, 0.000410884, 0.000415646, 0.000757737" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00255781, 0.00249668, 0.00242993, 0.00244798, 0.00277004" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00452227;
      rise_capacitance : 0.00452281;
      fall_capacitance : 0.00452173;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.008, 0.09, 1");
          values ( \
            "0.275535, 0.299744, 0.803579" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.008, 0.09, 1");
          values ( \
            "0.462423, 0.452049, 0.723714" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00484674, 0.00479798, 0.00468372, 0.00457474, 0.00478394" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00734391, 0.00729125, 0.00717919, 0.00709908, 0.00729389" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00750531;
      rise_capacitance : 0.00689041;
      fall_capacitance : 0.00812022;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "-0.0531918, -0.137777, -0.517956", \
            "0.00237677, -0.0805745, -0.459008", \
            "0.388082, 0.299118, -0.088122" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "0.192969, 0.265625, 0.602344", \
            "0.147656, 0.220313, 0.558594", \
            "-0.0929687, -0.021875, 0.308594" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.008, 0.09, 1");
          values ( \
            "0.293947, 0.388366, 1.0183" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "-0.000950269, -0.000961398, -0.000987111, -0.00101525, -0.000970375" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.0025019, 0.00249178, 0.00246384, 0.00244665, 0.00249632" \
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
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.432196, 0.448348, 0.486667, 0.570041, 0.752573", \
            "0.451705, 0.46785, 0.506093, 0.589492, 0.772038", \
            "0.504729, 0.520875, 0.559163, 0.642499, 0.825019", \
            "0.604447, 0.620587, 0.658819, 0.742186, 0.924704", \
            "0.843049, 0.859177, 0.897405, 0.980659, 1.16314" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.100792, 0.11562, 0.154445, 0.252034, 0.490646", \
            "0.100861, 0.1157, 0.154451, 0.251956, 0.490685", \
            "0.100967, 0.115392, 0.154281, 0.252061, 0.490711", \
            "0.100731, 0.115243, 0.154188, 0.251897, 0.490638", \
            "0.100388, 0.115084, 0.153902, 0.251874, 0.490635" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.332878, 0.347149, 0.380274, 0.449346, 0.5925", \
            "0.352621, 0.366907, 0.400067, 0.469191, 0.612376", \
            "0.40543, 0.419707, 0.452889, 0.522167, 0.665521", \
            "0.505437, 0.519716, 0.552941, 0.622384, 0.76598", \
            "0.744825, 0.759049, 0.792207, 0.86183, 1.00593" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0871224, 0.0996869, 0.131225, 0.205494, 0.380393", \
            "0.0871891, 0.0998377, 0.131413, 0.205609, 0.380447", \
            "0.0871801, 0.0995316, 0.131331, 0.205519, 0.380383", \
            "0.0879899, 0.10052, 0.132001, 0.205893, 0.380686", \
            "0.0898023, 0.101781, 0.133139, 0.206626, 0.38113" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00446798, 0.00453919, 0.00459236, 0.00464579, 0.00469757", \
            "0.00446884, 0.00452805, 0.00457966, 0.00463558, 0.00469042", \
            "0.00452463, 0.00455548, 0.00459731, 0.00465129, 0.00470569", \
            "0.00458923, 0.00460365, 0.00463419, 0.00468498, 0.00473849", \
            "0.00473506, 0.00474881, 0.00477177, 0.00481502, 0.00486133" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00368886, 0.00375144, 0.00381486, 0.00388863, 0.00393832", \
            "0.00369142, 0.0037423, 0.00381236, 0.00389046, 0.00394233", \
            "0.00367532, 0.00371442, 0.00378285, 0.0038594, 0.00391593", \
            "0.00368228, 0.00370935, 0.00376691, 0.00383749, 0.0038963", \
            "0.00369971, 0.00371802, 0.00376934, 0.00383702, 0.00389594" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.379415, 0.396191, 0.43374, 0.505395, 0.646428", \
            "0.395959, 0.412711, 0.450178, 0.521931, 0.662914", \
            "0.449439, 0.466137, 0.503574, 0.575275, 0.716307", \
            "0.569424, 0.587662, 0.627599, 0.701174, 0.843486", \
            "0.825143, 0.844879, 0.887232, 0.962238, 1.10441" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.106119, 0.117642, 0.144523, 0.207458, 0.373871", \
            "0.106301, 0.117734, 0.144434, 0.207628, 0.37375", \
            "0.106339, 0.117983, 0.144948, 0.207484, 0.37359", \
            "0.120342, 0.131435, 0.155992, 0.214599, 0.376463", \
            "0.137787, 0.147882, 0.169625, 0.222299, 0.378694" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00673078, 0.00677534, 0.0068584, 0.00697679, 0.00709987", \
            "0.00668663, 0.00672721, 0.00680882, 0.00693548, 0.00705595", \
            "0.00660944, 0.00664132, 0.00671327, 0.00682632, 0.00694865", \
            "0.00658045, 0.00659943, 0.00664465, 0.00673085, 0.00684147", \
            "0.00682508, 0.00682675, 0.00683729, 0.00687589, 0.00694705" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 17.7408;
    cell_leakage_power : 17820.8;
    leakage_power () {
      value : 13178.7;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 16983.5;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 15688.4;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 23489.2;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 19686.7;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 19494.6;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 15120.5;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 18924.8;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0042231;
      rise_capacitance : 0.00424825;
      fall_capacitance : 0.00419794;
      max_transition : 1;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00417324;
      rise_capacitance : 0.00419962;
      fall_capacitance : 0.00414685;
      max_transition : 1;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00855702;
      rise_capacitance : 0.00854937;
      fall_capacitance : 0.00856467;
      max_transition : 1;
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
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.173168, 0.189875, 0.226175, 0.304348, 0.482353", \
            "0.187789, 0.204459, 0.240703, 0.318894, 0.496952", \
            "0.223939, 0.241198, 0.278023, 0.356443, 0.534642", \
            "0.301568, 0.319431, 0.357233, 0.436687, 0.615514", \
            "0.480979, 0.502864, 0.545852, 0.628597, 0.808189" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0468433, 0.0610576, 0.0991305, 0.198304, 0.443797", \
            "0.046876, 0.0610991, 0.0991701, 0.198318, 0.443801", \
            "0.0498789, 0.0637627, 0.100826, 0.198903, 0.443962", \
            "0.0534172, 0.0674169, 0.104482, 0.201634, 0.445703", \
            "0.0752383, 0.0881025, 0.120808, 0.210749, 0.449092" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.219227, 0.236789, 0.272221, 0.339889, 0.480082", \
            "0.232128, 0.24969, 0.285129, 0.352844, 0.493112", \
            "0.267382, 0.285122, 0.320769, 0.388713, 0.529237", \
            "0.33731, 0.356001, 0.39332, 0.463425, 0.605509", \
            "0.494928, 0.516924, 0.559083, 0.633922, 0.778758" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0551905, 0.0670488, 0.0962673, 0.168121, 0.346833", \
            "0.0551966, 0.0670802, 0.0963049, 0.168138, 0.346836", \
            "0.0573701, 0.0687835, 0.0974309, 0.168762, 0.34706", \
            "0.0622468, 0.0742595, 0.103318, 0.173998, 0.350674", \
            "0.0825724, 0.0941686, 0.121231, 0.187348, 0.357731" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00239009, 0.00243204, 0.00250485, 0.00258006, 0.00262809", \
            "0.0023676, 0.00240826, 0.00247875, 0.0025544, 0.0026045", \
            "0.00233813, 0.00237341, 0.00243908, 0.00251601, 0.00257093", \
            "0.00232357, 0.00235017, 0.00240255, 0.00247339, 0.00253831", \
            "0.00254946, 0.00255282, 0.0025768, 0.00262303, 0.00268272" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00430126, 0.00436085, 0.00445493, 0.00455953, 0.00463766", \
            "0.00428525, 0.00433617, 0.0044264, 0.00453006, 0.0046089", \
            "0.00427013, 0.00430744, 0.0043859, 0.00448378, 0.00456479", \
            "0.00426751, 0.00429314, 0.0043525, 0.0044409, 0.00452397", \
            "0.0045068, 0.004507, 0.00452821, 0.00458214, 0.00465712" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.1715, 0.188007, 0.22409, 0.302115, 0.480025", \
            "0.186556, 0.203014, 0.23902, 0.317072, 0.495068", \
            "0.223573, 0.240744, 0.277503, 0.355839, 0.53401", \
            "0.302264, 0.319944, 0.357472, 0.436725, 0.615625", \
            "0.482923, 0.504801, 0.547655, 0.630253, 0.810024" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.045637, 0.0599198, 0.0982019, 0.197814, 0.443694", \
            "0.0456683, 0.0599591, 0.0982483, 0.197825, 0.443697", \
            "0.0490261, 0.0630675, 0.10029, 0.198525, 0.443836", \
            "0.0525765, 0.0665361, 0.103699, 0.201204, 0.445948", \
            "0.0749791, 0.0877325, 0.120476, 0.210573, 0.449272" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.232863, 0.250516, 0.28609, 0.353936, 0.49421", \
            "0.244822, 0.262457, 0.29803, 0.365908, 0.506241", \
            "0.278182, 0.295943, 0.331677, 0.399794, 0.540354", \
            "0.345037, 0.363801, 0.401234, 0.471465, 0.613723", \
            "0.500429, 0.522415, 0.564622, 0.639681, 0.784911" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0555163, 0.067367, 0.0965322, 0.168282, 0.346913", \
            "0.0555074, 0.0673885, 0.09657, 0.168297, 0.346917", \
            "0.0575196, 0.0689459, 0.0975781, 0.168829, 0.34711", \
            "0.0624331, 0.0744603, 0.103569, 0.174275, 0.351379", \
            "0.0825997, 0.0942665, 0.121633, 0.187871, 0.358438" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00174675, 0.0017903, 0.00186725, 0.00194502, 0.00198904", \
            "0.00171255, 0.00175464, 0.00182861, 0.00190728, 0.0019545", \
            "0.00165542, 0.00169183, 0.00175988, 0.00184007, 0.00189419", \
            "0.00160169, 0.00162882, 0.00168202, 0.00175388, 0.00181942", \
            "0.00180973, 0.00181295, 0.00183725, 0.00188322, 0.00194209" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0050385, 0.00511741, 0.00522725, 0.00534931, 0.00544194", \
            "0.00501735, 0.00508182, 0.0051867, 0.0053072, 0.0054004", \
            "0.0049836, 0.00502816, 0.00511805, 0.00523139, 0.00532676", \
            "0.00495349, 0.00498361, 0.00505158, 0.00515224, 0.00524908", \
            "0.0051804, 0.00518382, 0.00521131, 0.00527591, 0.00536453" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.243203, 0.259963, 0.296122, 0.374174, 0.552723", \
            "0.261342, 0.27803, 0.314195, 0.392251, 0.570711", \
            "0.300056, 0.316759, 0.35296, 0.431086, 0.609453", \
            "0.379206, 0.395851, 0.431981, 0.510104, 0.688281", \
            "0.538022, 0.554956, 0.591362, 0.669567, 0.847746" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.046986, 0.0612172, 0.0992994, 0.198399, 0.443842", \
            "0.047005, 0.0612307, 0.0993034, 0.198398, 0.443843", \
            "0.0473887, 0.0615277, 0.0994721, 0.198461, 0.443872", \
            "0.0475297, 0.0616293, 0.0995962, 0.198419, 0.443283", \
            "0.05064, 0.0642671, 0.101501, 0.199194, 0.443964" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.275595, 0.292989, 0.328044, 0.395178, 0.534978", \
            "0.294793, 0.312171, 0.347251, 0.414435, 0.554247", \
            "0.33057, 0.347945, 0.383017, 0.450223, 0.590037", \
            "0.409963, 0.427261, 0.462201, 0.529329, 0.669006", \
            "0.585503, 0.602857, 0.637811, 0.704956, 0.844831" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0555317, 0.0673999, 0.0966302, 0.168404, 0.346989", \
            "0.0555089, 0.0674172, 0.0966414, 0.168405, 0.34699", \
            "0.0556049, 0.0674511, 0.0966524, 0.168453, 0.347002", \
            "0.0554476, 0.0673334, 0.096562, 0.168313, 0.346025", \
            "0.0569389, 0.0686398, 0.0975669, 0.16882, 0.347177" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00410959, 0.00415794, 0.00423379, 0.00429802, 0.00433774", \
            "0.00402622, 0.00407038, 0.00414421, 0.0042121, 0.00425382", \
            "0.00390933, 0.00394749, 0.00401417, 0.00408288, 0.00412872", \
            "0.00390517, 0.0039339, 0.00398733, 0.00405286, 0.00410363", \
            "0.00443572, 0.00444919, 0.00448039, 0.00452834, 0.00457401" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00510167, 0.0051787, 0.00526831, 0.00535071, 0.00540599", \
            "0.00501506, 0.00507644, 0.0051628, 0.00524723, 0.0053045", \
            "0.00489408, 0.00493478, 0.00501065, 0.00509343, 0.0051539", \
            "0.00484655, 0.00487554, 0.00493596, 0.00501512, 0.00508166", \
            "0.00534861, 0.00535943, 0.00539436, 0.00545711, 0.00552693" \
          );
        }
      }
    }
  }
  cell (ug_xor2_1) {
    area : 17.7408;
    cell_leakage_power : 19585.1;
    leakage_power () {
      value : 20244.1;
      when : "!A & !B";
    }
    leakage_power () {
      value : 15273.7;
      when : "!A & B";
    }
    leakage_power () {
      value : 16092.1;
      when : "A & !B";
    }
    leakage_power () {
      value : 26730.5;
      when : "A & B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00860416;
      rise_capacitance : 0.00862755;
      fall_capacitance : 0.00858077;
      max_transition : 1;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00806431;
      rise_capacitance : 0.00805702;
      fall_capacitance : 0.00807159;
      max_transition : 1;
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
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.146097, 0.165834, 0.216039, 0.339277, 0.636915", \
            "0.163381, 0.183407, 0.234484, 0.358594, 0.656383", \
            "0.197784, 0.217486, 0.268645, 0.393805, 0.692053", \
            "0.276679, 0.296357, 0.347707, 0.473888, 0.77301", \
            "0.444928, 0.466409, 0.518103, 0.642767, 1.00943" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0826557, 0.108173, 0.176366, 0.346844, 0.755804", \
            "0.0826962, 0.108157, 0.176336, 0.346827, 0.755796", \
            "0.0830272, 0.108243, 0.175999, 0.346925, 0.755802", \
            "0.0874591, 0.111332, 0.177654, 0.347085, 0.839126", \
            "0.111467, 0.130582, 0.187784, 0.349451, 0.96216" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.143137, 0.156357, 0.189416, 0.270622, 0.467782", \
            "0.160065, 0.17359, 0.207264, 0.289034, 0.486426", \
            "0.195179, 0.209196, 0.243834, 0.326705, 0.524289", \
            "0.270113, 0.284612, 0.32022, 0.40423, 0.602963", \
            "0.414022, 0.431515, 0.471015, 0.58371, 0.867316" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0615685, 0.0776132, 0.121009, 0.231257, 0.497936", \
            "0.0617611, 0.0777147, 0.121145, 0.231452, 0.49813", \
            "0.0648679, 0.0804789, 0.1232, 0.23254, 0.498401", \
            "0.070539, 0.0851426, 0.126016, 0.234098, 0.49983", \
            "0.0984266, 0.110742, 0.145149, 0.40926, 0.681117" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00367372, 0.00367507, 0.00368893, 0.00370157, 0.00371096", \
            "0.00355035, 0.00356088, 0.00358838, 0.00361753, 0.00363322", \
            "0.00341201, 0.00342521, 0.00345533, 0.00350425, 0.00353329", \
            "0.00336786, 0.00337689, 0.0033907, 0.00345101, 0.00350331", \
            "0.00380281, 0.00379596, 0.0037792, 0.00379658, 0.00383539" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00255914, 0.00256538, 0.00256023, 0.00253368, 0.00250704", \
            "0.00243649, 0.00245174, 0.0024631, 0.00245005, 0.00242886", \
            "0.00228922, 0.00230935, 0.00233606, 0.00234331, 0.00233348", \
            "0.00223754, 0.00225154, 0.002279, 0.00230953, 0.00232141", \
            "0.00267926, 0.00267273, 0.0026667, 0.00266895, 0.00267604" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.177959, 0.196179, 0.244433, 0.366293, 0.663234", \
            "0.196478, 0.21517, 0.26411, 0.386287, 0.68297", \
            "0.23055, 0.249712, 0.299749, 0.42279, 0.719465", \
            "0.309394, 0.329095, 0.380283, 0.505455, 0.802501", \
            "0.47841, 0.498728, 0.55039, 0.676259, 1.00177" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.114988, 0.14126, 0.210705, 0.382932, 0.794114", \
            "0.114952, 0.141218, 0.21067, 0.382923, 0.794129", \
            "0.113325, 0.13954, 0.208899, 0.382771, 0.794119", \
            "0.1134, 0.139124, 0.20795, 0.379575, 0.791333", \
            "0.124795, 0.147616, 0.211052, 0.378698, 0.909993" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.160077, 0.173604, 0.207292, 0.289466, 0.487835", \
            "0.17691, 0.190653, 0.224773, 0.307232, 0.505589", \
            "0.213051, 0.227135, 0.262299, 0.345758, 0.544315", \
            "0.290164, 0.304807, 0.340837, 0.425466, 0.624788", \
            "0.441138, 0.45808, 0.497639, 0.585348, 0.874089" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0617163, 0.0780971, 0.121833, 0.232157, 0.498911", \
            "0.0617805, 0.0780709, 0.121823, 0.232148, 0.498901", \
            "0.0631536, 0.0794301, 0.122772, 0.232847, 0.498952", \
            "0.0661818, 0.0819034, 0.124415, 0.233327, 0.499178", \
            "0.0824346, 0.0966164, 0.135518, 0.238735, 0.745183" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00383079, 0.00384056, 0.00384384, 0.00383174, 0.00382093", \
            "0.00372956, 0.00374912, 0.00376774, 0.00376636, 0.00375719", \
            "0.00360609, 0.00362465, 0.00365261, 0.00366712, 0.00366594", \
            "0.00357199, 0.00358372, 0.00360766, 0.00363813, 0.00365417", \
            "0.00401909, 0.00401094, 0.00400257, 0.0040021, 0.00401095" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00283982, 0.00284467, 0.00283942, 0.00281613, 0.00279537", \
            "0.00273456, 0.00274588, 0.00275277, 0.00273869, 0.00272065", \
            "0.00260093, 0.0026166, 0.00263606, 0.00263769, 0.00262763", \
            "0.00257967, 0.00258821, 0.00260481, 0.00262134, 0.00262184", \
            "0.00309577, 0.0030845, 0.00306574, 0.00304259, 0.00301829" \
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
