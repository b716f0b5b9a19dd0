/* glue at tt_0p65V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (glue_tt_0p65V_25C) {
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
      capacitance : 0.00291872;
      rise_capacitance : 0.00291635;
      fall_capacitance : 0.00292108;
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
            "0.0719301, 0.0887244, 0.129366, 0.193504, 0.305234, 0.480536, 0.703557", \
            "0.0855482, 0.102578, 0.14357, 0.207929, 0.319804, 0.495189, 0.718231", \
            "0.116713, 0.133865, 0.17518, 0.239794, 0.351904, 0.527444, 0.750551", \
            "0.175088, 0.192025, 0.233342, 0.298233, 0.410536, 0.586161, 0.809428", \
            "0.281947, 0.306354, 0.351122, 0.415855, 0.52832, 0.704168, 0.927307", \
            "0.453089, 0.494892, 0.569935, 0.652304, 0.765006, 0.940803, 1.16419", \
            "0.661413, 0.72664, 0.842564, 0.968215, 1.11877, 1.29695, 1.51999" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0521509, 0.0740612, 0.128829, 0.216452, 0.369797, 0.61077, 0.91746", \
            "0.052179, 0.0740885, 0.128836, 0.216458, 0.369796, 0.610762, 0.917453", \
            "0.0521923, 0.0740912, 0.128851, 0.216484, 0.369795, 0.61076, 0.917448", \
            "0.0566435, 0.0755866, 0.128832, 0.216489, 0.36984, 0.610804, 0.917471", \
            "0.0895646, 0.10171, 0.140845, 0.21838, 0.369818, 0.610785, 0.917491", \
            "0.158143, 0.176565, 0.21037, 0.261744, 0.384059, 0.610917, 0.917476", \
            "0.254193, 0.279941, 0.326882, 0.379279, 0.463033, 0.646378, 0.92342" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0762166, 0.0940734, 0.137163, 0.205061, 0.323273, 0.508712, 0.744593", \
            "0.0899492, 0.108124, 0.151679, 0.219872, 0.338279, 0.523833, 0.759769", \
            "0.121779, 0.140099, 0.184078, 0.252619, 0.371351, 0.557116, 0.793169", \
            "0.181783, 0.199859, 0.243888, 0.312786, 0.431808, 0.617719, 0.853938", \
            "0.297245, 0.32067, 0.365345, 0.434106, 0.553371, 0.739592, 0.975793", \
            "0.487129, 0.528088, 0.600725, 0.679254, 0.797886, 0.98409, 1.22056", \
            "0.723401, 0.787939, 0.90176, 1.02356, 1.16719, 1.35232, 1.58844" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0544727, 0.0774325, 0.134827, 0.22666, 0.387374, 0.639924, 0.961351", \
            "0.0544839, 0.0774525, 0.13484, 0.226665, 0.38737, 0.639919, 0.961349", \
            "0.054497, 0.0774473, 0.134854, 0.226701, 0.387398, 0.639924, 0.961347", \
            "0.056892, 0.0777406, 0.134858, 0.226688, 0.387395, 0.639992, 0.961363", \
            "0.0863947, 0.0988211, 0.142215, 0.226899, 0.387428, 0.640021, 0.961462", \
            "0.158677, 0.174526, 0.203067, 0.260153, 0.394585, 0.640025, 0.961483", \
            "0.260925, 0.28383, 0.324242, 0.367747, 0.459087, 0.661071, 0.962181" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.00115923, 0.00116774, 0.00117607, 0.0011782, 0.00118127, 0.00118236, 0.00118285", \
            "0.00114116, 0.00115293, 0.00116703, 0.00117254, 0.00117653, 0.00117995, 0.00118103", \
            "0.00111597, 0.00113202, 0.00115076, 0.0011618, 0.00117035, 0.00117488, 0.00117719", \
            "0.00109443, 0.00110959, 0.00113159, 0.00114851, 0.00115904, 0.00116487, 0.00116926", \
            "0.00107557, 0.00108858, 0.0011089, 0.00112817, 0.00114441, 0.0011559, 0.00115964", \
            "0.00106027, 0.00107079, 0.00108776, 0.00110512, 0.00112393, 0.00113919, 0.00114898", \
            "0.0010507, 0.00105922, 0.00107369, 0.00108873, 0.0011054, 0.00112195, 0.00113428" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "-4.6405e-05, -3.61926e-05, -2.73934e-05, -2.3068e-05, -2.07231e-05, -1.94898e-05, -1.88736e-05", \
            "-7.03601e-05, -5.42707e-05, -3.83219e-05, -2.97741e-05, -2.45864e-05, -2.17427e-05, -2.03635e-05", \
            "-0.000100392, -8.17696e-05, -5.82004e-05, -4.326e-05, -3.25855e-05, -2.67712e-05, -2.36595e-05", \
            "-0.000126229, -0.000108828, -8.26662e-05, -6.18095e-05, -4.55853e-05, -3.51235e-05, -2.95399e-05", \
            "-0.000148054, -0.000133713, -0.000109961, -8.72232e-05, -6.59091e-05, -4.99697e-05, -4.01502e-05", \
            "-0.000165021, -0.000153833, -0.000134627, -0.000114387, -9.24725e-05, -7.19448e-05, -5.7886e-05", \
            "-0.000174845, -0.000166133, -0.000150527, -0.000133728, -0.000113772, -9.34201e-05, -7.71285e-05" \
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
      capacitance : 0.00250679;
      rise_capacitance : 0.00250492;
      fall_capacitance : 0.00250866;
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
            "0.297701, 0.318344, 0.364039, 0.431356, 0.54487, 0.720929, 0.944177", \
            "0.311813, 0.332407, 0.378151, 0.445606, 0.559256, 0.735356, 0.958586", \
            "0.343741, 0.364323, 0.409993, 0.477389, 0.591198, 0.767431, 0.990698", \
            "0.403095, 0.423553, 0.468999, 0.536311, 0.65015, 0.826469, 1.0499", \
            "0.523909, 0.544154, 0.589278, 0.656493, 0.770485, 0.947161, 1.17069", \
            "0.769298, 0.78944, 0.834424, 0.901554, 1.01563, 1.19257, 1.41647", \
            "1.12118, 1.14223, 1.18777, 1.25431, 1.36778, 1.54453, 1.76861" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0862108, 0.106434, 0.158557, 0.244204, 0.396305, 0.636723, 0.943183", \
            "0.0862036, 0.106448, 0.158555, 0.244204, 0.396307, 0.636723, 0.943181", \
            "0.0862206, 0.106445, 0.158602, 0.244211, 0.396331, 0.636741, 0.943192", \
            "0.0862521, 0.106488, 0.158622, 0.244255, 0.396368, 0.636743, 0.943227", \
            "0.0863909, 0.106638, 0.158746, 0.244302, 0.396368, 0.636822, 0.943248", \
            "0.0868944, 0.107003, 0.15895, 0.244414, 0.396408, 0.636773, 0.943369", \
            "0.100199, 0.117558, 0.164874, 0.246918, 0.39692, 0.63681, 0.943239" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.29375, 0.315955, 0.364887, 0.436466, 0.556809, 0.743262, 0.979594", \
            "0.307695, 0.329852, 0.378862, 0.450576, 0.571027, 0.75749, 0.993756", \
            "0.33898, 0.361107, 0.410133, 0.48192, 0.602556, 0.789115, 1.02537", \
            "0.396715, 0.418683, 0.467444, 0.539243, 0.660032, 0.846726, 1.08318", \
            "0.513562, 0.53529, 0.583721, 0.655498, 0.776597, 0.96375, 1.20029", \
            "0.748482, 0.770171, 0.81857, 0.890376, 1.01169, 1.19929, 1.43634", \
            "1.07015, 1.09322, 1.1431, 1.21525, 1.33584, 1.52308, 1.76028" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0926325, 0.114726, 0.170512, 0.26093, 0.420637, 0.672703, 0.993927", \
            "0.0926253, 0.114712, 0.170504, 0.260922, 0.420638, 0.672705, 0.993927", \
            "0.0926313, 0.114729, 0.170532, 0.260949, 0.420637, 0.67271, 0.993933", \
            "0.0926493, 0.114769, 0.170571, 0.260945, 0.420665, 0.672727, 0.993948", \
            "0.0927967, 0.114902, 0.170665, 0.260985, 0.420651, 0.672759, 0.994017", \
            "0.0935609, 0.115498, 0.170982, 0.261115, 0.420694, 0.672744, 0.993966", \
            "0.109655, 0.129294, 0.180197, 0.266123, 0.422541, 0.672976, 0.994076" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.00122301, 0.00124618, 0.00127943, 0.00130131, 0.0013116, 0.00131329, 0.00131205", \
            "0.00121024, 0.00123348, 0.00126732, 0.00129098, 0.00130315, 0.00130543, 0.00130379", \
            "0.00118954, 0.0012119, 0.00124455, 0.00126853, 0.0012839, 0.00128826, 0.00128734", \
            "0.00116445, 0.00118489, 0.00121367, 0.00123632, 0.00125302, 0.0012609, 0.00126251", \
            "0.00112936, 0.00114611, 0.00117045, 0.00119152, 0.00121025, 0.00122286, 0.00122857", \
            "0.00108844, 0.00110323, 0.0011255, 0.00114617, 0.00116636, 0.00118528, 0.00119489", \
            "0.00105958, 0.00107322, 0.00109387, 0.00111311, 0.00113254, 0.00114977, 0.00116087" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.045, 0.1, 0.2, 0.4, 0.8, 1.4");
          index_2 ("0.0005, 0.0015, 0.004, 0.008, 0.015, 0.026, 0.04");
          values ( \
            "0.0022394, 0.00226611, 0.00230366, 0.00232407, 0.00233529, 0.00233771, 0.00233752", \
            "0.00223077, 0.00225559, 0.00229446, 0.00231678, 0.00232811, 0.00233186, 0.00233101", \
            "0.00221386, 0.00223945, 0.00227621, 0.00230104, 0.00231634, 0.0023203, 0.00231951", \
            "0.00219266, 0.00221574, 0.00224873, 0.00227415, 0.00228994, 0.0022964, 0.00229796", \
            "0.00215865, 0.00217805, 0.00220623, 0.00223111, 0.0022513, 0.0022643, 0.00226839", \
            "0.00211833, 0.00213523, 0.00216107, 0.00218495, 0.0022081, 0.00222526, 0.00223744", \
            "0.00208947, 0.00210463, 0.00212846, 0.00215129, 0.00217437, 0.00219453, 0.00220825" \
          );
        }
      }
    }
  }
}
