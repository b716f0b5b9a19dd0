/* glue at typ_1p2V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (glue_typ_1p2V_25C) {
  comment : "Delays at 50% of the supply, slews from 20% to 80%, each input driven by the edge of params/characterise.toml [edge.glue_typ], the rising output of ug_inv_1 into 4 x ug_inv_1 A at typ, mirrored for the other direction and scaled so that its 20% to 80% time is the index slew. Internal energy is the supply energy less leakage and, on a rising output, the load charge.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  operating_conditions (typ_1p2V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 37.4813;
      when : "!A";
    }
    leakage_power () {
      value : 78.5143;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00309388;
      rise_capacitance : 0.00309386;
      fall_capacitance : 0.00309389;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231808, 0.0862865, 0.129299, 0.200355, 0.319277, 0.517447, 0.847707", \
            "0.0454378, 0.136903, 0.180625, 0.251793, 0.370782, 0.568996, 0.899293", \
            "0.0523837, 0.181711, 0.229895, 0.302877, 0.42197, 0.620199, 0.950497", \
            "0.0622449, 0.25417, 0.316541, 0.399895, 0.524294, 0.72309, 1.05341", \
            "0.0755904, 0.340505, 0.448837, 0.564573, 0.712992, 0.926403, 1.25969", \
            "0.0915664, 0.410433, 0.580068, 0.797609, 1.02133, 1.28906, 1.659", \
            "0.107441, 0.499633, 0.699809, 0.996004, 1.4147, 1.8573, 2.35035" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131558, 0.10094, 0.163277, 0.266376, 0.439018, 0.726751, 1.2063", \
            "0.0402231, 0.107865, 0.166105, 0.26694, 0.439036, 0.726749, 1.20628", \
            "0.050694, 0.127784, 0.178543, 0.273037, 0.440631, 0.726792, 1.20631", \
            "0.0634426, 0.190078, 0.224378, 0.302593, 0.456023, 0.731804, 1.20658", \
            "0.0848277, 0.304145, 0.352889, 0.408684, 0.525831, 0.770972, 1.2222", \
            "0.122047, 0.42657, 0.556545, 0.660218, 0.763229, 0.934213, 1.31995", \
            "0.184169, 0.537359, 0.738245, 1.00871, 1.23834, 1.43892, 1.69925" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0217126, 0.0721494, 0.106373, 0.162923, 0.257578, 0.415315, 0.678198", \
            "0.0454166, 0.124687, 0.160113, 0.216729, 0.311391, 0.469133, 0.732021", \
            "0.0535057, 0.17028, 0.210583, 0.269991, 0.364932, 0.522633, 0.785485", \
            "0.0653937, 0.244167, 0.298617, 0.368962, 0.471108, 0.630264, 0.892963", \
            "0.0825923, 0.333789, 0.43374, 0.536252, 0.663147, 0.839773, 1.10886", \
            "0.105772, 0.413061, 0.57232, 0.775059, 0.976386, 1.20818, 1.518", \
            "0.137172, 0.518777, 0.710183, 0.990053, 1.38094, 1.78689, 2.21931" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102697, 0.0749724, 0.121269, 0.197838, 0.326059, 0.53976, 0.895926", \
            "0.036641, 0.0834866, 0.125278, 0.199017, 0.326128, 0.539786, 0.895934", \
            "0.0475064, 0.103939, 0.139585, 0.206962, 0.328991, 0.540049, 0.895976", \
            "0.0605985, 0.165487, 0.18611, 0.239719, 0.348308, 0.548091, 0.897198", \
            "0.0824919, 0.278442, 0.312984, 0.346557, 0.423114, 0.595444, 0.919558", \
            "0.120775, 0.39996, 0.514992, 0.594939, 0.660194, 0.765699, 1.03333", \
            "0.185922, 0.514725, 0.697131, 0.939834, 1.12983, 1.26676, 1.42101" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00382673, 0.00413228, 0.00415422, 0.00416825, 0.00417632, 0.00417996, 0.00417662", \
            "0.00375736, 0.00399367, 0.00405005, 0.0040921, 0.00412855, 0.00414697, 0.00415493", \
            "0.0039064, 0.00395694, 0.00401165, 0.00406283, 0.0041023, 0.00412703, 0.00414148", \
            "0.00432973, 0.00402485, 0.00403612, 0.00406404, 0.00409408, 0.00411573, 0.00413214", \
            "0.00533206, 0.00442622, 0.00430885, 0.0042379, 0.00420219, 0.00418844, 0.0041763", \
            "0.00752503, 0.00571329, 0.00530348, 0.00497153, 0.00472177, 0.00454882, 0.00442779", \
            "0.0121415, 0.00911242, 0.00817869, 0.0072627, 0.00646646, 0.00583519, 0.00535498" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000478765, -0.000201259, -0.000183882, -0.000172761, -0.000165782, -0.000161658, -0.000159237", \
            "-0.00057296, -0.000304376, -0.000253484, -0.00021787, -0.000194592, -0.000179514, -0.000170048", \
            "-0.000420361, -0.000322931, -0.000272365, -0.000231963, -0.000202644, -0.000183628, -0.000172895", \
            "3.86239e-05, -0.000236973, -0.000219997, -0.000196563, -0.000176804, -0.000164403, -0.000161494", \
            "0.00113299, 0.000201635, 9.6995e-05, 3.2875e-05, -7.34476e-06, -3.86157e-05, -6.63118e-05", \
            "0.00352904, 0.0016082, 0.00118921, 0.000864144, 0.000620739, 0.000436831, 0.000291119", \
            "0.00857816, 0.00535357, 0.00435173, 0.00338265, 0.00257786, 0.00194687, 0.00145081" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 100.91;
    leakage_power () {
      value : 104.859;
      when : "!A";
    }
    leakage_power () {
      value : 96.9617;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00263793;
      rise_capacitance : 0.00263791;
      fall_capacitance : 0.00263796;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0503246, 0.114728, 0.157834, 0.228936, 0.34788, 0.546059, 0.876324", \
            "0.0934538, 0.158097, 0.201329, 0.272546, 0.391593, 0.589837, 0.92014", \
            "0.120747, 0.187079, 0.230232, 0.301382, 0.420324, 0.618467, 0.94872", \
            "0.145473, 0.219765, 0.262578, 0.333448, 0.45215, 0.650086, 0.980172", \
            "0.175804, 0.256457, 0.29955, 0.370778, 0.489724, 0.687612, 1.01767", \
            "0.219545, 0.309123, 0.352679, 0.424231, 0.544135, 0.74333, 1.07369", \
            "0.281586, 0.38684, 0.432495, 0.504618, 0.625457, 0.826515, 1.15999" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152853, 0.103396, 0.165695, 0.268775, 0.441399, 0.729122, 1.20867", \
            "0.0182612, 0.103641, 0.16581, 0.268821, 0.441428, 0.729141, 1.20868", \
            "0.0262815, 0.104505, 0.166268, 0.269066, 0.441515, 0.729179, 1.2087", \
            "0.0368196, 0.108911, 0.168459, 0.270217, 0.442174, 0.729441, 1.2088", \
            "0.0436801, 0.114641, 0.17281, 0.273492, 0.444463, 0.730873, 1.20943", \
            "0.0539069, 0.123016, 0.178401, 0.278141, 0.449504, 0.73529, 1.21228", \
            "0.0717216, 0.140116, 0.190657, 0.286524, 0.456832, 0.744289, 1.22162" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0539686, 0.107666, 0.142088, 0.198756, 0.293482, 0.451262, 0.71417", \
            "0.0953256, 0.150256, 0.184802, 0.241517, 0.336293, 0.494096, 0.757022", \
            "0.120438, 0.178214, 0.212803, 0.269544, 0.364214, 0.521876, 0.784727", \
            "0.141704, 0.207587, 0.242373, 0.299075, 0.393646, 0.551153, 0.813792", \
            "0.167014, 0.238282, 0.273661, 0.330636, 0.42576, 0.583641, 0.846347", \
            "0.201543, 0.280641, 0.316983, 0.374469, 0.470139, 0.628986, 0.892676", \
            "0.24526, 0.3383, 0.377334, 0.43616, 0.532884, 0.693332, 0.959569" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147486, 0.0792347, 0.12529, 0.201772, 0.329954, 0.543634, 0.899787", \
            "0.0178139, 0.0798641, 0.125588, 0.201884, 0.329995, 0.543653, 0.899802", \
            "0.0255534, 0.0817613, 0.126684, 0.20248, 0.330244, 0.543752, 0.899834", \
            "0.0348989, 0.0883148, 0.130844, 0.204944, 0.33172, 0.544488, 0.900089", \
            "0.0411036, 0.0942657, 0.13567, 0.208973, 0.334951, 0.547178, 0.901672", \
            "0.0509952, 0.102846, 0.142214, 0.21381, 0.339777, 0.551926, 0.90567", \
            "0.0674649, 0.12061, 0.15633, 0.224195, 0.347883, 0.560432, 0.9155" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00387282, 0.00429423, 0.00432431, 0.0043396, 0.00434644, 0.0043474, 0.0043437", \
            "0.00359202, 0.00393697, 0.00401662, 0.00407518, 0.00411513, 0.00413816, 0.00414821", \
            "0.00366284, 0.00392592, 0.00400809, 0.00407605, 0.00411894, 0.0041352, 0.0041807", \
            "0.00394234, 0.00412701, 0.00420486, 0.00427416, 0.00432676, 0.00434374, 0.00431725", \
            "0.00468569, 0.00477063, 0.00484572, 0.00492871, 0.00500121, 0.00510284, 0.00523058", \
            "0.00641912, 0.00632548, 0.00638341, 0.00645043, 0.00653111, 0.00658375, 0.0066996", \
            "0.0102129, 0.00979121, 0.00981973, 0.0098498, 0.00991008, 0.00996513, 0.00998888" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075529, 0.00796002, 0.00798579, 0.00800028, 0.00800888, 0.00801334, 0.00801615", \
            "0.00726676, 0.00765123, 0.00771907, 0.0077684, 0.00780804, 0.00782616, 0.00783885", \
            "0.00734157, 0.00765266, 0.00772948, 0.00778925, 0.00783169, 0.00786177, 0.00787924", \
            "0.00760542, 0.00783602, 0.00791633, 0.00798258, 0.00803194, 0.00806708, 0.00810418", \
            "0.00827939, 0.00839903, 0.00847873, 0.00855075, 0.00860778, 0.00864861, 0.00866638", \
            "0.00985047, 0.00978162, 0.00984989, 0.00992374, 0.00999107, 0.0100454, 0.010082", \
            "0.0132815, 0.0128737, 0.012916, 0.0129757, 0.0130425, 0.0131031, 0.0131592" \
          );
        }
      }
    }
  }
}
