/* ugvale at ss_0p585V_m40C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_ss_0p585V_m40C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by a straight ramp from rail to rail in the slew over 0.6. Internal energy is the supply energy less leakage and, on a rising output, the load charge.";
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
      capacitance : 0.00339798;
      rise_capacitance : 0.00339694;
      fall_capacitance : 0.00339903;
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
            "0.674891, 0.909051, 1.50952, 2.98987, 6.53109", \
            "0.866222, 1.10312, 1.70577, 3.18779, 6.7298", \
            "1.4124, 1.65063, 2.25721, 3.74098, 7.28353", \
            "3.04933, 3.28462, 3.89116, 5.37946, 8.92373", \
            "7.46431, 7.85812, 8.53804, 10.0205, 13.5679" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.501323, 0.818852, 1.66556, 3.78233, 8.86255", \
            "0.501316, 0.818801, 1.66552, 3.7823, 8.86254", \
            "0.501338, 0.818828, 1.66544, 3.78213, 8.86251", \
            "0.517973, 0.818908, 1.6654, 3.7822, 8.86244", \
            "1.056, 1.24453, 1.83043, 3.78198, 8.86226" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.554341, 0.736931, 1.2067, 2.36659, 5.14206", \
            "0.746547, 0.931376, 1.40284, 2.56395, 5.34", \
            "1.29155, 1.47822, 1.95321, 3.11531, 5.89094", \
            "2.92388, 3.10719, 3.58215, 4.74825, 7.52513", \
            "7.17336, 7.55829, 8.20953, 9.37299, 12.1502" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.394791, 0.645109, 1.31261, 2.98137, 6.9864", \
            "0.394799, 0.645119, 1.31266, 2.98136, 6.98641", \
            "0.39478, 0.645032, 1.3126, 2.98135, 6.98631", \
            "0.447032, 0.661104, 1.31268, 2.98127, 6.98648", \
            "1.06964, 1.24476, 1.62254, 3.01817, 6.98649" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00103454, 0.00104089, 0.00104391, 0.00104528, 0.00104586", \
            "0.0010215, 0.00103114, 0.00103755, 0.00104223, 0.00104387", \
            "0.0010028, 0.0010161, 0.00102953, 0.00103597, 0.00103749", \
            "0.000983039, 0.000996172, 0.00101236, 0.00102655, 0.00103299", \
            "0.000965804, 0.000977696, 0.000992637, 0.00100895, 0.00102281" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-6.31719e-05, -5.78379e-05, -5.48954e-05, -5.36421e-05, -5.3164e-05", \
            "-7.57482e-05, -6.48742e-05, -5.73099e-05, -5.38551e-05, -5.23977e-05", \
            "-9.64016e-05, -8.10161e-05, -6.73476e-05, -5.91952e-05, -5.50156e-05", \
            "-0.000117689, -0.000102813, -8.49942e-05, -6.95871e-05, -6.06649e-05", \
            "-0.00013721, -0.000123657, -0.000106702, -8.81411e-05, -7.21029e-05" \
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
      capacitance : 0.00404685;
      rise_capacitance : 0.00404573;
      fall_capacitance : 0.00404798;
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
            "2.25338, 2.49284, 3.10383, 4.59834, 8.14077", \
            "2.79666, 3.03625, 3.6466, 5.13717, 8.68377", \
            "4.41574, 4.65317, 5.26021, 6.74923, 10.2969", \
            "9.056, 9.29197, 9.89718, 11.3851, 14.9354" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.615029, 0.925302, 1.76578, 3.87951, 8.9584", \
            "0.615027, 0.925233, 1.76568, 3.87947, 8.95839", \
            "0.615015, 0.925176, 1.76569, 3.8793, 8.95836", \
            "0.61522, 0.925264, 1.76565, 3.87932, 8.9581", \
            "0.615834, 0.925776, 1.76569, 3.87917, 8.95816" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "2.34858, 2.54656, 3.03437, 4.20454, 6.96975", \
            "2.54005, 2.73785, 3.22581, 4.39936, 7.17047", \
            "3.08361, 3.28134, 3.76859, 4.94118, 7.71831", \
            "4.71053, 4.90653, 5.39097, 6.5626, 9.34337", \
            "9.35429, 9.5497, 10.0329, 11.204, 13.989" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.58307, 0.821237, 1.47428, 3.13491, 7.13709", \
            "0.583025, 0.821221, 1.47423, 3.13489, 7.13708", \
            "0.583023, 0.821195, 1.47422, 3.13483, 7.13708", \
            "0.583249, 0.821455, 1.47431, 3.1348, 7.13695", \
            "0.584348, 0.822365, 1.47458, 3.13459, 7.13663" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000816542, 0.000828599, 0.000847055, 0.000865153, 0.000854854", \
            "0.000805901, 0.000818016, 0.00083663, 0.000857139, 0.000859241", \
            "0.000783004, 0.000795295, 0.000811931, 0.000828883, 0.000838766", \
            "0.00074688, 0.000755731, 0.000767641, 0.000781264, 0.000797933", \
            "0.000700956, 0.00070914, 0.00071967, 0.000732883, 0.000746744" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.14, 0.42, 1.2, 3.5, 10");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00220929, 0.00222406, 0.0022437, 0.00225542, 0.00223478", \
            "0.0021975, 0.00220969, 0.00222916, 0.00224807, 0.00223764", \
            "0.00217553, 0.00218817, 0.00220721, 0.00222397, 0.0022238", \
            "0.00214516, 0.00215497, 0.00216864, 0.00218248, 0.00219077", \
            "0.00210226, 0.00211051, 0.00212181, 0.00213483, 0.00214583" \
          );
        }
      }
    }
  }
}
