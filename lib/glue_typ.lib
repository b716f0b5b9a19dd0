/* glue at typ_1p2V_25C, written by ugvale.characterise from ngspice runs on the netlists that signoff extract writes */
library (glue_typ_1p2V_25C) {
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
      capacitance : 0.00309243;
      rise_capacitance : 0.00309232;
      fall_capacitance : 0.00309254;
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
            "0.0191656, 0.0819695, 0.125016, 0.196096, 0.315035, 0.513215, 0.843482", \
            "0.03975, 0.115447, 0.158597, 0.22978, 0.348774, 0.547034, 0.877356", \
            "0.0502956, 0.149121, 0.192252, 0.263429, 0.382467, 0.580689, 0.910999", \
            "0.063704, 0.206038, 0.259389, 0.331295, 0.450292, 0.648519, 0.978765", \
            "0.0795266, 0.283754, 0.362799, 0.460944, 0.586598, 0.784764, 1.11491", \
            "0.0961679, 0.383628, 0.500293, 0.64667, 0.829868, 1.05723, 1.38761", \
            "0.109535, 0.506497, 0.673978, 0.889062, 1.1627, 1.50312, 1.92414" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011816, 0.10094, 0.163277, 0.266377, 0.439018, 0.726751, 1.2063", \
            "0.029052, 0.101913, 0.163298, 0.266403, 0.439034, 0.726745, 1.20628", \
            "0.0416667, 0.112625, 0.166672, 0.266411, 0.43905, 0.726768, 1.2063", \
            "0.0613441, 0.149748, 0.192471, 0.27756, 0.439556, 0.726798, 1.20634", \
            "0.0925305, 0.222032, 0.270455, 0.338266, 0.472382, 0.732277, 1.20637", \
            "0.143347, 0.333024, 0.404837, 0.493945, 0.60994, 0.818798, 1.2323", \
            "0.230529, 0.50095, 0.609033, 0.743111, 0.90989, 1.11992, 1.44483" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177552, 0.067728, 0.101974, 0.158539, 0.253204, 0.410947, 0.673833", \
            "0.0389904, 0.103024, 0.137333, 0.193958, 0.288646, 0.446426, 0.709343", \
            "0.0508131, 0.138137, 0.172705, 0.229301, 0.323988, 0.481714, 0.744611", \
            "0.0669441, 0.194499, 0.241269, 0.300604, 0.395169, 0.552843, 0.815633", \
            "0.0882359, 0.274493, 0.344571, 0.430889, 0.538433, 0.695761, 0.958344", \
            "0.115621, 0.382938, 0.48796, 0.618309, 0.77997, 0.979051, 1.24439", \
            "0.150334, 0.526219, 0.680091, 0.874911, 1.11962, 1.42101, 1.79077" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00904586, 0.0749719, 0.121268, 0.19784, 0.326059, 0.53976, 0.895926", \
            "0.0250436, 0.0767964, 0.121297, 0.197874, 0.326107, 0.539786, 0.895937", \
            "0.0371069, 0.088954, 0.126578, 0.198124, 0.326114, 0.539817, 0.895976", \
            "0.0564787, 0.126488, 0.155106, 0.213257, 0.328486, 0.539817, 0.896021", \
            "0.0875725, 0.193248, 0.230794, 0.278915, 0.368465, 0.551229, 0.896021", \
            "0.13872, 0.298797, 0.355902, 0.425525, 0.513561, 0.650287, 0.937029", \
            "0.226316, 0.463415, 0.55193, 0.659416, 0.790581, 0.952664, 1.17193" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00376401, 0.00409928, 0.00412686, 0.00415156, 0.00416427, 0.00416665, 0.00416922", \
            "0.00376773, 0.00392083, 0.00398742, 0.00403902, 0.00407676, 0.00410683, 0.00411916", \
            "0.00396372, 0.00389671, 0.00394337, 0.00399607, 0.00404323, 0.00406261, 0.00407988", \
            "0.00446614, 0.00403614, 0.00400696, 0.0040082, 0.00403373, 0.00405929, 0.00405636", \
            "0.00563513, 0.0046084, 0.0044231, 0.00427881, 0.00418751, 0.00414152, 0.00411394", \
            "0.00819692, 0.00621084, 0.00574247, 0.00530456, 0.00492327, 0.00463063, 0.0044277", \
            "0.0135945, 0.0101819, 0.00921027, 0.00822276, 0.00726211, 0.00639771, 0.00567788" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000538164, -0.000218433, -0.000193763, -0.000177691, -0.000167447, -0.000161365, -0.000157728", \
            "-0.000596078, -0.000378118, -0.000312061, -0.000258594, -0.000219388, -0.000194068, -0.000177804", \
            "-0.000417669, -0.000414861, -0.000357907, -0.000302683, -0.000252165, -0.000215478, -0.000191514", \
            "6.73019e-05, -0.000310841, -0.000317648, -0.000297268, -0.000263706, -0.00023022, -0.00020269", \
            "0.00122112, 0.000209346, 4.78897e-05, -6.54549e-05, -0.000129469, -0.000157834, -0.000163142", \
            "0.00376912, 0.00174612, 0.00128946, 0.000877892, 0.000538151, 0.000288687, 0.00012093", \
            "0.0091575, 0.00563895, 0.00464923, 0.00366626, 0.0027372, 0.00192678, 0.00127727" \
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
      capacitance : 0.00263682;
      rise_capacitance : 0.0026367;
      fall_capacitance : 0.00263694;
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
            "0.0458015, 0.110186, 0.153278, 0.224369, 0.343307, 0.541482, 0.871744", \
            "0.0778911, 0.142264, 0.185483, 0.256705, 0.375747, 0.573976, 0.904271", \
            "0.100367, 0.165672, 0.208804, 0.280003, 0.399066, 0.597384, 0.927705", \
            "0.132106, 0.199614, 0.242796, 0.313994, 0.432914, 0.63115, 0.961576", \
            "0.174836, 0.248021, 0.290868, 0.361836, 0.480841, 0.678923, 1.00917", \
            "0.231521, 0.316943, 0.359701, 0.430336, 0.548955, 0.746877, 1.07713", \
            "0.306983, 0.414084, 0.459449, 0.530743, 0.649974, 0.848218, 1.17815" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152767, 0.103396, 0.165695, 0.268774, 0.441398, 0.729121, 1.20867", \
            "0.0169963, 0.103417, 0.16571, 0.268796, 0.441426, 0.729139, 1.20868", \
            "0.0205431, 0.103919, 0.165892, 0.268802, 0.441437, 0.72915, 1.20867", \
            "0.0271158, 0.105338, 0.166808, 0.269443, 0.441669, 0.729157, 1.20866", \
            "0.0374068, 0.108559, 0.168587, 0.270616, 0.442646, 0.72984, 1.20884", \
            "0.0527332, 0.117913, 0.173781, 0.273468, 0.444407, 0.731143, 1.20989", \
            "0.0758655, 0.141487, 0.1904, 0.283736, 0.45127, 0.735831, 1.21244" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0495011, 0.103163, 0.137577, 0.19424, 0.288964, 0.446741, 0.709648", \
            "0.0805423, 0.134646, 0.169151, 0.225886, 0.320685, 0.478468, 0.741395", \
            "0.101774, 0.157891, 0.192346, 0.249021, 0.343798, 0.501675, 0.764601", \
            "0.130524, 0.189665, 0.2244, 0.281421, 0.376006, 0.533713, 0.796705", \
            "0.166902, 0.232349, 0.267026, 0.323715, 0.418589, 0.57658, 0.839215", \
            "0.210691, 0.288209, 0.323787, 0.380474, 0.475023, 0.632624, 0.895568", \
            "0.26029, 0.357596, 0.397215, 0.45591, 0.551664, 0.710074, 0.972883" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147361, 0.0792332, 0.12529, 0.201771, 0.329954, 0.543634, 0.899787", \
            "0.016469, 0.0793367, 0.12532, 0.201801, 0.329978, 0.543648, 0.899798", \
            "0.0200893, 0.0805163, 0.125855, 0.201844, 0.32998, 0.543669, 0.899805", \
            "0.0264851, 0.0831509, 0.127892, 0.203229, 0.330709, 0.543739, 0.89984", \
            "0.036563, 0.0881495, 0.13083, 0.205218, 0.332524, 0.54523, 0.900568", \
            "0.0517144, 0.0999666, 0.138713, 0.209835, 0.335139, 0.547224, 0.902392", \
            "0.0749045, 0.125241, 0.159006, 0.22455, 0.345124, 0.554136, 0.906198" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00383951, 0.00425415, 0.00427991, 0.00429243, 0.00429718, 0.00429689, 0.0042919", \
            "0.00356061, 0.0039383, 0.00399886, 0.00404381, 0.00407529, 0.00409192, 0.00409789", \
            "0.00361583, 0.00394093, 0.00401793, 0.00407851, 0.00412821, 0.00419302, 0.0041164", \
            "0.00390547, 0.00414251, 0.00422084, 0.00429394, 0.00435401, 0.0044132, 0.00432629", \
            "0.00469952, 0.00479875, 0.0048694, 0.00494229, 0.00501186, 0.00506697, 0.00510835", \
            "0.00656234, 0.0064417, 0.00648919, 0.00655142, 0.00661875, 0.00668542, 0.00672138", \
            "0.0106737, 0.0101422, 0.0101464, 0.0101775, 0.0102294, 0.0102892, 0.0103448" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00750845, 0.00790366, 0.00792302, 0.00793991, 0.00794736, 0.00794686, 0.00795333", \
            "0.00726941, 0.00767017, 0.00772932, 0.00776853, 0.00780927, 0.00782864, 0.00783442", \
            "0.00733813, 0.00769587, 0.00776732, 0.00782057, 0.00785829, 0.00789973, 0.00787767", \
            "0.00764506, 0.00791914, 0.00799835, 0.00806365, 0.00811505, 0.00815067, 0.00817433", \
            "0.0084622, 0.00859065, 0.00866725, 0.00873786, 0.00880064, 0.008847, 0.00886986", \
            "0.0103589, 0.0102372, 0.0102969, 0.0103663, 0.0104322, 0.0104866, 0.0105361", \
            "0.0145111, 0.0139314, 0.0139495, 0.0139929, 0.0140507, 0.0141091, 0.0141586" \
          );
        }
      }
    }
  }
}
