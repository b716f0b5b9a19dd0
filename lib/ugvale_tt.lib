/* ugvale at tt_0p65V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_tt_0p65V_25C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by a straight ramp from rail to rail in the slew over 0.6. Internal energy is the supply energy less leakage and, on a rising output, the load charge.";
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
}
