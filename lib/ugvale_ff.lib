/* ugvale at ff_0p715V_125C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_ff_0p715V_125C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by a straight ramp from rail to rail in the slew over 0.6. Internal energy is the supply energy less leakage and, on a rising output, the load charge. Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q delay stays within 10% of its delay at a wide margin, found by bisection; removal is the least at which Q stays within 10% of the supply of its cleared level. Internal energy of Q from CLK is that of the capturing edge less the energy of the same clock edge with D equal to Q, which pin CLK carries, and from RESET_B likewise.";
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
      capacitance : 0.00379471;
      rise_capacitance : 0.00379252;
      fall_capacitance : 0.0037969;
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
            "0.0343827, 0.0465012, 0.0765979, 0.150118, 0.325692", \
            "0.0418471, 0.0541249, 0.0848166, 0.158854, 0.334699", \
            "0.0686155, 0.0814022, 0.111897, 0.186407, 0.362735", \
            "0.115844, 0.145662, 0.199543, 0.282569, 0.458884", \
            "0.173164, 0.233226, 0.348174, 0.529136, 0.78152" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0248582, 0.0403349, 0.0815907, 0.184722, 0.43223", \
            "0.0248972, 0.0403556, 0.0816026, 0.184703, 0.432222", \
            "0.033681, 0.0444088, 0.0815949, 0.18474, 0.432223", \
            "0.0836251, 0.0988734, 0.125887, 0.198069, 0.432281", \
            "0.190014, 0.226023, 0.289847, 0.382261, 0.531403" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0275901, 0.0367265, 0.0595323, 0.115333, 0.24864", \
            "0.0361614, 0.0454997, 0.0687641, 0.124931, 0.258425", \
            "0.0640996, 0.0753418, 0.0985131, 0.155044, 0.288846", \
            "0.117033, 0.143145, 0.189925, 0.259309, 0.393004", \
            "0.202314, 0.256209, 0.358155, 0.516527, 0.733906" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.01869, 0.0302439, 0.0610621, 0.138106, 0.323026", \
            "0.0186937, 0.0302643, 0.0610779, 0.138114, 0.323018", \
            "0.029106, 0.0358392, 0.0617005, 0.138151, 0.323048", \
            "0.0759081, 0.0879852, 0.108939, 0.156376, 0.323177", \
            "0.182907, 0.213327, 0.265324, 0.337757, 0.440268" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00162092, 0.00166063, 0.00168612, 0.00169646, 0.00170185", \
            "0.00154611, 0.00159427, 0.00164425, 0.00167664, 0.00169283", \
            "0.00149581, 0.00152491, 0.00157824, 0.00163355, 0.00166689", \
            "0.0015467, 0.00154339, 0.0015497, 0.00158031, 0.00162524", \
            "0.0019332, 0.00187838, 0.0017982, 0.00171808, 0.00166784" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000198112, -0.000163561, -0.000140533, -0.000130097, -0.000126282", \
            "-0.00027686, -0.000227752, -0.000177247, -0.000147218, -0.000133663", \
            "-0.000334607, -0.000301509, -0.000244317, -0.000187951, -0.000153592", \
            "-0.000278709, -0.0002828, -0.000274455, -0.000239124, -0.000192643", \
            "0.000138153, 8.59668e-05, 3.95306e-06, -8.28985e-05, -0.000136656" \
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
      capacitance : 0.00452447;
      rise_capacitance : 0.00452207;
      fall_capacitance : 0.00452687;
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
            "0.0907703, 0.104037, 0.135177, 0.208442, 0.383203", \
            "0.0991052, 0.112316, 0.143495, 0.216962, 0.391754", \
            "0.127892, 0.140799, 0.171788, 0.245676, 0.420913", \
            "0.216592, 0.230663, 0.262614, 0.336715, 0.512596", \
            "0.375913, 0.397675, 0.437855, 0.515357, 0.692162" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0300738, 0.0445187, 0.084517, 0.187008, 0.434415", \
            "0.0301004, 0.0445473, 0.0845312, 0.18701, 0.434407", \
            "0.0302653, 0.0446992, 0.0846044, 0.187036, 0.43441", \
            "0.037646, 0.0503441, 0.0872652, 0.187455, 0.434394", \
            "0.0701529, 0.0810643, 0.109624, 0.198229, 0.43917" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.104827, 0.116804, 0.142508, 0.199255, 0.332426", \
            "0.111893, 0.123816, 0.149531, 0.206357, 0.339531", \
            "0.138278, 0.149968, 0.175626, 0.232713, 0.366026", \
            "0.22279, 0.23597, 0.263499, 0.32135, 0.455112", \
            "0.358831, 0.378975, 0.415691, 0.48099, 0.618015" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.02961, 0.0404047, 0.0693663, 0.144257, 0.328267", \
            "0.0296321, 0.0404357, 0.0693924, 0.144256, 0.328265", \
            "0.0297865, 0.0406311, 0.069508, 0.144303, 0.328293", \
            "0.0376064, 0.0474776, 0.0737187, 0.145495, 0.328409", \
            "0.0693433, 0.0784904, 0.100767, 0.163593, 0.338425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00115585, 0.00119573, 0.00123299, 0.00122352, 0.00119172", \
            "0.00106804, 0.0011055, 0.00114481, 0.00114343, 0.00111284", \
            "0.000946243, 0.000970625, 0.00100183, 0.00101931, 0.00100824", \
            "0.000890941, 0.000903782, 0.000927575, 0.000955751, 0.000971497", \
            "0.0012563, 0.00125118, 0.0012534, 0.00126762, 0.00128844" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00346689, 0.00350765, 0.00353931, 0.00352649, 0.00350252", \
            "0.00337817, 0.00341417, 0.00344515, 0.00343901, 0.00341523", \
            "0.00327079, 0.00329501, 0.00332482, 0.00333147, 0.00331175", \
            "0.00322183, 0.00323433, 0.00325756, 0.00328305, 0.00329454", \
            "0.00356017, 0.00355173, 0.00355039, 0.00356388, 0.00358199" \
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
      capacitance : 0.00366917;
      rise_capacitance : 0.00366968;
      fall_capacitance : 0.00366866;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "0.255178, 0.21352, -0.180925", \
            "0.292842, 0.251185, -0.143226", \
            "0.555504, 0.513855, 0.118675" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "0.35692, 0.312794, 0.0839061", \
            "0.392526, 0.348009, 0.118398", \
            "0.640155, 0.595315, 0.36195" \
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
            "0.0113685, 0.04452, 0.349833", \
            "-0.0300623, 0.00510456, 0.311935", \
            "-0.279378, -0.247887, 0.0558758" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "-0.159106, -0.129647, 0.00551875", \
            "-0.194409, -0.164952, -0.0289565", \
            "-0.438683, -0.407705, -0.270836" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00631838, 0.00621087, 0.00611742, 0.00608045, 0.00637865" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.0091945, 0.00917049, 0.00910456, 0.00909979, 0.00940946" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.000524849, 0.000499497, 0.000388141, 0.00041052, 0.000743568" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00255006, 0.00248465, 0.00241844, 0.00243901, 0.00275368" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00449652;
      rise_capacitance : 0.00449701;
      fall_capacitance : 0.00449603;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.008, 0.09, 1");
          values ( \
            "0.275711, 0.283834, 0.832952" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.008, 0.09, 1");
          values ( \
            "0.463157, 0.456047, 0.731479" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00488523, 0.00481276, 0.00471237, 0.00458122, 0.00478339" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00729892, 0.00727758, 0.00718557, 0.00705461, 0.00720684" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00750388;
      rise_capacitance : 0.00688558;
      fall_capacitance : 0.00812218;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.09, 1");
          index_2 ("0.008, 0.09, 1");
          values ( \
            "-0.0507979, -0.0949513, -0.503476", \
            "-0.0230463, -0.0672011, -0.474026", \
            "0.341535, 0.296359, -0.109732" \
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
            "0.191406, 0.229687, 0.590625", \
            "0.161719, 0.199219, 0.560938", \
            "-0.0914062, -0.053125, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.008, 0.09, 1");
          values ( \
            "0.290702, 0.35021, 1.07327" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "-0.000859028, -0.000952079, -0.00098412, -0.00102145, -0.000984236" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          values ( \
            "0.00244907, 0.00249002, 0.002458, 0.00244642, 0.00249373" \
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
            "0.427598, 0.443737, 0.481979, 0.565322, 0.747913", \
            "0.435944, 0.452083, 0.490326, 0.573667, 0.756252", \
            "0.465583, 0.481726, 0.52005, 0.603419, 0.78594", \
            "0.567163, 0.583297, 0.621528, 0.704867, 0.887431", \
            "0.827123, 0.843192, 0.88153, 0.964829, 1.14729" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.100994, 0.115463, 0.154233, 0.252064, 0.490732", \
            "0.100997, 0.115457, 0.154246, 0.252067, 0.490731", \
            "0.100825, 0.115581, 0.154413, 0.252037, 0.490654", \
            "0.100945, 0.115432, 0.154166, 0.252011, 0.490714", \
            "0.100759, 0.114919, 0.154127, 0.251891, 0.490665" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.328146, 0.34239, 0.375521, 0.444702, 0.587753", \
            "0.336571, 0.350828, 0.383954, 0.453072, 0.596228", \
            "0.36647, 0.38076, 0.413931, 0.483073, 0.62628", \
            "0.467937, 0.482234, 0.515492, 0.584825, 0.728225", \
            "0.728431, 0.742605, 0.77573, 0.845225, 0.989254" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0869879, 0.0995, 0.131273, 0.205466, 0.380367", \
            "0.0869798, 0.0994812, 0.131259, 0.205433, 0.380354", \
            "0.0870872, 0.0996014, 0.131169, 0.205486, 0.380386", \
            "0.0870394, 0.0997004, 0.131556, 0.205732, 0.3805", \
            "0.0886223, 0.101036, 0.132138, 0.206251, 0.380803" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00448505, 0.00450186, 0.00452692, 0.00458316, 0.00469855", \
            "0.00444014, 0.0045279, 0.00456406, 0.00464037, 0.00470547", \
            "0.00443662, 0.00451002, 0.00456738, 0.0046313, 0.00468113", \
            "0.00444928, 0.00450415, 0.00456252, 0.00462705, 0.00468548", \
            "0.00462344, 0.00465356, 0.00470534, 0.00477227, 0.00483581" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00371906, 0.00377101, 0.00375265, 0.00380584, 0.0039424", \
            "0.00367317, 0.00374515, 0.00381924, 0.00389311, 0.00395554", \
            "0.00368229, 0.00373057, 0.00380939, 0.00388844, 0.00394241", \
            "0.00364833, 0.00370001, 0.00377555, 0.0038539, 0.00390792", \
            "0.00362938, 0.00366967, 0.00371859, 0.00381165, 0.00388425" \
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
            "0.375385, 0.392147, 0.429573, 0.501286, 0.642326", \
            "0.381456, 0.398243, 0.435708, 0.50744, 0.648424", \
            "0.407456, 0.42419, 0.461658, 0.53342, 0.674351", \
            "0.501359, 0.518006, 0.555278, 0.626887, 0.767824", \
            "0.792175, 0.810095, 0.849141, 0.921107, 1.0617" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.106301, 0.117776, 0.144615, 0.207627, 0.373822", \
            "0.105998, 0.117627, 0.14465, 0.207486, 0.373729", \
            "0.106184, 0.117631, 0.144299, 0.207533, 0.373587", \
            "0.106292, 0.117783, 0.144619, 0.207698, 0.373466", \
            "0.123032, 0.133149, 0.155885, 0.212741, 0.374222" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00674795, 0.00684553, 0.00677817, 0.00702812, 0.0070906", \
            "0.0066497, 0.00674821, 0.00681995, 0.00694724, 0.00706163", \
            "0.00661074, 0.00664709, 0.00672443, 0.00683456, 0.0069626", \
            "0.006513, 0.00654743, 0.00661406, 0.006719, 0.00684103", \
            "0.00666125, 0.00667644, 0.00670928, 0.0067777, 0.00687839" \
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
      capacitance : 0.00421942;
      rise_capacitance : 0.00424839;
      fall_capacitance : 0.00419045;
      max_transition : 1;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00416948;
      rise_capacitance : 0.00419968;
      fall_capacitance : 0.00413927;
      max_transition : 1;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00855827;
      rise_capacitance : 0.00855376;
      fall_capacitance : 0.00856278;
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
            "0.169046, 0.185753, 0.222052, 0.300215, 0.478218", \
            "0.17871, 0.19541, 0.231684, 0.309867, 0.487879", \
            "0.205142, 0.221829, 0.258083, 0.336262, 0.514313", \
            "0.286395, 0.302943, 0.338974, 0.417132, 0.595472", \
            "0.475232, 0.496413, 0.538226, 0.619955, 0.799222" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0468442, 0.0610589, 0.0991316, 0.198306, 0.443797", \
            "0.0468686, 0.0610856, 0.0991501, 0.19831, 0.443798", \
            "0.0468695, 0.0610914, 0.0991623, 0.198344, 0.443812", \
            "0.0478435, 0.0618873, 0.0996735, 0.198525, 0.443871", \
            "0.0718036, 0.084418, 0.117529, 0.208332, 0.447352" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.215478, 0.233028, 0.268437, 0.336071, 0.47624", \
            "0.223556, 0.241116, 0.276538, 0.344186, 0.484361", \
            "0.247034, 0.264632, 0.300104, 0.367837, 0.508164", \
            "0.319291, 0.336717, 0.371956, 0.439762, 0.580345", \
            "0.489263, 0.510673, 0.551872, 0.625408, 0.769327" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.055191, 0.0670484, 0.0962683, 0.168123, 0.346834", \
            "0.0551804, 0.0670678, 0.0962874, 0.168123, 0.346834", \
            "0.0551979, 0.0670791, 0.0963115, 0.168186, 0.346866", \
            "0.0557429, 0.0676349, 0.0968244, 0.168477, 0.346948", \
            "0.0796766, 0.0910119, 0.117807, 0.183934, 0.355001" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00238839, 0.00243056, 0.00250344, 0.00257837, 0.00262639", \
            "0.00236405, 0.00240651, 0.00247987, 0.00255578, 0.00260432", \
            "0.00233209, 0.00237393, 0.00244595, 0.00252241, 0.00257334", \
            "0.00229987, 0.00233247, 0.00239107, 0.00246418, 0.00252516", \
            "0.00249254, 0.00250464, 0.00253603, 0.00258895, 0.00265249" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0042951, 0.00435985, 0.00445277, 0.00455567, 0.0046358", \
            "0.00426966, 0.00433077, 0.00442138, 0.00452679, 0.00460732", \
            "0.00423642, 0.00429319, 0.00438428, 0.00448852, 0.00456603", \
            "0.0042177, 0.00425909, 0.00433381, 0.00443121, 0.00451793", \
            "0.00444929, 0.00446221, 0.00449976, 0.0045666, 0.00464678" \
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
            "0.167295, 0.183802, 0.219881, 0.297888, 0.475795", \
            "0.176313, 0.192814, 0.228891, 0.306934, 0.484859", \
            "0.203216, 0.2197, 0.255707, 0.33374, 0.511737", \
            "0.286858, 0.303177, 0.338896, 0.416832, 0.595154", \
            "0.477239, 0.498329, 0.540028, 0.621707, 0.801452" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.045637, 0.0599194, 0.0982027, 0.197816, 0.443695", \
            "0.0456489, 0.059931, 0.098211, 0.197815, 0.443696", \
            "0.0456454, 0.0599432, 0.0982467, 0.197832, 0.44371", \
            "0.0468432, 0.0609089, 0.0988332, 0.198026, 0.443742", \
            "0.0713468, 0.0840225, 0.117199, 0.208395, 0.447947" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.229182, 0.246825, 0.282375, 0.350192, 0.490438", \
            "0.236567, 0.254203, 0.289759, 0.357586, 0.497838", \
            "0.257987, 0.275645, 0.311258, 0.379204, 0.519606", \
            "0.327512, 0.344991, 0.380345, 0.448227, 0.588872", \
            "0.494724, 0.516155, 0.557488, 0.631455, 0.776172" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0555162, 0.0673664, 0.0965339, 0.168285, 0.346913", \
            "0.0555127, 0.0673816, 0.0965491, 0.16829, 0.346913", \
            "0.055512, 0.0673935, 0.0965877, 0.168348, 0.346922", \
            "0.0559797, 0.0678776, 0.0970443, 0.168618, 0.347035", \
            "0.0797177, 0.0911656, 0.118247, 0.184773, 0.356444" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00174545, 0.00178918, 0.00186612, 0.00194328, 0.00198712", \
            "0.00170964, 0.00175392, 0.00183201, 0.00191066, 0.00195531", \
            "0.00165014, 0.00169347, 0.00176829, 0.00184731, 0.00189634", \
            "0.00157822, 0.00161079, 0.00166957, 0.00174345, 0.00180494", \
            "0.00175509, 0.00176678, 0.00179761, 0.00185, 0.00191286" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00502871, 0.00511563, 0.00522464, 0.005345, 0.0054397", \
            "0.00499028, 0.00507198, 0.00517861, 0.00530167, 0.00539694", \
            "0.00492974, 0.00500336, 0.00511056, 0.00523249, 0.00532492", \
            "0.00488197, 0.0049348, 0.00502433, 0.00513793, 0.00524003", \
            "0.00509243, 0.0051155, 0.00516907, 0.00525372, 0.00535088" \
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
            "0.238812, 0.255589, 0.291741, 0.369791, 0.548357", \
            "0.24683, 0.263556, 0.2997, 0.377751, 0.556285", \
            "0.274825, 0.291496, 0.32765, 0.405701, 0.584106", \
            "0.36512, 0.381733, 0.417844, 0.495976, 0.674292", \
            "0.534535, 0.551386, 0.587629, 0.665629, 0.843298" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.04699, 0.0612205, 0.0993049, 0.1984, 0.443842", \
            "0.0470042, 0.0612274, 0.0993119, 0.198404, 0.443844", \
            "0.0469984, 0.0612252, 0.0993099, 0.198419, 0.443866", \
            "0.0470967, 0.0613196, 0.0993582, 0.19842, 0.443896", \
            "0.0499043, 0.063565, 0.100717, 0.198447, 0.443492" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.270632, 0.288022, 0.323058, 0.390179, 0.529979", \
            "0.280584, 0.297969, 0.333031, 0.40018, 0.539981", \
            "0.309619, 0.326982, 0.362033, 0.429199, 0.568986", \
            "0.397327, 0.414659, 0.449684, 0.51691, 0.656804", \
            "0.5808, 0.598053, 0.632858, 0.699728, 0.838834" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0555322, 0.0674015, 0.0966346, 0.168407, 0.346991", \
            "0.05552, 0.067409, 0.0966343, 0.1684, 0.34699", \
            "0.0555218, 0.0674181, 0.0966427, 0.16844, 0.347022", \
            "0.0555779, 0.0674569, 0.0967054, 0.168452, 0.347053", \
            "0.0561543, 0.0678534, 0.0968684, 0.16787, 0.346399" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0041006, 0.00415097, 0.00422543, 0.00428795, 0.00432928", \
            "0.00401014, 0.00405793, 0.0041307, 0.00419603, 0.00423758", \
            "0.00389903, 0.00394194, 0.00401065, 0.00407739, 0.00411939", \
            "0.00388527, 0.00391901, 0.00397719, 0.00404465, 0.00409665", \
            "0.0044149, 0.00443206, 0.00446964, 0.00452406, 0.00457547" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00508527, 0.00517, 0.00525864, 0.0053394, 0.00539624", \
            "0.004995, 0.00507554, 0.00516301, 0.00524647, 0.0053037", \
            "0.00486326, 0.00493463, 0.00501931, 0.00510322, 0.0051598", \
            "0.00480417, 0.00485131, 0.00492383, 0.00500867, 0.00507917", \
            "0.00529506, 0.00531705, 0.005367, 0.00543957, 0.00551297" \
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
      capacitance : 0.00860051;
      rise_capacitance : 0.00862901;
      fall_capacitance : 0.00857201;
      max_transition : 1;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00806299;
      rise_capacitance : 0.00805871;
      fall_capacitance : 0.00806726;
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
            "0.141759, 0.161409, 0.211456, 0.334653, 0.632383", \
            "0.150475, 0.170337, 0.220798, 0.344199, 0.641698", \
            "0.178224, 0.198055, 0.249201, 0.373833, 0.671748", \
            "0.264834, 0.284358, 0.335632, 0.461999, 0.762074", \
            "0.442016, 0.463051, 0.514226, 0.638437, 0.942253" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0826566, 0.108174, 0.176366, 0.346844, 0.755804", \
            "0.0826221, 0.108135, 0.176331, 0.346828, 0.755796", \
            "0.0826593, 0.108144, 0.176354, 0.346857, 0.75581", \
            "0.0844105, 0.109102, 0.176646, 0.346865, 0.755827", \
            "0.108546, 0.127777, 0.185318, 0.346594, 0.843375" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.139114, 0.152282, 0.185271, 0.266465, 0.463677", \
            "0.146811, 0.160156, 0.193457, 0.274921, 0.472232", \
            "0.173228, 0.186742, 0.220624, 0.302739, 0.500265", \
            "0.259302, 0.273302, 0.30805, 0.391632, 0.590222", \
            "0.412283, 0.42946, 0.468443, 0.567257, 0.811418" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0615817, 0.0776298, 0.121019, 0.231254, 0.497931", \
            "0.0616092, 0.0776392, 0.121137, 0.231441, 0.498116", \
            "0.0617913, 0.0777562, 0.121239, 0.23164, 0.498359", \
            "0.0663351, 0.0811916, 0.122924, 0.231938, 0.498571", \
            "0.0963337, 0.108448, 0.142884, 0.37498, 0.577687" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00366977, 0.00367194, 0.00368225, 0.00369317, 0.00370585", \
            "0.00355333, 0.00356109, 0.00358408, 0.00360768, 0.00362333", \
            "0.00340184, 0.00341039, 0.00344535, 0.00349366, 0.00352031", \
            "0.00333953, 0.00335147, 0.00335863, 0.00342565, 0.00348857", \
            "0.00376025, 0.003759, 0.00373114, 0.00375427, 0.00380205" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00255745, 0.00256435, 0.00255576, 0.0025272, 0.00250313", \
            "0.00243874, 0.00245135, 0.00245316, 0.00243562, 0.00241539", \
            "0.00228679, 0.00230518, 0.00232685, 0.00233054, 0.00231711", \
            "0.00221276, 0.00222953, 0.00225947, 0.00229285, 0.00231004", \
            "0.00263155, 0.00262885, 0.00262827, 0.00263537, 0.00264761" \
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
            "0.173142, 0.191293, 0.239497, 0.361449, 0.658593", \
            "0.182489, 0.200795, 0.249159, 0.371026, 0.667829", \
            "0.211114, 0.229971, 0.279366, 0.402018, 0.698595", \
            "0.297715, 0.317256, 0.368256, 0.493319, 0.791403", \
            "0.474969, 0.495095, 0.546482, 0.67201, 0.970228" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.114986, 0.141258, 0.210703, 0.382932, 0.794114", \
            "0.114949, 0.141213, 0.210669, 0.382921, 0.794129", \
            "0.11494, 0.14121, 0.210654, 0.382924, 0.794109", \
            "0.11529, 0.141659, 0.210765, 0.382942, 0.794146", \
            "0.122607, 0.145586, 0.209592, 0.378069, 0.790189" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.156003, 0.169493, 0.203136, 0.285331, 0.48377", \
            "0.163373, 0.176954, 0.210737, 0.292971, 0.491325", \
            "0.189887, 0.20362, 0.237912, 0.320604, 0.518936", \
            "0.27773, 0.291937, 0.327358, 0.411686, 0.610977", \
            "0.43751, 0.454316, 0.493598, 0.581091, 0.807995" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0617308, 0.0781156, 0.121848, 0.232161, 0.498911", \
            "0.0617106, 0.0780467, 0.121826, 0.232151, 0.498901", \
            "0.0617717, 0.0780573, 0.121805, 0.232165, 0.498925", \
            "0.0639029, 0.0796819, 0.122456, 0.232276, 0.498939", \
            "0.0811058, 0.095221, 0.133991, 0.237445, 0.602409" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00382056, 0.00383217, 0.00383411, 0.00382225, 0.0038159", \
            "0.00371992, 0.00373793, 0.00375, 0.00374794, 0.00374349", \
            "0.0035783, 0.00360128, 0.00363205, 0.00365026, 0.00365033", \
            "0.0035095, 0.00353043, 0.00356634, 0.003608, 0.00363755", \
            "0.00393549, 0.00393752, 0.00394428, 0.00395821, 0.00397847" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.028, 0.09, 0.3, 1");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00283587, 0.00284186, 0.00283382, 0.00280898, 0.00279107", \
            "0.00273156, 0.00274085, 0.00273925, 0.00272204, 0.00270605", \
            "0.00259548, 0.00260879, 0.0026235, 0.00262259, 0.00260933", \
            "0.00255742, 0.00256731, 0.00258498, 0.00260353, 0.00261005", \
            "0.00305856, 0.00305012, 0.00303454, 0.00301392, 0.00299299" \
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
