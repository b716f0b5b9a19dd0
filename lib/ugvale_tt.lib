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
  default_max_transition : 2.5;
  operating_conditions (tt_0p65V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.65;
  }
  default_operating_conditions : tt_0p65V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.22, 2.5");
    index_2 ("0.02, 0.22, 2.5");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.22, 2.5");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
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
      capacitance : 0.00366138;
      rise_capacitance : 0.00365926;
      fall_capacitance : 0.00366351;
      max_transition : 2.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0979572, 0.131083, 0.21494, 0.421225, 0.914586", \
            "0.124116, 0.158077, 0.243072, 0.450159, 0.943867", \
            "0.21009, 0.243608, 0.329279, 0.537486, 1.03193", \
            "0.482185, 0.540221, 0.641481, 0.849419, 1.34483", \
            "1.08557, 1.2368, 1.49354, 1.85958, 2.38422" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0680259, 0.110341, 0.223161, 0.505196, 1.18207", \
            "0.0680776, 0.11035, 0.223149, 0.505167, 1.18206", \
            "0.0688648, 0.110373, 0.223138, 0.505194, 1.18201", \
            "0.150719, 0.178534, 0.251364, 0.50545, 1.18202", \
            "0.422737, 0.480438, 0.581863, 0.735559, 1.2319" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0790127, 0.104472, 0.169044, 0.328035, 0.708341", \
            "0.106783, 0.133038, 0.198528, 0.358107, 0.738693", \
            "0.196059, 0.222068, 0.288294, 0.448766, 0.829824", \
            "0.467467, 0.520468, 0.610763, 0.771783, 1.15351", \
            "1.08208, 1.22401, 1.46186, 1.79297, 2.22832" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0521709, 0.0845374, 0.170832, 0.386606, 0.904454", \
            "0.0521877, 0.0845569, 0.170869, 0.386615, 0.904445", \
            "0.0551385, 0.0845753, 0.170858, 0.386636, 0.904506", \
            "0.142234, 0.163574, 0.210347, 0.390342, 0.904551", \
            "0.423167, 0.470482, 0.55022, 0.66294, 0.985777" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0013349, 0.00135299, 0.00136373, 0.00136977, 0.00137174", \
            "0.00129118, 0.001321, 0.00134696, 0.00136099, 0.00136628", \
            "0.00124582, 0.00127519, 0.00131164, 0.00133967, 0.00135542", \
            "0.00120799, 0.00122878, 0.00125985, 0.00129748, 0.00132915", \
            "0.00118477, 0.00119785, 0.00121937, 0.00124806, 0.00128318" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "-0.000119108, -0.000101917, -9.21541e-05, -8.79115e-05, -8.62488e-05", \
            "-0.000165957, -0.000134087, -0.000108281, -9.50464e-05, -8.91756e-05", \
            "-0.000218159, -0.000185034, -0.000144652, -0.000114089, -9.78191e-05", \
            "-0.000261993, -0.000238939, -0.000202598, -0.000159225, -0.000123857", \
            "-0.000285754, -0.000272688, -0.000249439, -0.000215865, -0.000174184" \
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
      capacitance : 0.00439112;
      rise_capacitance : 0.00438877;
      fall_capacitance : 0.00439348;
      max_transition : 2.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.270221, 0.305442, 0.392091, 0.598421, 1.08874", \
            "0.297997, 0.33314, 0.419813, 0.627062, 1.11788", \
            "0.38554, 0.420251, 0.506205, 0.713826, 1.20619", \
            "0.705818, 0.739989, 0.825442, 1.03346, 1.52757", \
            "1.58766, 1.62906, 1.71892, 1.92749, 2.42122" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0794292, 0.120187, 0.231468, 0.512906, 1.18962", \
            "0.0794867, 0.120194, 0.231453, 0.512894, 1.18961", \
            "0.0795206, 0.120247, 0.231463, 0.51287, 1.18958", \
            "0.0803384, 0.120736, 0.231595, 0.512883, 1.18943", \
            "0.12343, 0.1551, 0.25191, 0.521772, 1.19221" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.315348, 0.34637, 0.416383, 0.576399, 0.955289", \
            "0.341303, 0.372246, 0.442481, 0.603057, 0.981907", \
            "0.425292, 0.455951, 0.525955, 0.687211, 1.0666", \
            "0.73565, 0.765907, 0.835641, 0.997867, 1.37918", \
            "1.60514, 1.64411, 1.72298, 1.89039, 2.27428" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.0785881, 0.109281, 0.192308, 0.40529, 0.922301", \
            "0.0786401, 0.109319, 0.192288, 0.405282, 0.922294", \
            "0.0786807, 0.109408, 0.192389, 0.405304, 0.922277", \
            "0.0795669, 0.110157, 0.192707, 0.405369, 0.922362", \
            "0.124417, 0.150093, 0.222544, 0.423337, 0.928913" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.000994669, 0.00102114, 0.00105365, 0.0010536, 0.00101895", \
            "0.000949401, 0.000975191, 0.00100896, 0.00101941, 0.000990351", \
            "0.00087696, 0.000897283, 0.000921935, 0.00093874, 0.000928986", \
            "0.000764893, 0.000779191, 0.00079939, 0.00082016, 0.000827696", \
            "0.00067999, 0.000691733, 0.000708825, 0.000729225, 0.000748851" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00284999, 0.00287966, 0.00290722, 0.00289727, 0.00286484", \
            "0.00280481, 0.00283316, 0.00286537, 0.00286205, 0.00282781", \
            "0.00274005, 0.00276459, 0.00279159, 0.00279809, 0.00277588", \
            "0.00264421, 0.00266079, 0.00268344, 0.00270412, 0.00270514", \
            "0.00256133, 0.00257485, 0.00259456, 0.00261751, 0.00263747" \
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
      capacitance : 0.0035452;
      rise_capacitance : 0.00354588;
      fall_capacitance : 0.00354452;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 2.5");
          index_2 ("0.02, 0.22, 2.5");
          values ( \
            "0.771271, 0.644814, -0.781832", \
            "0.887033, 0.762151, -0.667434", \
            "2.10535, 1.98048, 0.554028" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 2.5");
          index_2 ("0.02, 0.22, 2.5");
          values ( \
            "1.07223, 0.933517, -0.0512354", \
            "1.1845, 1.04579, 0.058654", \
            "2.39737, 2.25751, 1.26558" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 2.5");
          index_2 ("0.02, 0.22, 2.5");
          values ( \
            "0.155916, 0.26855, 1.5499", \
            "0.0448338, 0.15871, 1.43543", \
            "-1.17849, -1.07458, 0.227459" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 2.5");
          index_2 ("0.02, 0.22, 2.5");
          values ( \
            "-0.454153, -0.351133, 0.469929", \
            "-0.565568, -0.464104, 0.358716", \
            "-1.76936, -1.66634, -0.83771" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.00509176, 0.00505909, 0.00501055, 0.00490701, 0.00486839" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.0072658, 0.0072357, 0.00717723, 0.00712422, 0.00706161" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.000462886, 0.000430352, 0.000376398, 0.000308787, 0.000284063" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.00195825, 0.00195689, 0.00191842, 0.00187953, 0.00186133" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0043906;
      rise_capacitance : 0.00439571;
      fall_capacitance : 0.00438549;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.02, 0.22, 2.5");
          values ( \
            "0.886745, 0.882063, 3.26072" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.02, 0.22, 2.5");
          values ( \
            "1.41818, 1.40725, 3.04451" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.00403021, 0.00397213, 0.0039243, 0.00382905, 0.00370989" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.00591391, 0.00589686, 0.00585258, 0.00575131, 0.00561259" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00718145;
      rise_capacitance : 0.00669837;
      fall_capacitance : 0.00766454;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 2.5");
          index_2 ("0.02, 0.22, 2.5");
          values ( \
            "-0.153328, -0.28285, -1.78778", \
            "-0.0607518, -0.193385, -1.69219", \
            "1.11666, 0.984028, -0.522706" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.22, 2.5");
          index_2 ("0.02, 0.22, 2.5");
          values ( \
            "0.646973, 0.76416, 2.10948", \
            "0.532227, 0.649414, 2.00143", \
            "-0.480957, -0.36377, 1.00098" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.02, 0.22, 2.5");
          values ( \
            "0.914261, 1.15422, 3.92746" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "-0.000682661, -0.000757894, -0.000782281, -0.000802965, -0.000836086" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          values ( \
            "0.00196776, 0.00197426, 0.00197572, 0.00195126, 0.00193478" \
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.3421, 1.38322, 1.48166, 1.70251, 2.20433", \
            "1.366, 1.4092, 1.50762, 1.72789, 2.23053", \
            "1.45886, 1.50007, 1.5985, 1.81942, 2.32122", \
            "1.77964, 1.82074, 1.91913, 2.14, 2.64176", \
            "2.81723, 2.85813, 2.95658, 3.17769, 3.67942" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.241592, 0.282042, 0.39036, 0.663275, 1.32896", \
            "0.24066, 0.282461, 0.390872, 0.663284, 1.32906", \
            "0.241561, 0.281748, 0.39002, 0.663436, 1.32885", \
            "0.240338, 0.282689, 0.391185, 0.663445, 1.3292", \
            "0.240963, 0.281213, 0.390762, 0.663939, 1.32916" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.02205, 1.06069, 1.14962, 1.33619, 1.73303", \
            "1.04637, 1.086, 1.17504, 1.36163, 1.75847", \
            "1.14012, 1.17889, 1.26789, 1.4544, 1.85131", \
            "1.46473, 1.5034, 1.59252, 1.77919, 2.17617", \
            "2.5022, 2.54102, 2.63023, 2.8172, 3.21468" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.234643, 0.268621, 0.355327, 0.561391, 1.06036", \
            "0.234951, 0.269134, 0.355421, 0.561348, 1.06048", \
            "0.234652, 0.269223, 0.354975, 0.561284, 1.06047", \
            "0.235759, 0.269934, 0.35614, 0.5618, 1.0606", \
            "0.237947, 0.271544, 0.356595, 0.562173, 1.06095" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00353179, 0.00352828, 0.00361466, 0.00368448, 0.00372962", \
            "0.00358291, 0.00355515, 0.00359179, 0.00365178, 0.003682", \
            "0.00355047, 0.00356304, 0.00359711, 0.00364121, 0.00368991", \
            "0.0035236, 0.00354822, 0.00358372, 0.00362968, 0.00367973", \
            "0.00353849, 0.00356378, 0.00360482, 0.00365653, 0.00370828" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00302042, 0.00296658, 0.0030761, 0.00310153, 0.00313801", \
            "0.00299751, 0.00300111, 0.00305388, 0.00312354, 0.00314884", \
            "0.00298852, 0.00302483, 0.00307326, 0.00312294, 0.00316407", \
            "0.0029704, 0.00299829, 0.00305368, 0.00310765, 0.00314595", \
            "0.0029132, 0.00292536, 0.00298164, 0.00304373, 0.00309274" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "1.20845, 1.25275, 1.35137, 1.54019, 1.93104", \
            "1.23097, 1.27705, 1.37404, 1.56305, 1.95378", \
            "1.31961, 1.36392, 1.46252, 1.65155, 2.04243", \
            "1.62926, 1.67332, 1.77149, 1.96033, 2.35131", \
            "2.65921, 2.70301, 2.8007, 2.98886, 3.37982" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.273826, 0.305181, 0.379037, 0.557396, 1.03456", \
            "0.273773, 0.305646, 0.379265, 0.556682, 1.03444", \
            "0.27366, 0.305162, 0.378935, 0.557106, 1.03404", \
            "0.273937, 0.305931, 0.378574, 0.556935, 1.03395", \
            "0.274473, 0.306418, 0.380173, 0.557221, 1.03416" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00535633, 0.00536192, 0.00545716, 0.00553101, 0.00559716", \
            "0.00535114, 0.00539366, 0.00544461, 0.00551667, 0.00556054", \
            "0.00528953, 0.00533279, 0.00538211, 0.00544869, 0.00552334", \
            "0.00524633, 0.00527031, 0.00531183, 0.00538109, 0.0054557", \
            "0.00514643, 0.00516529, 0.00520308, 0.00526168, 0.00533203" \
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
      capacitance : 0.00393542;
      rise_capacitance : 0.00401163;
      fall_capacitance : 0.0038592;
      max_transition : 2.5;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00388652;
      rise_capacitance : 0.00396386;
      fall_capacitance : 0.00380917;
      max_transition : 2.5;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.00825521;
      rise_capacitance : 0.00825075;
      fall_capacitance : 0.00825966;
      max_transition : 2.5;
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
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.518837, 0.560742, 0.655179, 0.869068, 1.36676", \
            "0.549653, 0.591524, 0.685901, 0.899873, 1.39763", \
            "0.638795, 0.680694, 0.77511, 0.989104, 1.48684", \
            "0.937252, 0.978907, 1.07294, 1.28689, 1.78526", \
            "1.87059, 1.91462, 2.01077, 2.22505, 2.72387" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.116704, 0.156222, 0.263712, 0.540898, 1.21623", \
            "0.116693, 0.156248, 0.263734, 0.5409, 1.21623", \
            "0.116733, 0.156253, 0.263748, 0.540946, 1.21626", \
            "0.11684, 0.156403, 0.263896, 0.540992, 1.21627", \
            "0.13197, 0.169217, 0.271936, 0.54366, 1.21673" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.663075, 0.706988, 0.796902, 0.977602, 1.37087", \
            "0.691119, 0.735027, 0.824701, 1.00542, 1.39862", \
            "0.776501, 0.820343, 0.91023, 1.09115, 1.48456", \
            "1.06124, 1.10502, 1.19484, 1.37603, 1.77023", \
            "1.95906, 2.00484, 2.09706, 2.27974, 2.6755" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.141397, 0.173839, 0.256709, 0.463558, 0.973685", \
            "0.141388, 0.173858, 0.256735, 0.463557, 0.973684", \
            "0.141382, 0.173863, 0.256752, 0.463589, 0.973689", \
            "0.141489, 0.173993, 0.256963, 0.463706, 0.973693", \
            "0.15598, 0.186823, 0.266036, 0.468016, 0.975082" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00194936, 0.00198752, 0.00203792, 0.00208321, 0.00210957", \
            "0.00193648, 0.00197497, 0.00202601, 0.00207248, 0.00209962", \
            "0.00192012, 0.00195869, 0.00200958, 0.00205733, 0.0020854", \
            "0.00189165, 0.00192754, 0.00197498, 0.00202286, 0.00205719", \
            "0.00183768, 0.0018693, 0.00191257, 0.00196164, 0.00200744" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00328018, 0.00341347, 0.00349231, 0.0035672, 0.00361963", \
            "0.00327019, 0.00339968, 0.00347921, 0.00355351, 0.00360475", \
            "0.00326542, 0.00338169, 0.0034603, 0.00353399, 0.00358978", \
            "0.00327449, 0.00335176, 0.00342554, 0.00350075, 0.00356043", \
            "0.00324797, 0.00329546, 0.00336302, 0.00343895, 0.00351098" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.506821, 0.54845, 0.642802, 0.857037, 1.35469", \
            "0.535858, 0.577466, 0.671722, 0.88608, 1.38386", \
            "0.625675, 0.667293, 0.761546, 0.975904, 1.47381", \
            "0.930211, 0.971529, 1.06525, 1.27936, 1.778", \
            "1.8759, 1.91962, 2.01559, 2.23012, 2.72911" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.114324, 0.154108, 0.262266, 0.540321, 1.21608", \
            "0.114338, 0.154118, 0.262283, 0.540326, 1.21609", \
            "0.11433, 0.154138, 0.262292, 0.540367, 1.2161", \
            "0.114456, 0.154296, 0.262455, 0.540395, 1.21617", \
            "0.130116, 0.167666, 0.271134, 0.543522, 1.21657" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.705079, 0.749195, 0.839443, 1.02058, 1.41399", \
            "0.73219, 0.776261, 0.866451, 1.04764, 1.44102", \
            "0.814123, 0.858244, 0.94859, 1.12999, 1.52365", \
            "1.09313, 1.13711, 1.22719, 1.40867, 1.80304", \
            "1.98501, 2.03096, 2.12352, 2.30641, 2.70219" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.142245, 0.174622, 0.257267, 0.463802, 0.973767", \
            "0.142247, 0.174628, 0.257284, 0.463792, 0.973764", \
            "0.142243, 0.174628, 0.257301, 0.463824, 0.973779", \
            "0.142308, 0.174745, 0.257493, 0.46395, 0.973786", \
            "0.156215, 0.187252, 0.266308, 0.468044, 0.975092" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00145965, 0.00149726, 0.00155027, 0.00159968, 0.00162428", \
            "0.00144221, 0.00148033, 0.00153394, 0.00158496, 0.00161109", \
            "0.00141343, 0.00145154, 0.0015045, 0.00155744, 0.00158582", \
            "0.0013612, 0.00139636, 0.00144393, 0.00149404, 0.00153077", \
            "0.00128467, 0.0013157, 0.00135847, 0.00140774, 0.00145485" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00372536, 0.00396122, 0.00405686, 0.00414657, 0.00420954", \
            "0.00371384, 0.00394065, 0.00403735, 0.00412698, 0.00418916", \
            "0.00371361, 0.00390724, 0.00400294, 0.00409264, 0.00416006", \
            "0.00374126, 0.00385437, 0.00394467, 0.00403528, 0.0041078", \
            "0.00371379, 0.00377417, 0.00385829, 0.00395052, 0.00403659" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.721158, 0.766814, 0.860793, 1.07373, 1.57136", \
            "0.75451, 0.798445, 0.892435, 1.10553, 1.60298", \
            "0.846406, 0.888665, 0.982679, 1.1959, 1.69318", \
            "1.16239, 1.20416, 1.29825, 1.51184, 2.00956", \
            "2.07822, 2.11975, 2.21386, 2.42785, 2.92635" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.116762, 0.156319, 0.263843, 0.540954, 1.21624", \
            "0.116733, 0.156321, 0.263846, 0.540955, 1.21623", \
            "0.116775, 0.156309, 0.263831, 0.54096, 1.21625", \
            "0.116775, 0.156348, 0.263846, 0.540948, 1.21635", \
            "0.117694, 0.157163, 0.264655, 0.541557, 1.21661" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.846258, 0.889699, 0.978608, 1.15779, 1.54951", \
            "0.881557, 0.924963, 1.01396, 1.19336, 1.58511", \
            "0.972006, 1.01536, 1.1043, 1.28361, 1.67518", \
            "1.28357, 1.32688, 1.41575, 1.59515, 1.98688", \
            "2.18537, 2.22875, 2.31766, 2.49732, 2.8897" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.142253, 0.174642, 0.257355, 0.46391, 0.973796", \
            "0.142252, 0.174646, 0.257336, 0.463885, 0.973792", \
            "0.142247, 0.174648, 0.257359, 0.463906, 0.973815", \
            "0.142292, 0.174668, 0.257393, 0.463953, 0.973812", \
            "0.143144, 0.17554, 0.258302, 0.46464, 0.974317" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00335306, 0.003405, 0.00345607, 0.00349559, 0.0035155", \
            "0.00333355, 0.00337808, 0.0034309, 0.00347222, 0.00349103", \
            "0.00328064, 0.00331846, 0.00336734, 0.00340887, 0.00343323", \
            "0.00318203, 0.00321761, 0.00326422, 0.00330954, 0.00334201", \
            "0.00307901, 0.00311157, 0.00315569, 0.00320269, 0.00324249" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00375778, 0.00419327, 0.00428074, 0.00433809, 0.0043689", \
            "0.00371578, 0.00416044, 0.0042507, 0.00430961, 0.00433962", \
            "0.0036815, 0.00408159, 0.00416733, 0.00422614, 0.0042596", \
            "0.00370458, 0.00394109, 0.00401662, 0.00407894, 0.00411817", \
            "0.00375583, 0.0038072, 0.00387234, 0.0039371, 0.0039884" \
          );
        }
      }
    }
  }
  cell (ug_xor2_1) {
    area : 17.7408;
    cell_leakage_power : 50.7557;
    leakage_power () {
      value : 52.9264;
      when : "!A & !B";
    }
    leakage_power () {
      value : 42.739;
      when : "!A & B";
    }
    leakage_power () {
      value : 45.951;
      when : "A & !B";
    }
    leakage_power () {
      value : 61.4063;
      when : "A & B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00817937;
      rise_capacitance : 0.00825495;
      fall_capacitance : 0.00810378;
      max_transition : 2.5;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00768304;
      rise_capacitance : 0.007679;
      fall_capacitance : 0.00768708;
      max_transition : 2.5;
    }
    pin (X) {
      direction : "output";
      function : "A^B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.426062, 0.483891, 0.631267, 0.993718, 1.87146", \
            "0.455213, 0.514069, 0.663673, 1.02751, 1.90409", \
            "0.54177, 0.60064, 0.752377, 1.12086, 1.99907", \
            "0.85339, 0.911505, 1.06376, 1.43768, 2.32426", \
            "1.74719, 1.80345, 1.95179, 2.32277, 3.21296" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.229679, 0.302102, 0.495252, 0.977969, 2.13629", \
            "0.229643, 0.302058, 0.495222, 0.977941, 2.13628", \
            "0.229634, 0.302047, 0.495239, 0.977966, 2.13629", \
            "0.229732, 0.302024, 0.495253, 0.977976, 2.13629", \
            "0.242942, 0.309324, 0.495964, 0.976941, 2.13635" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.417898, 0.455345, 0.550357, 0.786007, 1.36038", \
            "0.445234, 0.483354, 0.579421, 0.815555, 1.38945", \
            "0.529751, 0.568546, 0.666765, 0.905058, 1.47874", \
            "0.837095, 0.876104, 0.976512, 1.22045, 1.79869", \
            "1.727, 1.76742, 1.86864, 2.11388, 2.69574" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.1708, 0.217339, 0.342528, 0.657487, 1.41467", \
            "0.170787, 0.217316, 0.342614, 0.657696, 1.41503", \
            "0.170831, 0.217317, 0.342635, 0.657807, 1.41522", \
            "0.171322, 0.217599, 0.342692, 0.657839, 1.41535", \
            "0.199544, 0.239922, 0.355281, 0.661851, 1.41616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00292836, 0.00294274, 0.00292981, 0.00288499, 0.00288408", \
            "0.00287007, 0.00289123, 0.00289059, 0.0028536, 0.00285043", \
            "0.0027771, 0.00280042, 0.00280959, 0.00279284, 0.0028016", \
            "0.00264785, 0.00266926, 0.00269015, 0.00268489, 0.0027259", \
            "0.00254522, 0.00256529, 0.0025934, 0.00257376, 0.00263599" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00208267, 0.00208537, 0.0020744, 0.00204582, 0.00201609", \
            "0.00202793, 0.00203643, 0.00203585, 0.00201076, 0.00197863", \
            "0.00193958, 0.00195495, 0.00196869, 0.00195919, 0.00193252", \
            "0.00181554, 0.00183266, 0.00186078, 0.00188583, 0.00188517", \
            "0.00170989, 0.00172527, 0.00175364, 0.00179195, 0.00182658" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.498168, 0.552138, 0.694975, 1.05538, 1.93378", \
            "0.529859, 0.584589, 0.728406, 1.08882, 1.96578", \
            "0.618701, 0.674756, 0.821629, 1.18532, 2.06206", \
            "0.932162, 0.989895, 1.14071, 1.51116, 2.39386", \
            "1.82112, 1.87909, 2.03077, 2.40503, 3.29379" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.281612, 0.355618, 0.551625, 1.03862, 2.20266", \
            "0.281579, 0.35557, 0.55154, 1.03857, 2.20265", \
            "0.281566, 0.355562, 0.55155, 1.03859, 2.20264", \
            "0.281575, 0.355501, 0.551575, 1.03861, 2.20267", \
            "0.280745, 0.352839, 0.548036, 1.03559, 2.20272" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.462859, 0.500578, 0.596229, 0.833336, 1.40991", \
            "0.490577, 0.528797, 0.625235, 0.862515, 1.4384", \
            "0.576029, 0.614835, 0.713192, 0.95224, 1.52759", \
            "0.885433, 0.924602, 1.02519, 1.2694, 1.84858", \
            "1.79317, 1.83406, 1.93694, 2.18473, 2.76935" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.171588, 0.218323, 0.343401, 0.658022, 1.4154", \
            "0.171506, 0.218204, 0.343344, 0.658006, 1.41539", \
            "0.171477, 0.218139, 0.343273, 0.658018, 1.41541", \
            "0.171834, 0.218346, 0.343301, 0.657981, 1.41541", \
            "0.183977, 0.228436, 0.349604, 0.660344, 1.41592" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00297617, 0.00299081, 0.00299359, 0.00298184, 0.00296915", \
            "0.00293095, 0.00295218, 0.00296485, 0.00295598, 0.00293975", \
            "0.00284655, 0.00287337, 0.00289945, 0.00290649, 0.00289683", \
            "0.00272222, 0.00275219, 0.00279211, 0.0028264, 0.00284066", \
            "0.00262352, 0.00265033, 0.00269179, 0.00273804, 0.00277769" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.07, 0.22, 0.75, 2.5");
          index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
          values ( \
            "0.00225745, 0.00225783, 0.0022461, 0.00222064, 0.00219635", \
            "0.00221034, 0.00221469, 0.00221105, 0.00218737, 0.00216013", \
            "0.00213099, 0.00214092, 0.00214922, 0.0021383, 0.00211547", \
            "0.00202105, 0.00203153, 0.00205163, 0.00207173, 0.00207317", \
            "0.00193655, 0.00194397, 0.00196114, 0.00199, 0.0020189" \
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
  cell (ug_endcap) {
    area : 4.4352;
    cell_footprint : "endcap";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_fill_1) {
    area : 2.2176;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_fill_2) {
    area : 4.4352;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
  }
  cell (ug_fill_4) {
    area : 8.8704;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
  }
}
