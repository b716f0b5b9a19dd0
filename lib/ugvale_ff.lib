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
    area : 7.8624;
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
      capacitance : 0.00365059;
      rise_capacitance : 0.00365045;
      fall_capacitance : 0.00365073;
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
            "0.0334059, 0.0454947, 0.0755605, 0.149062, 0.324626", \
            "0.0392877, 0.0515515, 0.0821403, 0.15606, 0.331838", \
            "0.0596766, 0.0714195, 0.102035, 0.176432, 0.352631", \
            "0.0965733, 0.119703, 0.160946, 0.235468, 0.411914", \
            "0.141545, 0.185359, 0.26614, 0.388995, 0.573732" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0242075, 0.0396844, 0.0809402, 0.184071, 0.43158", \
            "0.0242417, 0.0397113, 0.0809492, 0.184059, 0.431575", \
            "0.02842, 0.0408401, 0.080956, 0.184097, 0.431556", \
            "0.0619334, 0.0736423, 0.0982298, 0.185582, 0.4316", \
            "0.126368, 0.150553, 0.192268, 0.255402, 0.445911" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0268479, 0.0359629, 0.0587459, 0.114532, 0.247832", \
            "0.0336398, 0.0429493, 0.0661374, 0.122218, 0.255663", \
            "0.0553524, 0.0648061, 0.0880705, 0.144497, 0.278231", \
            "0.0947626, 0.114918, 0.150455, 0.208621, 0.342446", \
            "0.152558, 0.191338, 0.262199, 0.368534, 0.517328" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0182015, 0.029758, 0.0605753, 0.137621, 0.32254", \
            "0.0182225, 0.0297705, 0.0605879, 0.137629, 0.322535", \
            "0.0236417, 0.0319622, 0.0606034, 0.137659, 0.322555", \
            "0.0552123, 0.064288, 0.081253, 0.141343, 0.322604", \
            "0.118407, 0.13816, 0.171166, 0.218392, 0.345108" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0015641, 0.00160287, 0.00162755, 0.00163747, 0.00164272", \
            "0.00149971, 0.00154652, 0.00159547, 0.00162196, 0.00163565", \
            "0.00144991, 0.00148325, 0.00153779, 0.00158823, 0.00161736", \
            "0.00146113, 0.00146828, 0.00149218, 0.00153827, 0.00158291", \
            "0.00162151, 0.00159514, 0.00156386, 0.00154856, 0.0015631" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000191846, -0.000158147, -0.000135881, -0.000125829, -0.000122178", \
            "-0.000257864, -0.00021016, -0.000164965, -0.000139188, -0.000127864", \
            "-0.000316098, -0.000278388, -0.000220522, -0.000170368, -0.000142756", \
            "-0.000305313, -0.000297186, -0.000268832, -0.000218496, -0.000172532", \
            "-0.00012809, -0.000155264, -0.00018858, -0.000204061, -0.000188093" \
          );
        }
      }
    }
  }
  cell (ug_bufclk_1) {
    area : 10.4832;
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
      capacitance : 0.00429967;
      rise_capacitance : 0.00429937;
      fall_capacitance : 0.00429997;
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
            "0.0880893, 0.101343, 0.132452, 0.205761, 0.380627", \
            "0.094737, 0.10795, 0.139115, 0.212584, 0.387461", \
            "0.115868, 0.128834, 0.15984, 0.233639, 0.408816", \
            "0.176116, 0.189143, 0.220093, 0.294243, 0.470047", \
            "0.282704, 0.299619, 0.333837, 0.40906, 0.585245" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0293998, 0.0438712, 0.0839337, 0.186474, 0.43389", \
            "0.0294275, 0.0438905, 0.0839478, 0.186472, 0.433884", \
            "0.0295166, 0.0439918, 0.0839895, 0.18648, 0.433894", \
            "0.0322457, 0.0456144, 0.0844187, 0.186537, 0.433925", \
            "0.04974, 0.0606992, 0.0938175, 0.190473, 0.435084" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.101527, 0.113463, 0.139076, 0.195809, 0.329042", \
            "0.107154, 0.119046, 0.144684, 0.201474, 0.334704", \
            "0.126379, 0.138068, 0.163661, 0.220625, 0.353947", \
            "0.183585, 0.195397, 0.221189, 0.27856, 0.412263", \
            "0.280909, 0.296845, 0.327593, 0.388515, 0.523948" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0289248, 0.0397345, 0.0687486, 0.143753, 0.327847", \
            "0.0289514, 0.0397546, 0.0687586, 0.143753, 0.327845", \
            "0.0290289, 0.0398786, 0.0688406, 0.143766, 0.327857", \
            "0.0314374, 0.0414518, 0.0694994, 0.143911, 0.327906", \
            "0.0497454, 0.0587525, 0.0832151, 0.152413, 0.331131" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00113458, 0.00117488, 0.00121194, 0.00120443, 0.00117677", \
            "0.0010639, 0.00110279, 0.00114179, 0.0011407, 0.0011134", \
            "0.000962029, 0.000989799, 0.00102281, 0.00103698, 0.00102198", \
            "0.000877533, 0.000895165, 0.000923384, 0.000951024, 0.000957618", \
            "0.000992862, 0.000998146, 0.00101361, 0.00103825, 0.00106136" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00333246, 0.00337362, 0.00340549, 0.00339543, 0.00337529", \
            "0.00325899, 0.00329565, 0.0033314, 0.00332452, 0.00330432", \
            "0.00316858, 0.00319587, 0.00322631, 0.0032318, 0.00321502", \
            "0.00309552, 0.00311265, 0.00314026, 0.00316432, 0.00316919", \
            "0.00320146, 0.00320441, 0.00321847, 0.00324271, 0.00326238" \
          );
        }
      }
    }
  }
  cell (ug_dfrq_1) {
    area : 52.416;
    cell_leakage_power : 35893.1;
    leakage_power () {
      value : 28086.5;
      when : "!D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 31415;
      when : "!D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 45591.5;
      when : "!D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 27758.4;
      when : "!D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 29795;
      when : "!D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 34883.7;
      when : "!D & CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 30888.8;
      when : "D & !CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 48172.8;
      when : "D & !CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 44574.2;
      when : "D & !CLK & RESET_B & Q";
    }
    leakage_power () {
      value : 35422.1;
      when : "D & CLK & !RESET_B & !Q";
    }
    leakage_power () {
      value : 37459.7;
      when : "D & CLK & RESET_B & !Q";
    }
    leakage_power () {
      value : 36669.7;
      when : "D & CLK & RESET_B & Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00352898;
      rise_capacitance : 0.00352424;
      fall_capacitance : 0.00353372;
      max_transition : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "0.307615, 0.276315, 0.0372061", \
            "0.336207, 0.304909, 0.0651167", \
            "0.50403, 0.472252, 0.232517" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "0.356384, 0.323419, 0.156897", \
            "0.3827, 0.349367, 0.182855", \
            "0.545265, 0.511592, 0.344548" \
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
            "0.00172991, 0.0279235, 0.217776", \
            "-0.0283664, -0.00180167, 0.189217", \
            "-0.189789, -0.166234, 0.0206488" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "-0.153073, -0.129117, -0.0380092", \
            "-0.178891, -0.154936, -0.0638295", \
            "-0.339763, -0.315812, -0.225413" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00562339, 0.00554605, 0.00544457, 0.00538524, 0.00549265" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00832223, 0.00829808, 0.0082388, 0.00821142, 0.00832771" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.000444559, 0.000431819, 0.000317631, 0.000299411, 0.000430516" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.0023699, 0.00231081, 0.00224761, 0.0022382, 0.00236203" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00428601;
      rise_capacitance : 0.00430105;
      fall_capacitance : 0.00427097;
      max_transition : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.008, 0.07, 0.55");
          values ( \
            "0.269528, 0.273436, 0.588316" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.008, 0.07, 0.55");
          values ( \
            "0.506334, 0.500955, 0.573141" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00465026, 0.00458667, 0.00450029, 0.00438981, 0.00438704" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00682152, 0.00682055, 0.0067338, 0.00662387, 0.00660133" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0067531;
      rise_capacitance : 0.00622172;
      fall_capacitance : 0.00728449;
      max_transition : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.008, 0.07, 0.55");
          index_2 ("0.008, 0.07, 0.55");
          values ( \
            "-0.00368601, -0.0364212, -0.282991", \
            "0.0175085, -0.0157152, -0.262289", \
            "0.202261, 0.169527, -0.0714534" \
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
            "0.163281, 0.191406, 0.410156", \
            "0.141406, 0.170313, 0.388281", \
            "-0.0242187, 0.00390625, 0.219531" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.008, 0.07, 0.55");
          values ( \
            "0.274626, 0.316717, 0.765652" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "-0.000770686, -0.000866672, -0.000882527, -0.000911391, -0.000913274" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          values ( \
            "0.00220797, 0.00225824, 0.0022272, 0.00221252, 0.00221895" \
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
            "0.414624, 0.431878, 0.472069, 0.557855, 0.741905", \
            "0.420569, 0.437823, 0.478026, 0.563804, 0.74785", \
            "0.443111, 0.460365, 0.500571, 0.586344, 0.770389", \
            "0.505976, 0.523233, 0.563491, 0.649247, 0.8333", \
            "0.660105, 0.677397, 0.71763, 0.803361, 0.987441" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0995177, 0.1147, 0.153954, 0.251156, 0.488253", \
            "0.0994805, 0.114717, 0.153975, 0.251148, 0.488242", \
            "0.099456, 0.114711, 0.15397, 0.251149, 0.488236", \
            "0.0992439, 0.114694, 0.153955, 0.251203, 0.488241", \
            "0.099367, 0.114197, 0.153687, 0.251126, 0.488256" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.306881, 0.321244, 0.35429, 0.422968, 0.565263", \
            "0.312941, 0.327308, 0.360365, 0.428975, 0.571368", \
            "0.33569, 0.350065, 0.383127, 0.451779, 0.5942", \
            "0.398879, 0.413269, 0.446426, 0.515216, 0.657749", \
            "0.552587, 0.566881, 0.59994, 0.668855, 0.811727" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0799944, 0.0924905, 0.124095, 0.198578, 0.373932", \
            "0.0800229, 0.0924161, 0.124083, 0.198584, 0.373936", \
            "0.0800231, 0.092367, 0.124087, 0.198607, 0.373951", \
            "0.0801467, 0.0923686, 0.124171, 0.198748, 0.374001", \
            "0.0796196, 0.0928732, 0.124676, 0.198893, 0.374064" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00402772, 0.00405737, 0.0040867, 0.00413971, 0.00425069", \
            "0.00400705, 0.00406042, 0.00414372, 0.00419489, 0.00425927", \
            "0.0039865, 0.00406777, 0.00413436, 0.00418682, 0.00424057", \
            "0.00398891, 0.00406495, 0.00411982, 0.00418067, 0.00423087", \
            "0.00409238, 0.00413401, 0.00418623, 0.00424873, 0.00430535" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00342603, 0.0034778, 0.00345358, 0.00350053, 0.00362929", \
            "0.00338798, 0.00344489, 0.00351302, 0.00356057, 0.00361984", \
            "0.00340677, 0.00343741, 0.00350626, 0.00358612, 0.003633", \
            "0.00337786, 0.00342045, 0.00349085, 0.00356281, 0.00361075", \
            "0.00333744, 0.00336962, 0.00343412, 0.00351225, 0.00357069" \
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
            "0.347226, 0.364198, 0.402327, 0.475833, 0.617556", \
            "0.35189, 0.368854, 0.406978, 0.480513, 0.622198", \
            "0.371751, 0.388686, 0.426758, 0.500303, 0.641945", \
            "0.429508, 0.446402, 0.48432, 0.557774, 0.699436", \
            "0.585746, 0.602517, 0.640279, 0.713426, 0.855064" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.098726, 0.111385, 0.140184, 0.205285, 0.370764", \
            "0.0985673, 0.111343, 0.140151, 0.205267, 0.370689", \
            "0.0983658, 0.111319, 0.140131, 0.205223, 0.37052", \
            "0.0985647, 0.111232, 0.140308, 0.205161, 0.370306", \
            "0.100132, 0.112331, 0.141162, 0.205608, 0.370435" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00616585, 0.00625282, 0.00618993, 0.00641709, 0.00647171", \
            "0.00607363, 0.00617885, 0.00622591, 0.00631015, 0.00645777", \
            "0.00606176, 0.00609717, 0.00617294, 0.0062772, 0.00639027", \
            "0.0059868, 0.00602439, 0.00608542, 0.00619194, 0.00629985", \
            "0.00595245, 0.00597409, 0.0060215, 0.00610208, 0.00620867" \
          );
        }
      }
    }
  }
  cell (ug_mux2_1) {
    area : 20.9664;
    cell_leakage_power : 16365.5;
    leakage_power () {
      value : 12379.4;
      when : "!A0 & !A1 & !S";
    }
    leakage_power () {
      value : 16184.2;
      when : "!A0 & !A1 & S";
    }
    leakage_power () {
      value : 14397.4;
      when : "!A0 & A1 & !S";
    }
    leakage_power () {
      value : 21271.2;
      when : "!A0 & A1 & S";
    }
    leakage_power () {
      value : 17468.3;
      when : "A0 & !A1 & !S";
    }
    leakage_power () {
      value : 18203.4;
      when : "A0 & !A1 & S";
    }
    leakage_power () {
      value : 13607.8;
      when : "A0 & A1 & !S";
    }
    leakage_power () {
      value : 17412.1;
      when : "A0 & A1 & S";
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.003579;
      rise_capacitance : 0.00360585;
      fall_capacitance : 0.00355215;
      max_transition : 0.55;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00356067;
      rise_capacitance : 0.00358789;
      fall_capacitance : 0.00353345;
      max_transition : 0.55;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00773144;
      rise_capacitance : 0.00773098;
      fall_capacitance : 0.0077319;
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
            "0.177068, 0.194502, 0.231702, 0.310521, 0.488777", \
            "0.184808, 0.202238, 0.23944, 0.318275, 0.49654", \
            "0.205388, 0.222823, 0.259989, 0.338826, 0.517117", \
            "0.25742, 0.274754, 0.31177, 0.39057, 0.569026", \
            "0.38074, 0.399471, 0.437974, 0.517398, 0.695998" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0492097, 0.0634476, 0.101232, 0.199693, 0.444628", \
            "0.0492316, 0.0634719, 0.101243, 0.199697, 0.444628", \
            "0.049234, 0.0634694, 0.101267, 0.199706, 0.444666", \
            "0.0493165, 0.0635951, 0.101395, 0.199799, 0.444717", \
            "0.0581692, 0.0714416, 0.106794, 0.201939, 0.445118" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.227918, 0.246449, 0.283331, 0.352606, 0.493892", \
            "0.23438, 0.252912, 0.289796, 0.359079, 0.500366", \
            "0.252412, 0.270988, 0.307967, 0.37729, 0.518681", \
            "0.297893, 0.316398, 0.353242, 0.42265, 0.564236", \
            "0.408983, 0.428466, 0.466583, 0.536802, 0.678892" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.059157, 0.0712629, 0.100661, 0.172221, 0.349973", \
            "0.0591375, 0.0712778, 0.100673, 0.172219, 0.349972", \
            "0.0591523, 0.0712872, 0.100687, 0.172271, 0.349976", \
            "0.0592099, 0.0713594, 0.100838, 0.172352, 0.35004", \
            "0.0671586, 0.0785966, 0.106275, 0.17529, 0.351059" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0021906, 0.00222824, 0.00229512, 0.00236667, 0.00241357", \
            "0.00217447, 0.00221262, 0.00227969, 0.00235198, 0.00239926", \
            "0.0021528, 0.00219062, 0.00225736, 0.00233026, 0.00237926", \
            "0.00212681, 0.00216058, 0.00222004, 0.00229076, 0.00234631", \
            "0.00214742, 0.00216758, 0.0022092, 0.00227007, 0.0023321" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00381356, 0.00388396, 0.00396741, 0.00406147, 0.00413557", \
            "0.0037964, 0.00386246, 0.00394757, 0.00404202, 0.00411642", \
            "0.00377835, 0.0038388, 0.00392047, 0.00401698, 0.0040903", \
            "0.0037644, 0.003811, 0.00388415, 0.00397598, 0.00405296", \
            "0.00381047, 0.00383284, 0.00388239, 0.00395895, 0.00403933" \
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
            "0.177492, 0.194735, 0.23173, 0.310428, 0.488611", \
            "0.184674, 0.201912, 0.238912, 0.317639, 0.495837", \
            "0.205208, 0.222443, 0.25941, 0.338133, 0.51638", \
            "0.258219, 0.275335, 0.312072, 0.390702, 0.569148", \
            "0.382948, 0.401578, 0.44002, 0.519485, 0.69808" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0481549, 0.062445, 0.100405, 0.199248, 0.444532", \
            "0.0481682, 0.0624565, 0.100416, 0.199249, 0.444533", \
            "0.0481673, 0.0624662, 0.100431, 0.19927, 0.444544", \
            "0.0482536, 0.0626005, 0.100574, 0.199346, 0.444593", \
            "0.0576916, 0.0709652, 0.10659, 0.201863, 0.445022" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.242104, 0.260716, 0.297725, 0.367157, 0.508495", \
            "0.247996, 0.266598, 0.30361, 0.373043, 0.514382", \
            "0.264356, 0.282988, 0.32006, 0.389606, 0.531068", \
            "0.30747, 0.326027, 0.362972, 0.432491, 0.574103", \
            "0.416484, 0.436098, 0.474478, 0.544893, 0.68699" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0594208, 0.0715225, 0.100871, 0.172334, 0.350017", \
            "0.0594272, 0.0715349, 0.10088, 0.172334, 0.350016", \
            "0.0594243, 0.0715429, 0.100895, 0.172392, 0.350029", \
            "0.0594624, 0.0716049, 0.101034, 0.172454, 0.350045", \
            "0.0675821, 0.0791545, 0.106798, 0.175501, 0.351135" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00167232, 0.00171092, 0.00178133, 0.00185592, 0.00189985", \
            "0.00164813, 0.0016875, 0.00175826, 0.00183395, 0.00187854", \
            "0.00160697, 0.00164562, 0.00171563, 0.00179189, 0.00183951", \
            "0.00154951, 0.00158352, 0.00164391, 0.0017163, 0.00177236", \
            "0.00154677, 0.00156673, 0.0016082, 0.00166915, 0.00173114" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00441309, 0.00451274, 0.0046115, 0.00472067, 0.00480706", \
            "0.00438812, 0.00448121, 0.0045817, 0.00469136, 0.0047781", \
            "0.00435251, 0.00443536, 0.00453158, 0.00464375, 0.0047297", \
            "0.00431778, 0.00437867, 0.00446532, 0.00457117, 0.00466085", \
            "0.00434868, 0.00437995, 0.00444224, 0.00453234, 0.0046258" \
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
            "0.238152, 0.255774, 0.292885, 0.371632, 0.550507", \
            "0.244577, 0.262128, 0.299233, 0.37798, 0.556833", \
            "0.265335, 0.282791, 0.319887, 0.398617, 0.577386", \
            "0.324612, 0.342001, 0.379082, 0.457865, 0.636456", \
            "0.435391, 0.452688, 0.489643, 0.568574, 0.74722" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0493051, 0.0635648, 0.101385, 0.19979, 0.444674", \
            "0.0493194, 0.0635798, 0.101388, 0.199793, 0.444675", \
            "0.0493177, 0.0635732, 0.101386, 0.199812, 0.444678", \
            "0.0493301, 0.0635864, 0.101398, 0.199814, 0.444693", \
            "0.0497171, 0.0638596, 0.101712, 0.200147, 0.444853" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.275664, 0.294021, 0.330506, 0.399228, 0.540108", \
            "0.283832, 0.302186, 0.338699, 0.407447, 0.548328", \
            "0.305889, 0.324225, 0.360738, 0.4295, 0.570379", \
            "0.363492, 0.38181, 0.418311, 0.487129, 0.628049", \
            "0.474356, 0.492696, 0.529237, 0.598172, 0.739271" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0594351, 0.071551, 0.100966, 0.17246, 0.350099", \
            "0.0594394, 0.0715578, 0.100965, 0.172457, 0.350099", \
            "0.0594309, 0.0715649, 0.100982, 0.172499, 0.350104", \
            "0.0594656, 0.0715808, 0.101002, 0.172477, 0.350186", \
            "0.0591826, 0.0715338, 0.101256, 0.172724, 0.350345" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00375973, 0.003805, 0.00387414, 0.00393493, 0.00397654", \
            "0.00368661, 0.0037292, 0.00379992, 0.00386166, 0.00390325", \
            "0.0035935, 0.00363299, 0.0036982, 0.00376267, 0.00380465", \
            "0.00354713, 0.0035805, 0.00363797, 0.00370261, 0.00375141", \
            "0.00372028, 0.00374309, 0.00378764, 0.00384632, 0.00389662" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.008, 0.024, 0.07, 0.2, 0.55");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00457713, 0.00467131, 0.00475261, 0.00482784, 0.00488231", \
            "0.00450673, 0.00459668, 0.00467994, 0.00475604, 0.00481062", \
            "0.00440596, 0.0044878, 0.00456628, 0.00464501, 0.00469943", \
            "0.00433589, 0.00439507, 0.0044649, 0.0045438, 0.0046063", \
            "0.00449673, 0.00452363, 0.00457695, 0.00464923, 0.00471598" \
          );
        }
      }
    }
  }
}
