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
  default_max_transition : 0.55;
  operating_conditions (ff_0p715V_125C) {
    process : 1;
    temperature : 125;
    voltage : 0.715;
  }
  default_operating_conditions : ff_0p715V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.008, 0.07, 0.55");
    index_2 ("0.008, 0.07, 0.55");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.008, 0.07, 0.55");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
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
      capacitance : 0.00379144;
      rise_capacitance : 0.00379131;
      fall_capacitance : 0.00379157;
      max_transition : 0.55;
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
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0343827, 0.0465012, 0.0765979, 0.150118, 0.325692", \
            "0.0402104, 0.0525088, 0.0831467, 0.157102, 0.332897", \
            "0.0605327, 0.0723199, 0.102987, 0.17743, 0.353674", \
            "0.0982578, 0.12105, 0.16192, 0.23642, 0.412912", \
            "0.144295, 0.187573, 0.267739, 0.390084, 0.574672" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0248582, 0.0403349, 0.0815907, 0.184722, 0.43223", \
            "0.0248967, 0.0403594, 0.0815906, 0.184708, 0.432225", \
            "0.0286898, 0.0413241, 0.0816075, 0.184738, 0.432193", \
            "0.0623182, 0.0738469, 0.0984567, 0.186123, 0.432224", \
            "0.127417, 0.151214, 0.192535, 0.25556, 0.446337" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0275901, 0.0367265, 0.0595323, 0.115333, 0.24864", \
            "0.0343426, 0.0436824, 0.0669005, 0.123007, 0.256466", \
            "0.0561486, 0.0654792, 0.0887944, 0.145267, 0.279023", \
            "0.0961857, 0.11605, 0.151255, 0.209338, 0.343212", \
            "0.154961, 0.193249, 0.263556, 0.369442, 0.518035" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.01869, 0.0302439, 0.0610621, 0.138106, 0.323026", \
            "0.0187042, 0.0302651, 0.0610675, 0.138114, 0.32302", \
            "0.0237932, 0.032248, 0.0610891, 0.138123, 0.323032", \
            "0.0554599, 0.064407, 0.081346, 0.141691, 0.32307", \
            "0.119223, 0.138635, 0.171309, 0.218364, 0.345409" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00162092, 0.00166063, 0.00168612, 0.00169646, 0.00170185", \
            "0.00155432, 0.00160239, 0.00165286, 0.00168038, 0.00169456", \
            "0.00150184, 0.00153641, 0.00159293, 0.00164529, 0.00167556", \
            "0.00151073, 0.00151884, 0.00154443, 0.00159282, 0.00163961", \
            "0.00166889, 0.00164359, 0.00161378, 0.00160032, 0.00161723" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000198112, -0.000163561, -0.000140533, -0.000130097, -0.000126282", \
            "-0.000266292, -0.000217387, -0.000170728, -0.000143984, -0.000132196", \
            "-0.000327531, -0.000288475, -0.000228552, -0.000176465, -0.000147711", \
            "-0.000319495, -0.000310283, -0.000280043, -0.000227122, -0.00017897", \
            "-0.000144513, -0.000170685, -0.000202487, -0.000215825, -0.000197175" \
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
      capacitance : 0.00452111;
      rise_capacitance : 0.0045208;
      fall_capacitance : 0.00452143;
      max_transition : 0.55;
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
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0907703, 0.104037, 0.135177, 0.208442, 0.383203", \
            "0.09737, 0.110587, 0.141782, 0.215211, 0.389987", \
            "0.118409, 0.131387, 0.162409, 0.236169, 0.411253", \
            "0.178943, 0.19194, 0.222899, 0.297027, 0.472774", \
            "0.287415, 0.304256, 0.338505, 0.413779, 0.589972" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0300738, 0.0445187, 0.084517, 0.187008, 0.434415", \
            "0.0301027, 0.0445511, 0.0845273, 0.187009, 0.434409", \
            "0.0301792, 0.044636, 0.0845735, 0.187035, 0.434413", \
            "0.0327602, 0.0461006, 0.0849864, 0.18705, 0.434397", \
            "0.0502326, 0.061267, 0.0944122, 0.191064, 0.43559" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.104827, 0.116804, 0.142508, 0.199255, 0.332426", \
            "0.110363, 0.1223, 0.148027, 0.204834, 0.338008", \
            "0.129466, 0.141205, 0.166877, 0.223863, 0.357126", \
            "0.18685, 0.198664, 0.224517, 0.281939, 0.415586", \
            "0.286289, 0.302198, 0.333011, 0.394077, 0.52955" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.02961, 0.0404047, 0.0693663, 0.144257, 0.328267", \
            "0.0296318, 0.0404182, 0.069372, 0.144256, 0.328262", \
            "0.0297123, 0.0405486, 0.0694659, 0.1443, 0.328273", \
            "0.031823, 0.0419454, 0.070073, 0.144431, 0.328318", \
            "0.0502003, 0.0592924, 0.0837969, 0.153014, 0.33152" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00115585, 0.00119573, 0.00123299, 0.00122352, 0.00119172", \
            "0.0010822, 0.00112033, 0.00115952, 0.00115664, 0.00112541", \
            "0.000975142, 0.00100263, 0.00103515, 0.00104763, 0.00102906", \
            "0.000882324, 0.000899534, 0.000927131, 0.000953813, 0.00095819", \
            "0.000990117, 0.000995251, 0.00101035, 0.00103446, 0.00105664" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00346689, 0.00350765, 0.00353931, 0.00352649, 0.00350252", \
            "0.00338976, 0.00342586, 0.00346148, 0.00345197, 0.00342787", \
            "0.00329443, 0.00332137, 0.00335121, 0.00335436, 0.0033339", \
            "0.00321464, 0.00323134, 0.00325795, 0.0032802, 0.00328211", \
            "0.00331328, 0.0033162, 0.00332976, 0.00335327, 0.00337126" \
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
      capacitance : 0.00365903;
      rise_capacitance : 0.00365436;
      fall_capacitance : 0.00366369;
      max_transition : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "0.255178, 0.223764, -0.0209337", \
            "0.283426, 0.252511, 0.00783134", \
            "0.457133, 0.426222, 0.181583" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "0.35692, 0.323707, 0.151165", \
            "0.383351, 0.349752, 0.177226", \
            "0.552354, 0.518796, 0.345122" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "0.0113685, 0.0362448, 0.229357", \
            "-0.0197978, 0.00625929, 0.201193", \
            "-0.189767, -0.165704, 0.0267514" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "-0.159106, -0.135675, -0.0422589", \
            "-0.185466, -0.161537, -0.0674084", \
            "-0.352558, -0.328631, -0.235218" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00631838, 0.00624019, 0.00614312, 0.00606485, 0.00615707" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.0091945, 0.00917742, 0.00911247, 0.0090749, 0.00917789" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.000524849, 0.000528777, 0.000418366, 0.000381385, 0.000508878" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00255006, 0.00249029, 0.0024312, 0.00240962, 0.00252757" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00450707;
      rise_capacitance : 0.00452312;
      fall_capacitance : 0.00449102;
      max_transition : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.008, 0.07, 0.55");
          values ( \
            "0.275711, 0.279698, 0.605049" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.008, 0.07, 0.55");
          values ( \
            "0.463157, 0.458172, 0.576537" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00488523, 0.00482135, 0.00473451, 0.0046221, 0.0046071" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00729892, 0.00729949, 0.00721019, 0.00709527, 0.00705898" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00756358;
      rise_capacitance : 0.00695523;
      fall_capacitance : 0.00817193;
      max_transition : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "-0.0507979, -0.0836756, -0.335938", \
            "-0.0301019, -0.0629804, -0.314538", \
            "0.157591, 0.125207, -0.119257" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "0.191406, 0.220312, 0.439844", \
            "0.16875, 0.196875, 0.417969", \
            "0.0117188, 0.040625, 0.259375" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.008, 0.07, 0.55");
          values ( \
            "0.290702, 0.33318, 0.788585" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "-0.000859028, -0.000963898, -0.000980912, -0.00101302, -0.00101609" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00244907, 0.00250195, 0.00246569, 0.00244782, 0.00245466" \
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
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.427598, 0.443737, 0.481979, 0.565322, 0.747913", \
            "0.433556, 0.449695, 0.487925, 0.571265, 0.753863", \
            "0.456103, 0.472238, 0.510459, 0.593793, 0.776389", \
            "0.51897, 0.535105, 0.573299, 0.656686, 0.839244", \
            "0.675763, 0.691913, 0.730225, 0.813565, 0.996057" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.100994, 0.115463, 0.154233, 0.252064, 0.490732", \
            "0.100981, 0.115517, 0.154199, 0.25205, 0.490731", \
            "0.100971, 0.115528, 0.154179, 0.252038, 0.490728", \
            "0.10084, 0.115646, 0.154278, 0.251957, 0.490702", \
            "0.100865, 0.115268, 0.154217, 0.252002, 0.490679" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.328146, 0.34239, 0.375521, 0.444702, 0.587753", \
            "0.334186, 0.348437, 0.381581, 0.45069, 0.593844", \
            "0.356855, 0.371122, 0.404277, 0.473423, 0.616606", \
            "0.419902, 0.434207, 0.467448, 0.536691, 0.679992", \
            "0.576273, 0.590523, 0.623704, 0.693125, 0.836759" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0869879, 0.0995, 0.131273, 0.205466, 0.380367", \
            "0.0869109, 0.0995428, 0.131304, 0.205471, 0.380376", \
            "0.086842, 0.0995509, 0.131319, 0.205499, 0.380388", \
            "0.0870677, 0.0998171, 0.131513, 0.205695, 0.380492", \
            "0.0872438, 0.0995688, 0.131421, 0.205682, 0.380468" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00448505, 0.00450186, 0.00452692, 0.00458316, 0.00469855", \
            "0.00446426, 0.00450346, 0.0045853, 0.00463985, 0.00470683", \
            "0.00444195, 0.0045107, 0.00457515, 0.00463127, 0.0046875", \
            "0.00443447, 0.00449991, 0.00455448, 0.00461954, 0.00467245", \
            "0.00451773, 0.00455603, 0.00461267, 0.00468176, 0.00474191" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00371906, 0.00377101, 0.00375265, 0.00380584, 0.0039424", \
            "0.00367145, 0.00374373, 0.00381896, 0.00386881, 0.00393284", \
            "0.00368815, 0.0037358, 0.00380834, 0.00389335, 0.00394701", \
            "0.00365886, 0.00372147, 0.00379469, 0.00387082, 0.00392534", \
            "0.00362416, 0.00367162, 0.00373921, 0.00382047, 0.00388405" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.375385, 0.392147, 0.429573, 0.501286, 0.642326", \
            "0.379612, 0.396385, 0.433819, 0.50556, 0.646561", \
            "0.398868, 0.415636, 0.453128, 0.52484, 0.665807", \
            "0.456167, 0.472867, 0.510296, 0.581907, 0.722856", \
            "0.613451, 0.63003, 0.667175, 0.738672, 0.879574" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.106301, 0.117776, 0.144615, 0.207627, 0.373822", \
            "0.106149, 0.117705, 0.144634, 0.207566, 0.373758", \
            "0.105971, 0.117555, 0.144598, 0.207309, 0.373554", \
            "0.105947, 0.117515, 0.144491, 0.207366, 0.373489", \
            "0.107416, 0.118797, 0.145545, 0.208244, 0.373557" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00674795, 0.00684553, 0.00677817, 0.00702812, 0.0070906", \
            "0.00664092, 0.00676051, 0.00681376, 0.00690744, 0.00707209", \
            "0.00662092, 0.00666302, 0.00674742, 0.00686228, 0.00698851", \
            "0.00653887, 0.00658158, 0.00664967, 0.00676732, 0.00688782", \
            "0.0065095, 0.00653778, 0.00659292, 0.0066837, 0.00680276" \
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
      capacitance : 0.0042151;
      rise_capacitance : 0.00424691;
      fall_capacitance : 0.0041833;
      max_transition : 0.55;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00416596;
      rise_capacitance : 0.00419841;
      fall_capacitance : 0.00413351;
      max_transition : 0.55;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00855191;
      rise_capacitance : 0.00855143;
      fall_capacitance : 0.00855239;
      max_transition : 0.55;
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
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.169046, 0.185753, 0.222052, 0.300215, 0.478218", \
            "0.176796, 0.193497, 0.229793, 0.307975, 0.485988", \
            "0.197092, 0.213783, 0.250057, 0.328244, 0.506278", \
            "0.248271, 0.264853, 0.300943, 0.379108, 0.557354", \
            "0.367333, 0.385365, 0.423033, 0.501959, 0.68039" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0468442, 0.0610589, 0.0991316, 0.198306, 0.443797", \
            "0.0468645, 0.0610827, 0.0991452, 0.198308, 0.443799", \
            "0.0468617, 0.0610733, 0.0991583, 0.198317, 0.443807", \
            "0.0469611, 0.0612266, 0.0993013, 0.198407, 0.443889", \
            "0.055972, 0.0692292, 0.104915, 0.200691, 0.444314" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.215478, 0.233028, 0.268437, 0.336071, 0.47624", \
            "0.22189, 0.239447, 0.274859, 0.342502, 0.482671", \
            "0.239845, 0.257443, 0.29292, 0.360603, 0.500892", \
            "0.285266, 0.302766, 0.338114, 0.405886, 0.546358", \
            "0.393587, 0.412254, 0.449165, 0.518108, 0.659219" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.055191, 0.0670484, 0.0962683, 0.168123, 0.346834", \
            "0.0551762, 0.0670672, 0.0962758, 0.168121, 0.346834", \
            "0.055194, 0.067068, 0.0963122, 0.168154, 0.346846", \
            "0.0552707, 0.0671699, 0.0964486, 0.168271, 0.346925", \
            "0.0637985, 0.0750467, 0.102646, 0.171729, 0.348136" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00238839, 0.00243056, 0.00250344, 0.00257837, 0.00262639", \
            "0.00236776, 0.00241048, 0.00248347, 0.00255928, 0.0026078", \
            "0.00233981, 0.00238193, 0.00245468, 0.00253129, 0.00258171", \
            "0.00230672, 0.00234416, 0.00240868, 0.00248377, 0.00254228", \
            "0.00233175, 0.00235531, 0.00240195, 0.00246825, 0.00253465" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0042951, 0.00435985, 0.00445277, 0.00455567, 0.0046358", \
            "0.00427178, 0.00433266, 0.00442764, 0.00453098, 0.00461143", \
            "0.00424421, 0.00430184, 0.00439316, 0.00449874, 0.00457796", \
            "0.00421836, 0.00426666, 0.00434861, 0.00444969, 0.00453353", \
            "0.00426575, 0.00429313, 0.00435111, 0.00443733, 0.00452579" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.167295, 0.183802, 0.219881, 0.297888, 0.475795", \
            "0.174458, 0.19096, 0.22704, 0.30508, 0.483001", \
            "0.194901, 0.211395, 0.247437, 0.325481, 0.503454", \
            "0.24772, 0.264063, 0.299846, 0.377813, 0.556048", \
            "0.368681, 0.386597, 0.424155, 0.503141, 0.681557" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.045637, 0.0599194, 0.0982027, 0.197816, 0.443695", \
            "0.0456433, 0.0599361, 0.0982123, 0.197817, 0.443694", \
            "0.0456523, 0.0599446, 0.0982262, 0.197849, 0.443707", \
            "0.0457869, 0.0601175, 0.0984062, 0.197901, 0.443747", \
            "0.0554282, 0.0686548, 0.104644, 0.200591, 0.444241" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.229182, 0.246825, 0.282375, 0.350192, 0.490438", \
            "0.23506, 0.252692, 0.288249, 0.356069, 0.496315", \
            "0.251352, 0.269011, 0.304624, 0.37255, 0.512919", \
            "0.294351, 0.311921, 0.347387, 0.415295, 0.555834", \
            "0.400373, 0.419152, 0.45634, 0.525619, 0.666752" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0555162, 0.0673664, 0.0965339, 0.168285, 0.346913", \
            "0.0555137, 0.0673771, 0.0965439, 0.168288, 0.346914", \
            "0.0555021, 0.0673859, 0.0965761, 0.168326, 0.346925", \
            "0.0555795, 0.0674819, 0.0967303, 0.168412, 0.347012", \
            "0.0642045, 0.0755973, 0.103287, 0.172143, 0.348149" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00174545, 0.00178918, 0.00186612, 0.00194328, 0.00198712", \
            "0.00171547, 0.00176008, 0.00183741, 0.00191585, 0.00196032", \
            "0.00166544, 0.00170908, 0.00178534, 0.00186449, 0.00191252", \
            "0.00159739, 0.00163504, 0.00170038, 0.00177685, 0.00183546", \
            "0.00159838, 0.00162164, 0.00166794, 0.00173409, 0.00180028" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00502871, 0.00511563, 0.00522464, 0.005345, 0.0054397", \
            "0.00499482, 0.00507643, 0.00518781, 0.00530864, 0.0054038", \
            "0.00494438, 0.00501998, 0.00512714, 0.00525082, 0.00534501", \
            "0.0048913, 0.00495291, 0.00505019, 0.0051675, 0.00526636", \
            "0.00491972, 0.00495731, 0.00503031, 0.00513254, 0.00523662" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.238812, 0.255589, 0.291741, 0.369791, 0.548357", \
            "0.245144, 0.261876, 0.298027, 0.376075, 0.554617", \
            "0.265591, 0.28227, 0.318421, 0.396463, 0.574915", \
            "0.324941, 0.341574, 0.377709, 0.455799, 0.634098", \
            "0.441178, 0.457741, 0.493818, 0.572103, 0.750486" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.04699, 0.0612205, 0.0993049, 0.1984, 0.443842", \
            "0.0470046, 0.0612336, 0.0993059, 0.198402, 0.443844", \
            "0.0469918, 0.0612319, 0.0993129, 0.198423, 0.443856", \
            "0.0470144, 0.06125, 0.099312, 0.198397, 0.443896", \
            "0.0475772, 0.0617087, 0.0997284, 0.198761, 0.44403" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.270632, 0.288022, 0.323058, 0.390179, 0.529979", \
            "0.278631, 0.296016, 0.331081, 0.398227, 0.538028", \
            "0.300425, 0.317793, 0.352851, 0.420002, 0.559797", \
            "0.358462, 0.375804, 0.410836, 0.478034, 0.61784", \
            "0.474657, 0.492025, 0.527105, 0.594428, 0.734437" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0555322, 0.0674015, 0.0966346, 0.168407, 0.346991", \
            "0.055525, 0.0674095, 0.0966344, 0.168403, 0.346991", \
            "0.0555183, 0.0674162, 0.096653, 0.168444, 0.346999", \
            "0.055565, 0.0674254, 0.0966705, 0.168453, 0.347072", \
            "0.0554047, 0.0674512, 0.0969891, 0.168713, 0.347186" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0041006, 0.00415097, 0.00422543, 0.00428795, 0.00432928", \
            "0.0040234, 0.00407114, 0.00414719, 0.00421075, 0.00425214", \
            "0.00392086, 0.0039649, 0.00403473, 0.00410171, 0.00414409", \
            "0.00386168, 0.00389891, 0.00396091, 0.00402885, 0.00407814", \
            "0.0040337, 0.00405999, 0.00410911, 0.00417191, 0.00422443" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00508527, 0.00517, 0.00525864, 0.0053394, 0.00539624", \
            "0.00500863, 0.00508954, 0.00518031, 0.00526199, 0.00531915", \
            "0.00489307, 0.0049673, 0.00505271, 0.00513729, 0.00519467", \
            "0.00479299, 0.00485011, 0.00492721, 0.00501255, 0.00507844", \
            "0.00493664, 0.0049693, 0.00503095, 0.00511097, 0.00518346" \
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
