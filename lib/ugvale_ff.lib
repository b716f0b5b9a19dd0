/* ugvale at ff_0p715V_125C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (ugvale_ff_0p715V_125C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by a straight ramp from rail to rail in the slew over 0.6. Internal energy is the supply energy less leakage and, on a rising output, the load charge.";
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
}
