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
      capacitance : 0.00365842;
      rise_capacitance : 0.00365843;
      fall_capacitance : 0.00365842;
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
            "0.0979572, 0.131083, 0.21494, 0.421225, 0.914586", \
            "0.118663, 0.152568, 0.237418, 0.444369, 0.938024", \
            "0.186723, 0.220434, 0.306127, 0.514088, 1.00846", \
            "0.365421, 0.407886, 0.493363, 0.701849, 1.19704", \
            "0.736933, 0.831733, 0.994911, 1.23533, 1.73003" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0680259, 0.110341, 0.223161, 0.505196, 1.18207", \
            "0.0680712, 0.110355, 0.223155, 0.505178, 1.18206", \
            "0.068087, 0.11037, 0.223153, 0.505176, 1.18202", \
            "0.108006, 0.133476, 0.227139, 0.505144, 1.18205", \
            "0.255296, 0.296006, 0.368058, 0.553025, 1.18206" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0790127, 0.104472, 0.169044, 0.328035, 0.708341", \
            "0.101068, 0.127251, 0.192609, 0.352088, 0.732621", \
            "0.171857, 0.198037, 0.26424, 0.424488, 0.805511", \
            "0.350914, 0.389097, 0.458321, 0.619068, 1.00062", \
            "0.724558, 0.812701, 0.961507, 1.17118, 1.55176" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0521709, 0.0845374, 0.170832, 0.386606, 0.904454", \
            "0.0521925, 0.0845569, 0.170859, 0.386613, 0.904447", \
            "0.0525453, 0.0845636, 0.170854, 0.386635, 0.904465", \
            "0.099122, 0.115991, 0.179662, 0.386662, 0.90453", \
            "0.249643, 0.281808, 0.336715, 0.454867, 0.906478" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0013349, 0.00135299, 0.00136373, 0.00136977, 0.00137174", \
            "0.00129731, 0.00132621, 0.00134898, 0.00136151, 0.00136712", \
            "0.00125316, 0.00128333, 0.00131873, 0.00134468, 0.00135731", \
            "0.00121896, 0.00124242, 0.00127672, 0.00131373, 0.00133956", \
            "0.00119376, 0.00121075, 0.00123681, 0.00127056, 0.00130705" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000119108, -0.000101917, -9.21541e-05, -8.79115e-05, -8.62488e-05", \
            "-0.000159142, -0.000128598, -0.000105258, -9.36449e-05, -8.85598e-05", \
            "-0.000209416, -0.000175337, -0.000136582, -0.000109248, -9.55963e-05", \
            "-0.000249476, -0.000222892, -0.000183008, -0.000141396, -0.000112466", \
            "-0.000277273, -0.000259327, -0.00022962, -0.00018942, -0.000147301" \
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
      capacitance : 0.00438803;
      rise_capacitance : 0.0043878;
      fall_capacitance : 0.00438826;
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
            "0.270221, 0.305442, 0.392091, 0.598421, 1.08874", \
            "0.292336, 0.327486, 0.414213, 0.62135, 1.11204", \
            "0.361896, 0.396756, 0.482875, 0.690414, 1.18249", \
            "0.553662, 0.587915, 0.673495, 0.881526, 1.37558", \
            "1.0688, 1.10476, 1.19119, 1.39844, 1.89302" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0794292, 0.120187, 0.231468, 0.512906, 1.18962", \
            "0.0794881, 0.120181, 0.23147, 0.512897, 1.18961", \
            "0.0795073, 0.120226, 0.231457, 0.5129, 1.18959", \
            "0.0798157, 0.120429, 0.23153, 0.512897, 1.18946", \
            "0.0932792, 0.130057, 0.235679, 0.513554, 1.18945" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.315348, 0.34637, 0.416383, 0.576399, 0.955289", \
            "0.335959, 0.366914, 0.437146, 0.597632, 0.976484", \
            "0.402457, 0.433215, 0.503297, 0.664389, 1.04367", \
            "0.588053, 0.61833, 0.688065, 0.850049, 1.23063", \
            "1.09633, 1.12927, 1.20168, 1.364, 1.74581" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0785881, 0.109281, 0.192308, 0.40529, 0.922301", \
            "0.0786312, 0.109308, 0.192298, 0.405279, 0.922293", \
            "0.078665, 0.109368, 0.192362, 0.405285, 0.92231", \
            "0.0790812, 0.109776, 0.192584, 0.405328, 0.922287", \
            "0.0935578, 0.121873, 0.199315, 0.406835, 0.922329" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000994669, 0.00102114, 0.00105365, 0.0010536, 0.00101895", \
            "0.000956818, 0.00098292, 0.00101691, 0.00102611, 0.000995617", \
            "0.000891944, 0.000914035, 0.000940721, 0.000956616, 0.000942702", \
            "0.0008014, 0.000816796, 0.000837958, 0.000859299, 0.00087522", \
            "0.000716567, 0.000729084, 0.000747944, 0.000769306, 0.000787697" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00284999, 0.00287966, 0.00290722, 0.00289727, 0.00286484", \
            "0.00281202, 0.00284059, 0.00287111, 0.00286634, 0.00283359", \
            "0.00275252, 0.00277797, 0.00280618, 0.00281215, 0.00278472", \
            "0.00267812, 0.00269577, 0.00271908, 0.00273603, 0.00273027", \
            "0.00259761, 0.00261269, 0.00263416, 0.00265723, 0.00267272" \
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
      capacitance : 0.00354281;
      rise_capacitance : 0.00353623;
      fall_capacitance : 0.00354938;
      max_transition : 1.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "0.771271, 0.671334, -0.136418", \
            "0.863881, 0.765483, -0.0422428", \
            "1.57579, 1.4774, 0.669749" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "1.07223, 0.960469, 0.347158", \
            "1.16092, 1.04917, 0.433942", \
            "1.86686, 1.75514, 1.14397" \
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
            "0.155916, 0.245755, 0.957844", \
            "0.0706398, 0.160464, 0.868622", \
            "-0.670512, -0.586774, 0.146517" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "-0.454153, -0.368061, 0.129619", \
            "-0.542417, -0.457872, 0.0420594", \
            "-1.24531, -1.16076, -0.656313" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00509176, 0.00508283, 0.00502458, 0.00494308, 0.00489992" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.0072658, 0.00724169, 0.00719103, 0.00714865, 0.00709745" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.000462886, 0.000461801, 0.000408675, 0.000303115, 0.000286937" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00195825, 0.00197726, 0.00193216, 0.0018819, 0.00187089" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00434037;
      rise_capacitance : 0.00434232;
      fall_capacitance : 0.00433842;
      max_transition : 1.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.18, 1.4");
          values ( \
            "0.886745, 0.877523, 2.11464" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.18, 1.4");
          values ( \
            "1.41818, 1.40895, 2.07182" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00403021, 0.00399404, 0.00395353, 0.00386569, 0.00375681" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00591391, 0.00589126, 0.0058625, 0.00579355, 0.00567979" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00709344;
      rise_capacitance : 0.00662818;
      fall_capacitance : 0.00755869;
      max_transition : 1.4;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.18, 1.4");
          index_2 ("0.02, 0.18, 1.4");
          values ( \
            "-0.153328, -0.256296, -1.07945", \
            "-0.081003, -0.185508, -1.00415", \
            "0.523633, 0.420664, -0.402521" \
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
            "0.646973, 0.739746, 1.47461", \
            "0.554199, 0.646973, 1.38428", \
            "-0.0244141, 0.0683594, 0.812988" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.02, 0.18, 1.4");
          values ( \
            "0.914261, 1.10259, 2.60637" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "-0.000682661, -0.000726538, -0.000766531, -0.000796441, -0.000821423" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          values ( \
            "0.00196776, 0.00198352, 0.00196639, 0.00196218, 0.00194373" \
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
            "1.3421, 1.38322, 1.48166, 1.70251, 2.20433", \
            "1.36291, 1.40403, 1.50246, 1.72327, 2.22507", \
            "1.43495, 1.47585, 1.57423, 1.79527, 2.29702", \
            "1.62793, 1.66904, 1.76746, 1.98826, 2.49003", \
            "2.17683, 2.21794, 2.31638, 2.53726, 3.03906" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.241592, 0.282042, 0.39036, 0.663275, 1.32896", \
            "0.241291, 0.282284, 0.390689, 0.663275, 1.32903", \
            "0.240549, 0.280869, 0.390483, 0.66347, 1.32877", \
            "0.241241, 0.282491, 0.390892, 0.663407, 1.32914", \
            "0.241277, 0.282685, 0.391097, 0.663607, 1.32931" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.02205, 1.06069, 1.14962, 1.33619, 1.73303", \
            "1.04324, 1.08185, 1.17084, 1.35743, 1.75428", \
            "1.11583, 1.15458, 1.24363, 1.43012, 1.82699", \
            "1.31105, 1.34971, 1.43872, 1.62535, 2.02229", \
            "1.86417, 1.90298, 1.99214, 2.17897, 2.5764" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.234643, 0.268621, 0.355327, 0.561391, 1.06036", \
            "0.234802, 0.268905, 0.355404, 0.561388, 1.06041", \
            "0.235519, 0.269291, 0.354383, 0.560957, 1.06057", \
            "0.235106, 0.269182, 0.355706, 0.561597, 1.06044", \
            "0.236498, 0.270408, 0.356846, 0.562307, 1.06065" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00353179, 0.00352828, 0.00361466, 0.00368448, 0.00372962", \
            "0.00354358, 0.00357852, 0.00361194, 0.00366961, 0.00370161", \
            "0.00354869, 0.00356971, 0.0036037, 0.00365212, 0.00369519", \
            "0.00353138, 0.00355366, 0.00359562, 0.00363552, 0.00368385", \
            "0.00351318, 0.00353514, 0.00357754, 0.00362703, 0.00367664" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00302042, 0.00296658, 0.0030761, 0.00310153, 0.00313801", \
            "0.00300696, 0.00299562, 0.00304839, 0.00314234, 0.00316572", \
            "0.00297777, 0.00302051, 0.00307815, 0.00313288, 0.00316969", \
            "0.0029858, 0.00300139, 0.00305764, 0.00311677, 0.00316213", \
            "0.00294471, 0.00296741, 0.00302464, 0.00308085, 0.00312019" \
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
            "1.20845, 1.25275, 1.35137, 1.54019, 1.93104", \
            "1.22772, 1.272, 1.37059, 1.55953, 1.95027", \
            "1.29645, 1.34068, 1.43924, 1.62839, 2.01918", \
            "1.48276, 1.52691, 1.62527, 1.81433, 2.20534", \
            "2.01203, 2.05594, 2.15377, 2.34208, 2.73308" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.273826, 0.305181, 0.379037, 0.557396, 1.03456", \
            "0.273792, 0.30548, 0.379127, 0.556969, 1.03439", \
            "0.273899, 0.305772, 0.378846, 0.557173, 1.03404", \
            "0.273616, 0.305931, 0.37924, 0.556419, 1.03417", \
            "0.273805, 0.30564, 0.378906, 0.557155, 1.03384" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00535633, 0.00536192, 0.00545716, 0.00553101, 0.00559716", \
            "0.00531146, 0.00537036, 0.00541148, 0.00549379, 0.0055616", \
            "0.00531177, 0.00533899, 0.00538281, 0.00546265, 0.00553121", \
            "0.00526815, 0.00529316, 0.00534107, 0.00541184, 0.00548683", \
            "0.00519882, 0.00521856, 0.00526017, 0.00532321, 0.00539583" \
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
      capacitance : 0.00393155;
      rise_capacitance : 0.00401031;
      fall_capacitance : 0.00385278;
      max_transition : 1.4;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00388334;
      rise_capacitance : 0.00396285;
      fall_capacitance : 0.00380383;
      max_transition : 1.4;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0082493;
      rise_capacitance : 0.00824911;
      fall_capacitance : 0.00824949;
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
            "0.518837, 0.560742, 0.655179, 0.869068, 1.36676", \
            "0.543561, 0.585427, 0.679828, 0.893786, 1.39153", \
            "0.615447, 0.657334, 0.751749, 0.965646, 1.46347", \
            "0.797122, 0.838949, 0.933187, 1.14714, 1.64518", \
            "1.29838, 1.33995, 1.43385, 1.64789, 2.14671" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.116704, 0.156222, 0.263712, 0.540898, 1.21623", \
            "0.116695, 0.156248, 0.263733, 0.540897, 1.21623", \
            "0.116709, 0.156254, 0.263751, 0.540933, 1.21626", \
            "0.116766, 0.15628, 0.263806, 0.540955, 1.21634", \
            "0.117522, 0.156977, 0.264267, 0.541118, 1.21637" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.663075, 0.706988, 0.796902, 0.977602, 1.37087", \
            "0.685385, 0.729294, 0.819035, 0.999747, 1.39298", \
            "0.754205, 0.798039, 0.887873, 1.06866, 1.46198", \
            "0.927877, 0.971771, 1.06177, 1.24294, 1.63688", \
            "1.4048, 1.44832, 1.5379, 1.71917, 2.11399" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.141397, 0.173839, 0.256709, 0.463558, 0.973685", \
            "0.141388, 0.173853, 0.256727, 0.46356, 0.973684", \
            "0.141377, 0.173854, 0.256736, 0.463595, 0.97368", \
            "0.141413, 0.173896, 0.256822, 0.463592, 0.973772", \
            "0.14216, 0.174701, 0.257583, 0.464007, 0.97392" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00194936, 0.00198752, 0.00203792, 0.00208321, 0.00210957", \
            "0.00193825, 0.0019768, 0.00202773, 0.00207401, 0.002101", \
            "0.00192342, 0.00196189, 0.00201284, 0.00205996, 0.0020889", \
            "0.00190363, 0.00194159, 0.00199111, 0.00203837, 0.00206899", \
            "0.00186512, 0.00189857, 0.00194376, 0.00199281, 0.00203398" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00328018, 0.00341347, 0.00349231, 0.0035672, 0.00361963", \
            "0.00327152, 0.00340167, 0.00347986, 0.00355399, 0.00360673", \
            "0.00326545, 0.00338511, 0.0034636, 0.00353966, 0.00359111", \
            "0.00327088, 0.00336323, 0.00343997, 0.00351478, 0.00357227", \
            "0.0032697, 0.00332574, 0.00339539, 0.00347087, 0.00353644" \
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
            "0.506821, 0.54845, 0.642802, 0.857037, 1.35469", \
            "0.529956, 0.571564, 0.665842, 0.880183, 1.37794", \
            "0.601823, 0.643441, 0.737697, 0.951977, 1.44996", \
            "0.787627, 0.829137, 0.923153, 1.13734, 1.63567", \
            "1.29764, 1.33877, 1.43222, 1.64625, 2.1453" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.114324, 0.154108, 0.262266, 0.540321, 1.21608", \
            "0.114337, 0.154121, 0.262278, 0.540325, 1.21608", \
            "0.11433, 0.154123, 0.262296, 0.540349, 1.21611", \
            "0.114365, 0.15416, 0.262342, 0.540351, 1.21616", \
            "0.115228, 0.154883, 0.26278, 0.540542, 1.21623" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.705079, 0.749195, 0.839443, 1.02058, 1.41399", \
            "0.726681, 0.770756, 0.860968, 1.04214, 1.43554", \
            "0.792661, 0.836766, 0.927068, 1.10837, 1.50192", \
            "0.961786, 1.0059, 1.09619, 1.27772, 1.67184", \
            "1.43308, 1.47681, 1.56662, 1.74807, 2.14304" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.142245, 0.174622, 0.257267, 0.463802, 0.973767", \
            "0.142246, 0.174626, 0.25727, 0.46379, 0.973766", \
            "0.142237, 0.174633, 0.257299, 0.463825, 0.973774", \
            "0.142272, 0.174668, 0.257348, 0.46388, 0.973827", \
            "0.142846, 0.175331, 0.258052, 0.464261, 0.973966" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00145965, 0.00149726, 0.00155027, 0.00159968, 0.00162428", \
            "0.00144488, 0.0014831, 0.00153665, 0.00158743, 0.00161325", \
            "0.00141978, 0.00145779, 0.00151097, 0.00156296, 0.00159283", \
            "0.00138165, 0.00141908, 0.00146951, 0.00152, 0.00155212", \
            "0.00132199, 0.00135475, 0.00139954, 0.00144972, 0.00149324" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00372536, 0.00396122, 0.00405686, 0.00414657, 0.00420954", \
            "0.0037155, 0.00394399, 0.00403911, 0.00412845, 0.00419213", \
            "0.0037119, 0.00391405, 0.00400962, 0.00410149, 0.00416509", \
            "0.0037309, 0.00387342, 0.00396681, 0.00405747, 0.00412743", \
            "0.00374247, 0.00381652, 0.00390236, 0.0039933, 0.00407219" \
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
            "0.721158, 0.766814, 0.860793, 1.07373, 1.57136", \
            "0.748055, 0.792257, 0.886262, 1.09933, 1.59681", \
            "0.822331, 0.864799, 0.958817, 1.17198, 1.66936", \
            "1.01358, 1.05539, 1.14947, 1.36289, 1.86015", \
            "1.53403, 1.57574, 1.66979, 1.8836, 2.38163" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.116762, 0.156319, 0.263843, 0.540954, 1.21624", \
            "0.116734, 0.156329, 0.263833, 0.540951, 1.21624", \
            "0.116749, 0.156322, 0.263828, 0.540969, 1.21625", \
            "0.116785, 0.156307, 0.263838, 0.540988, 1.21632", \
            "0.11685, 0.156437, 0.263874, 0.541008, 1.2163" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.846258, 0.889699, 0.978608, 1.15779, 1.54951", \
            "0.875015, 0.918432, 1.00743, 1.18681, 1.57856", \
            "0.948489, 0.991845, 1.0808, 1.26009, 1.65181", \
            "1.1353, 1.17862, 1.26751, 1.44689, 1.83877", \
            "1.64844, 1.69173, 1.78055, 1.95999, 2.3521" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.142253, 0.174642, 0.257355, 0.46391, 0.973796", \
            "0.142252, 0.174643, 0.257342, 0.463886, 0.973791", \
            "0.142249, 0.174642, 0.257355, 0.463907, 0.97381", \
            "0.142268, 0.174656, 0.257392, 0.463894, 0.973861", \
            "0.142326, 0.174747, 0.257448, 0.463943, 0.973836" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00335306, 0.003405, 0.00345607, 0.00349559, 0.0035155", \
            "0.0033376, 0.0033833, 0.00343486, 0.00347575, 0.00349569", \
            "0.00329285, 0.00333126, 0.00338083, 0.00342378, 0.0034454", \
            "0.00321831, 0.00325371, 0.00330063, 0.00334423, 0.00337264", \
            "0.00312705, 0.00316187, 0.00320769, 0.00325429, 0.00329079" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.4");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00375778, 0.00419327, 0.00428074, 0.00433809, 0.0043689", \
            "0.00372258, 0.00416731, 0.00425618, 0.00431478, 0.00434596", \
            "0.00368461, 0.0040987, 0.00418536, 0.00424539, 0.00427661", \
            "0.00369002, 0.00399184, 0.00407019, 0.00413082, 0.00416965", \
            "0.00375905, 0.00386807, 0.00393814, 0.0040025, 0.00405005" \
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
