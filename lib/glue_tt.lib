/* glue at tt_0p65V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (glue_tt_0p65V_25C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by the edge of params/characterise.toml [edge.glue], the rising output of ug_inv_1 into 4 x ug_inv_1 A at tt, mirrored for the other direction and scaled so that its 20% to 80% time is the index slew. Internal energy is the supply energy less leakage and, on a rising output, the load charge.";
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
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
    index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
    index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 12.7695;
    leakage_power () {
      value : 7.68385;
      when : "!A";
    }
    leakage_power () {
      value : 17.8551;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00291208;
      rise_capacitance : 0.00291232;
      fall_capacitance : 0.00291185;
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
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0813075, 0.0979774, 0.138491, 0.202558, 0.314246, 0.489526, 0.712514", \
            "0.106495, 0.123357, 0.164113, 0.228322, 0.340099, 0.515429, 0.738441", \
            "0.160982, 0.179463, 0.220851, 0.285182, 0.397065, 0.572464, 0.795517", \
            "0.236761, 0.268572, 0.321251, 0.389128, 0.500971, 0.676338, 0.899388", \
            "0.314606, 0.37062, 0.480806, 0.581852, 0.708007, 0.884786, 1.1076", \
            "0.429439, 0.500222, 0.65121, 0.849413, 1.07317, 1.29167, 1.52541", \
            "0.572795, 0.657014, 0.838289, 1.08215, 1.4352, 1.8148, 2.11524" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0521513, 0.0740633, 0.128829, 0.216452, 0.369797, 0.61077, 0.91746", \
            "0.0523995, 0.0740723, 0.128836, 0.216458, 0.369795, 0.610761, 0.917452", \
            "0.0637387, 0.0808092, 0.130929, 0.216635, 0.369795, 0.61076, 0.917449", \
            "0.11912, 0.131097, 0.159698, 0.228306, 0.37231, 0.610813, 0.91747", \
            "0.184862, 0.229396, 0.277496, 0.322056, 0.414508, 0.624503, 0.920183", \
            "0.23722, 0.303234, 0.441805, 0.555748, 0.642612, 0.76269, 0.983358", \
            "0.296281, 0.371808, 0.541317, 0.767176, 0.987486, 1.13072, 1.27703" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0863585, 0.10409, 0.147025, 0.214838, 0.332998, 0.518409, 0.754276", \
            "0.112542, 0.130566, 0.173866, 0.241882, 0.360175, 0.545664, 0.781568", \
            "0.170454, 0.189689, 0.233334, 0.30159, 0.420067, 0.60567, 0.841636", \
            "0.260458, 0.28859, 0.340556, 0.410837, 0.529327, 0.714953, 0.950968", \
            "0.360252, 0.423365, 0.526413, 0.620322, 0.748765, 0.934343, 1.17014", \
            "0.492063, 0.574459, 0.747784, 0.955004, 1.15309, 1.36911, 1.61047", \
            "0.65323, 0.752552, 0.964775, 1.24549, 1.62418, 1.95806, 2.24984" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0544785, 0.0774333, 0.134827, 0.226659, 0.387374, 0.639924, 0.961351", \
            "0.0545041, 0.0774499, 0.134833, 0.226672, 0.387372, 0.63992, 0.961348", \
            "0.0625765, 0.081974, 0.136064, 0.226701, 0.387395, 0.639937, 0.961344", \
            "0.115359, 0.123613, 0.156315, 0.234696, 0.388751, 0.639958, 0.961391", \
            "0.213449, 0.242416, 0.271524, 0.308438, 0.418947, 0.64891, 0.962457", \
            "0.287733, 0.363495, 0.493097, 0.561674, 0.623664, 0.749602, 1.00835", \
            "0.360218, 0.452437, 0.649313, 0.872454, 1.00792, 1.10582, 1.23684" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.00116565, 0.00117196, 0.00117693, 0.00117923, 0.00118049, 0.00118119, 0.00118175", \
            "0.00115113, 0.00116146, 0.00117097, 0.00117572, 0.00117848, 0.00117989, 0.0011807", \
            "0.00113135, 0.00114596, 0.00116168, 0.00117052, 0.00117594, 0.00117898, 0.00117869", \
            "0.0011087, 0.00112468, 0.001145, 0.00115866, 0.00116755, 0.00117234, 0.00117531", \
            "0.00108796, 0.00110246, 0.00112432, 0.00114213, 0.00115624, 0.00116486, 0.00116945", \
            "0.00107021, 0.00108228, 0.00110188, 0.00112063, 0.00113868, 0.00115205, 0.00116022", \
            "0.00105883, 0.00106897, 0.00108574, 0.00110282, 0.00112151, 0.00113774, 0.00114883" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "-3.65062e-05, -2.87306e-05, -2.2754e-05, -1.99323e-05, -1.84894e-05, -1.77437e-05, -1.736e-05", \
            "-5.5321e-05, -4.17189e-05, -3.00359e-05, -2.42904e-05, -2.09102e-05, -1.91037e-05, -1.82495e-05", \
            "-8.29497e-05, -6.52968e-05, -4.50131e-05, -3.30804e-05, -2.61638e-05, -2.23662e-05, -2.03366e-05", \
            "-0.000109382, -9.07363e-05, -6.55402e-05, -4.81451e-05, -3.55235e-05, -2.7852e-05, -2.4154e-05", \
            "-0.00013384, -0.000117354, -9.15853e-05, -6.96471e-05, -5.14846e-05, -3.89726e-05, -3.14843e-05", \
            "-0.000153722, -0.000140492, -0.00011826, -9.60759e-05, -7.3946e-05, -5.63511e-05, -4.50672e-05", \
            "-0.000166155, -0.000155444, -0.000136834, -0.000117331, -9.54233e-05, -7.51751e-05, -6.064e-05" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 22.5668;
    leakage_power () {
      value : 23.1802;
      when : "!A";
    }
    leakage_power () {
      value : 21.9534;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00250187;
      rise_capacitance : 0.00250205;
      fall_capacitance : 0.00250169;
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
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.307795, 0.328423, 0.374144, 0.441538, 0.555123, 0.73118, 0.954406", \
            "0.334345, 0.354944, 0.400622, 0.468121, 0.581911, 0.758092, 0.98134", \
            "0.39342, 0.413833, 0.459249, 0.526642, 0.640663, 0.817183, 1.04062", \
            "0.501964, 0.522148, 0.567227, 0.634506, 0.748696, 0.925621, 1.14939", \
            "0.713606, 0.734025, 0.779285, 0.846429, 0.960552, 1.13765, 1.36174", \
            "1.06493, 1.08883, 1.13717, 1.20497, 1.318, 1.49381, 1.71698", \
            "1.3762, 1.41119, 1.47682, 1.55655, 1.67432, 1.84856, 2.06859" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0862082, 0.106431, 0.158557, 0.244202, 0.396306, 0.636724, 0.943183", \
            "0.0862221, 0.106459, 0.158574, 0.244205, 0.396306, 0.636724, 0.943185", \
            "0.0862832, 0.106527, 0.158636, 0.24427, 0.396319, 0.636731, 0.94319", \
            "0.0864758, 0.106744, 0.158797, 0.244322, 0.396346, 0.636795, 0.943191", \
            "0.0912847, 0.110528, 0.160991, 0.245287, 0.396627, 0.636777, 0.943244", \
            "0.132663, 0.145613, 0.185167, 0.259957, 0.40391, 0.639901, 0.944722", \
            "0.215706, 0.231506, 0.268001, 0.328565, 0.450889, 0.667309, 0.960498" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.303016, 0.32522, 0.374193, 0.445837, 0.566214, 0.752652, 0.988939", \
            "0.328435, 0.35056, 0.3995, 0.471291, 0.591866, 0.778392, 1.01467", \
            "0.384659, 0.406558, 0.455285, 0.527169, 0.648108, 0.834959, 1.0714", \
            "0.487329, 0.508997, 0.557429, 0.629338, 0.750692, 0.93804, 1.17483", \
            "0.680722, 0.702827, 0.751823, 0.824027, 0.945486, 1.13313, 1.37014", \
            "0.960196, 0.98706, 1.04125, 1.11547, 1.23681, 1.42332, 1.65917", \
            "1.19849, 1.23016, 1.29206, 1.37239, 1.49792, 1.68726, 1.92412" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0926323, 0.114726, 0.170512, 0.260928, 0.420635, 0.672703, 0.993926", \
            "0.0926332, 0.114732, 0.170512, 0.260925, 0.420636, 0.672704, 0.993928", \
            "0.0926736, 0.1148, 0.170592, 0.260974, 0.420644, 0.672704, 0.993935", \
            "0.0929143, 0.115031, 0.170724, 0.26101, 0.420665, 0.672742, 0.993942", \
            "0.0987931, 0.119831, 0.173757, 0.262562, 0.4212, 0.672851, 0.993963", \
            "0.148426, 0.163912, 0.207202, 0.285237, 0.434077, 0.679061, 0.996957", \
            "0.1885, 0.205776, 0.249958, 0.325999, 0.470297, 0.707514, 1.0179" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.00122842, 0.00125149, 0.00128508, 0.00130817, 0.00131946, 0.00132122, 0.00131965", \
            "0.00121879, 0.00124166, 0.00127442, 0.00129893, 0.00131322, 0.00131673, 0.00131536", \
            "0.00119839, 0.00121787, 0.00124681, 0.00127102, 0.00128936, 0.00129801, 0.00129963", \
            "0.0011641, 0.00117966, 0.00120338, 0.00122579, 0.00124867, 0.00126622, 0.0012731", \
            "0.00111623, 0.00113033, 0.00115307, 0.00117588, 0.00120004, 0.0012213, 0.00123188", \
            "0.00107991, 0.00109382, 0.00111609, 0.00113815, 0.00116147, 0.00118286, 0.00119682", \
            "0.00105728, 0.00107059, 0.00109177, 0.00111278, 0.00113472, 0.00115481, 0.00116923" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.00224171, 0.00226841, 0.00230529, 0.00232795, 0.00233839, 0.00234066, 0.00234034", \
            "0.00223448, 0.00225958, 0.002296, 0.00232077, 0.00233381, 0.00233715, 0.00233659", \
            "0.00221852, 0.0022404, 0.00227289, 0.00229886, 0.00231723, 0.00232528, 0.00232483", \
            "0.002184, 0.00220187, 0.00222948, 0.00225559, 0.00227908, 0.00229285, 0.00229941", \
            "0.00214006, 0.00215674, 0.00218457, 0.00221212, 0.0022399, 0.00226022, 0.00227104", \
            "0.00210903, 0.00212514, 0.00215156, 0.00217779, 0.0022052, 0.00222784, 0.00224131", \
            "0.00208806, 0.00210332, 0.00212814, 0.00215277, 0.00217899, 0.00220208, 0.00221789" \
          );
        }
      }
    }
  }
}
