/* sa13rings_slow_1p08V_125C: sa13rings standard cells, IHP SG13G2. Characterised by sa13/charlib.py
   from Magic RC-extracted layouts with ngspice and the kit's PSP models. Generated: do not edit. */
library (sa13rings_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sa13rings_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sa13rings_slow_1p08V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  cell (sa13_inv_x1) {
    area : 4.8384;
    cell_leakage_power : 301.85;
    leakage_power () {
      value : 132.95;
      when : "!A";
    }
    leakage_power () {
      value : 470.75;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0035406;
      rise_capacitance : 0.0035701;
      rise_capacitance_range (0.0029247, 0.0041685);
      fall_capacitance : 0.0035111;
      fall_capacitance_range (0.0028913, 0.0041676);
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.027556, 0.041287, 0.067697, 0.11117, 0.1978, 0.45736, 0.88986", \
            "0.04013, 0.053883, 0.080585, 0.12429, 0.21114, 0.47088, 0.90344", \
            "0.062467, 0.080486, 0.10731, 0.15117, 0.23817, 0.49815, 0.93082", \
            "0.085765, 0.11368, 0.15131, 0.19656, 0.2836, 0.54375, 0.97654", \
            "0.11484, 0.15757, 0.21569, 0.28186, 0.37505, 0.63514, 1.068", \
            "0.14928, 0.21234, 0.30075, 0.40272, 0.54205, 0.81862, 1.2513", \
            "0.18403, 0.27089, 0.39625, 0.54488, 0.75083, 1.1322, 1.573" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.022088, 0.040639, 0.077789, 0.13973, 0.26363, 0.63534, 1.2549", \
            "0.022881, 0.040646, 0.077837, 0.13975, 0.26366, 0.63535, 1.2549", \
            "0.037127, 0.048789, 0.079694, 0.13977, 0.26365, 0.63534, 1.2549", \
            "0.058565, 0.074081, 0.097761, 0.14681, 0.26368, 0.63536, 1.2549", \
            "0.092292, 0.11612, 0.14833, 0.18763, 0.28147, 0.63537, 1.2549", \
            "0.14371, 0.1814, 0.23124, 0.28741, 0.36795, 0.6581, 1.2549", \
            "0.21497, 0.26972, 0.34491, 0.4291, 0.54257, 0.78561, 1.2919" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.02522, 0.036888, 0.059329, 0.09631, 0.17003, 0.39094, 0.75905", \
            "0.038073, 0.049901, 0.072678, 0.10985, 0.18376, 0.40482, 0.77298", \
            "0.060346, 0.076715, 0.10017, 0.13749, 0.21157, 0.43281, 0.80105", \
            "0.084625, 0.11004, 0.14428, 0.1842, 0.25824, 0.47959, 0.84792", \
            "0.11678, 0.15589, 0.20896, 0.26927, 0.35235, 0.57341, 0.94171", \
            "0.15818, 0.21672, 0.29801, 0.39129, 0.51845, 0.76209, 1.1298", \
            "0.20531, 0.2871, 0.40375, 0.54067, 0.72931, 1.0772, 1.4606" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.017525, 0.032346, 0.062012, 0.11148, 0.21042, 0.50725, 1.002", \
            "0.018501, 0.032373, 0.062081, 0.11151, 0.21045, 0.50726, 1.002", \
            "0.031929, 0.041038, 0.064447, 0.11157, 0.21049, 0.50726, 1.002", \
            "0.052172, 0.065105, 0.083487, 0.12002, 0.21078, 0.50728, 1.002", \
            "0.084739, 0.10508, 0.13187, 0.16309, 0.23194, 0.50726, 1.002", \
            "0.13581, 0.16864, 0.21098, 0.25776, 0.32273, 0.53714, 1.002", \
            "0.20714, 0.25658, 0.32189, 0.39327, 0.48773, 0.67358, 1.0522" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0044654, 0.0045558, 0.0046204, 0.0045776, 0.0046582, 0.0046702, -0.00019741", \
            "0.0042578, 0.0043704, 0.0044806, 0.0045342, 0.0045922, 0.0046299, 0.0042391", \
            "0.0041842, 0.0042479, 0.0043521, 0.0044405, 0.0045209, 0.0045948, 0.0045169", \
            "0.0042148, 0.0042328, 0.004285, 0.0043549, 0.0044514, 0.0045618, 0.0044922", \
            "0.0044058, 0.0043592, 0.004336, 0.0043437, 0.004397, 0.0045025, 0.0045429", \
            "0.0049189, 0.0047771, 0.0046398, 0.0045424, 0.0044824, 0.0044916, 0.0045076", \
            "0.0059836, 0.0057035, 0.0053991, 0.0051392, 0.0048894, 0.0046753, 0.0046127" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "-0.00049432, -0.00040628, -0.0003451, -0.00038267, -0.00031155, -0.00029995, -0.0051639", \
            "-0.00073114, -0.00059679, -0.00047586, -0.00040382, -0.0003575, -0.00032183, -0.00070645", \
            "-0.0008366, -0.00074757, -0.0006196, -0.00050884, -0.00042737, -0.000357, -0.0004331", \
            "-0.00081717, -0.00078509, -0.00070743, -0.00061013, -0.00050432, -0.00039512, -0.00046796", \
            "-0.00062002, -0.00066129, -0.00067512, -0.00064263, -0.00056978, -0.00045343, -0.00041539", \
            "-8.4494e-05, -0.00022092, -0.00035702, -0.00044909, -0.00049345, -0.00046154, -0.00044452", \
            "0.0010156, 0.00075178, 0.00045165, 0.00018747, -6.725e-05, -0.00026819, -0.00032226" \
          );
        }
      }
    }
  }
  cell (sa13_inv_x2) {
    area : 6.4512;
    cell_leakage_power : 603.58;
    leakage_power () {
      value : 265.66;
      when : "!A";
    }
    leakage_power () {
      value : 941.51;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0067641;
      rise_capacitance : 0.0068252;
      rise_capacitance_range (0.0055655, 0.0080514);
      fall_capacitance : 0.0067031;
      fall_capacitance_range (0.0054716, 0.0080498);
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.02599, 0.04316, 0.076066, 0.13034, 0.2386, 0.56312, 1.1039", \
            "0.0386, 0.055774, 0.088999, 0.14354, 0.252, 0.57666, 1.1175", \
            "0.059975, 0.082573, 0.11579, 0.17044, 0.2791, 0.60398, 1.1449", \
            "0.081908, 0.11691, 0.16089, 0.21585, 0.32457, 0.64962, 1.1906", \
            "0.10904, 0.16253, 0.23046, 0.30519, 0.41598, 0.74103, 1.2821", \
            "0.14089, 0.21982, 0.32345, 0.43873, 0.59341, 0.92444, 1.4654", \
            "0.17265, 0.28135, 0.42905, 0.59791, 0.8268, 1.2461, 1.7869" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.020066, 0.043291, 0.089771, 0.16726, 0.32224, 0.7872, 1.5621", \
            "0.021183, 0.043317, 0.089827, 0.1673, 0.32226, 0.7872, 1.5621", \
            "0.035722, 0.050749, 0.090837, 0.16737, 0.3223, 0.78721, 1.5621", \
            "0.056526, 0.075977, 0.10633, 0.17121, 0.3223, 0.78722, 1.5621", \
            "0.089032, 0.11898, 0.15677, 0.20627, 0.3325, 0.78721, 1.5621", \
            "0.13869, 0.18585, 0.24387, 0.30768, 0.40629, 0.79677, 1.5621", \
            "0.2077, 0.27631, 0.36398, 0.45849, 0.58517, 0.89791, 1.5756" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.023858, 0.038459, 0.066431, 0.11261, 0.20474, 0.48096, 0.94124", \
            "0.036717, 0.05151, 0.079831, 0.12623, 0.21853, 0.49485, 0.95517", \
            "0.058031, 0.078579, 0.10737, 0.15391, 0.24638, 0.52287, 0.98326", \
            "0.08105, 0.11295, 0.15299, 0.20057, 0.29307, 0.56969, 1.0301", \
            "0.11133, 0.16039, 0.2224, 0.29053, 0.38706, 0.66348, 1.124", \
            "0.15021, 0.22349, 0.31876, 0.42412, 0.56521, 0.85192, 1.3119", \
            "0.19437, 0.29678, 0.434, 0.58929, 0.79868, 1.1809, 1.6422" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015956, 0.03448, 0.071604, 0.13349, 0.25726, 0.62858, 1.2474", \
            "0.01722, 0.034532, 0.071654, 0.13355, 0.25729, 0.62858, 1.2475", \
            "0.030854, 0.04257, 0.073199, 0.1336, 0.25732, 0.62861, 1.2475", \
            "0.050512, 0.066735, 0.089766, 0.139, 0.25731, 0.6286, 1.2475", \
            "0.082062, 0.10757, 0.13887, 0.17615, 0.27088, 0.62861, 1.2475", \
            "0.1314, 0.17253, 0.22166, 0.27446, 0.3496, 0.64381, 1.2475", \
            "0.20076, 0.2625, 0.3383, 0.41803, 0.52279, 0.75514, 1.2709" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0080391, 0.0083062, 0.0083177, 0.0083135, 0.0084898, 0.0079238, -0.0027316", \
            "0.007645, 0.0079412, 0.0081527, 0.0082551, 0.0083886, 0.0083719, 0.0074598", \
            "0.0075283, 0.0076926, 0.0079067, 0.0080837, 0.0082675, 0.0083697, 0.0081572", \
            "0.0076091, 0.0076589, 0.0077739, 0.0079311, 0.0081255, 0.0083014, 0.0081216", \
            "0.0080096, 0.0078919, 0.0078454, 0.0078822, 0.0080148, 0.0082072, 0.0082733", \
            "0.0090668, 0.0087075, 0.0084062, 0.0082162, 0.008126, 0.0081825, 0.0082063", \
            "0.011233, 0.010529, 0.0098477, 0.0093094, 0.0088422, 0.0084665, 0.0083886" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "-0.0015863, -0.0013373, -0.0013207, -0.0013297, -0.0011687, -0.0017211, -0.012382", \
            "-0.0020563, -0.0017099, -0.0014577, -0.0013419, -0.0012287, -0.0012342, -0.0021482", \
            "-0.0022381, -0.002014, -0.001738, -0.0015211, -0.0013481, -0.0012451, -0.0014603", \
            "-0.0021765, -0.0020949, -0.0019166, -0.0017072, -0.0015033, -0.0013288, -0.0015172", \
            "-0.0017615, -0.0018651, -0.001884, -0.0017987, -0.0016287, -0.0014216, -0.0013626", \
            "-0.00065879, -0.0010049, -0.0013034, -0.0014797, -0.0015331, -0.0014379, -0.0014172", \
            "0.0015742, 0.00091063, 0.00023365, -0.00031463, -0.00078368, -0.0011321, -0.0011996" \
          );
        }
      }
    }
  }
  cell (sa13_inv_x4) {
    area : 9.6768;
    cell_leakage_power : 1207.2;
    leakage_power () {
      value : 531.3;
      when : "!A";
    }
    leakage_power () {
      value : 1883;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.013335;
      rise_capacitance : 0.013453;
      rise_capacitance_range (0.010892, 0.015926);
      fall_capacitance : 0.013217;
      fall_capacitance_range (0.010709, 0.015922);
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.026296, 0.043492, 0.07644, 0.13079, 0.23919, 0.56414, 1.1056", \
            "0.038875, 0.056102, 0.089345, 0.14398, 0.25259, 0.57768, 1.1192", \
            "0.060367, 0.082892, 0.11613, 0.17087, 0.27968, 0.60499, 1.1466", \
            "0.082467, 0.11732, 0.16124, 0.21627, 0.32513, 0.65061, 1.1924", \
            "0.10982, 0.1631, 0.2309, 0.30562, 0.41651, 0.74199, 1.2838", \
            "0.142, 0.22062, 0.32408, 0.43928, 0.59397, 0.92536, 1.467", \
            "0.17414, 0.28243, 0.42988, 0.59863, 0.8275, 1.2469, 1.7885" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.020378, 0.043602, 0.090128, 0.1677, 0.32286, 0.78836, 1.5642", \
            "0.021423, 0.043638, 0.090179, 0.16775, 0.32288, 0.78837, 1.5642", \
            "0.035959, 0.051015, 0.09116, 0.1678, 0.32293, 0.78839, 1.5642", \
            "0.056805, 0.076274, 0.10662, 0.17159, 0.32292, 0.78839, 1.5642", \
            "0.089454, 0.11927, 0.15708, 0.20659, 0.33308, 0.78837, 1.5642", \
            "0.13922, 0.18627, 0.24421, 0.30798, 0.40674, 0.79786, 1.5642", \
            "0.20855, 0.27691, 0.36442, 0.45889, 0.5856, 0.89882, 1.5776" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.024207, 0.038846, 0.066884, 0.11317, 0.20551, 0.48233, 0.94363", \
            "0.037038, 0.051885, 0.080256, 0.12678, 0.21929, 0.49622, 0.95756", \
            "0.058502, 0.078978, 0.10777, 0.15444, 0.24712, 0.52423, 0.98564", \
            "0.081673, 0.11344, 0.15341, 0.20107, 0.2938, 0.57103, 1.0325", \
            "0.1122, 0.16107, 0.22298, 0.29109, 0.38774, 0.66479, 1.1263", \
            "0.15138, 0.22439, 0.31951, 0.42483, 0.56596, 0.85316, 1.3142", \
            "0.19591, 0.29795, 0.43499, 0.5902, 0.79962, 1.1821, 1.6443" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.016278, 0.034874, 0.072077, 0.13409, 0.25813, 0.63027, 1.2505", \
            "0.017504, 0.034938, 0.072179, 0.13416, 0.25817, 0.63028, 1.2505", \
            "0.031095, 0.042831, 0.073706, 0.13417, 0.25818, 0.63029, 1.2505", \
            "0.050889, 0.06708, 0.090102, 0.13955, 0.2582, 0.63029, 1.2505", \
            "0.082574, 0.10793, 0.13927, 0.17653, 0.27163, 0.63029, 1.2505", \
            "0.1322, 0.17309, 0.22212, 0.27491, 0.35017, 0.64538, 1.2505", \
            "0.20177, 0.26323, 0.33892, 0.41861, 0.52344, 0.75645, 1.2737" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.016112, 0.016614, 0.016683, 0.016957, 0.01653, 0.014864, 0.017041", \
            "0.015333, 0.015889, 0.016277, 0.016603, 0.016736, 0.016785, 0.016951", \
            "0.015089, 0.01541, 0.01584, 0.016205, 0.016544, 0.016494, 0.016898", \
            "0.015261, 0.015348, 0.015569, 0.015921, 0.016263, 0.016681, 0.016845", \
            "0.016048, 0.015808, 0.015727, 0.0158, 0.016053, 0.016396, 0.016726", \
            "0.018165, 0.017441, 0.016841, 0.016469, 0.016272, 0.016399, 0.016616", \
            "0.022486, 0.021081, 0.019721, 0.018645, 0.017714, 0.016964, 0.016808" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "-0.0030612, -0.0025661, -0.0024999, -0.002261, -0.0026737, -0.004369, -0.0021619", \
            "-0.003979, -0.0033096, -0.0028291, -0.002533, -0.0023869, -0.0023434, -0.0021922", \
            "-0.0043522, -0.0039036, -0.0033571, -0.0029337, -0.002582, -0.0026509, -0.0022536", \
            "-0.0042194, -0.0040688, -0.0037156, -0.0032713, -0.0028978, -0.002496, -0.0023338", \
            "-0.0034066, -0.0036174, -0.0036469, -0.0034749, -0.0031378, -0.0027737, -0.0024507", \
            "-0.0012008, -0.0018961, -0.0024876, -0.0028313, -0.0029537, -0.0027505, -0.0025323", \
            "0.0032508, 0.001931, 0.00058145, -0.00051206, -0.001448, -0.0021414, -0.0022744" \
          );
        }
      }
    }
  }
  cell (sa13_buf_x2) {
    area : 9.6768;
    cell_leakage_power : 802.58;
    leakage_power () {
      value : 1028.7;
      when : "!A";
    }
    leakage_power () {
      value : 576.49;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0025912;
      rise_capacitance : 0.0026093;
      rise_capacitance_range (0.0021601, 0.0028898);
      fall_capacitance : 0.0025731;
      fall_capacitance_range (0.0021256, 0.0028894);
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.10146, 0.12283, 0.15819, 0.2135, 0.32234, 0.64724, 1.1882", \
            "0.1149, 0.13623, 0.17152, 0.22685, 0.33569, 0.6606, 1.2015", \
            "0.14257, 0.16378, 0.19907, 0.25444, 0.36336, 0.68834, 1.2293", \
            "0.18881, 0.20995, 0.24514, 0.30047, 0.40948, 0.73462, 1.2756", \
            "0.2645, 0.28842, 0.32456, 0.37961, 0.48822, 0.81323, 1.3543", \
            "0.36952, 0.39966, 0.44007, 0.49603, 0.60416, 0.92796, 1.4685", \
            "0.49533, 0.5338, 0.58276, 0.64259, 0.75043, 1.073, 1.6123" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.034658, 0.055335, 0.09909, 0.17509, 0.3295, 0.79431, 1.5692", \
            "0.03467, 0.055401, 0.099176, 0.17513, 0.32951, 0.79431, 1.5692", \
            "0.034749, 0.055468, 0.099227, 0.17521, 0.32953, 0.79431, 1.5692", \
            "0.036038, 0.056113, 0.099454, 0.17524, 0.32955, 0.79433, 1.5692", \
            "0.047611, 0.064639, 0.10378, 0.17656, 0.32971, 0.79434, 1.5693", \
            "0.068533, 0.084574, 0.1178, 0.18446, 0.33273, 0.79487, 1.5693", \
            "0.096926, 0.11469, 0.14435, 0.2017, 0.34098, 0.79769, 1.5704" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.11349, 0.1351, 0.16834, 0.21717, 0.31064, 0.58765, 1.0482", \
            "0.12654, 0.1481, 0.18129, 0.23011, 0.32359, 0.6006, 1.0612", \
            "0.1535, 0.17496, 0.20818, 0.25704, 0.35057, 0.62763, 1.0882", \
            "0.19861, 0.21998, 0.25322, 0.30218, 0.39583, 0.67301, 1.1337", \
            "0.27366, 0.29717, 0.33171, 0.38093, 0.47438, 0.75146, 1.2121", \
            "0.37507, 0.40358, 0.4422, 0.49352, 0.58756, 0.86382, 1.3238", \
            "0.49073, 0.52628, 0.57201, 0.62765, 0.72295, 0.99867, 1.4579" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.036674, 0.054383, 0.089114, 0.14843, 0.27028, 0.64084, 1.2596", \
            "0.03668, 0.054448, 0.089166, 0.14847, 0.27029, 0.64085, 1.2596", \
            "0.036737, 0.054511, 0.089304, 0.14854, 0.27033, 0.64086, 1.2596", \
            "0.03746, 0.055068, 0.089547, 0.14858, 0.27031, 0.64085, 1.2596", \
            "0.047904, 0.063149, 0.094569, 0.15092, 0.27085, 0.64085, 1.2596", \
            "0.067974, 0.082317, 0.10999, 0.16166, 0.27655, 0.64207, 1.2597", \
            "0.096503, 0.11121, 0.13608, 0.18123, 0.28803, 0.64703, 1.2619" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0067572, 0.007056, 0.0072579, 0.0073772, 0.0075509, 0.0072536, 0.00058704", \
            "0.0066764, 0.0069427, 0.0072189, 0.00737, 0.0074668, 0.0074914, 0.0069497", \
            "0.0065566, 0.0067873, 0.0070388, 0.0072431, 0.0073767, 0.007368, 0.0073342", \
            "0.0064534, 0.0066258, 0.006827, 0.00701, 0.0071728, 0.0073055, 0.0073543", \
            "0.0064945, 0.0065968, 0.0067482, 0.00692, 0.0070934, 0.0072465, 0.0073043", \
            "0.0068253, 0.0068179, 0.006905, 0.0070311, 0.0071908, 0.0073945, 0.0075028", \
            "0.0076404, 0.0074657, 0.0074455, 0.0075067, 0.0076276, 0.0078263, 0.007955" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.009861, 0.010202, 0.010415, 0.010541, 0.010732, 0.010434, 0.0037806", \
            "0.0097878, 0.010095, 0.010379, 0.010533, 0.010641, 0.010666, 0.010133", \
            "0.0096822, 0.0099503, 0.010224, 0.010417, 0.010552, 0.01054, 0.010511", \
            "0.0095842, 0.0097896, 0.010035, 0.010231, 0.010396, 0.010523, 0.010575", \
            "0.009631, 0.0097447, 0.0099394, 0.010139, 0.010331, 0.010485, 0.010541", \
            "0.0099779, 0.0099575, 0.010064, 0.01022, 0.01041, 0.010627, 0.010734", \
            "0.010814, 0.010596, 0.010571, 0.010652, 0.010804, 0.011029, 0.01116" \
          );
        }
      }
    }
  }
  cell (sa13_buf_x4) {
    area : 14.515;
    cell_leakage_power : 1605.1;
    leakage_power () {
      value : 2057.2;
      when : "!A";
    }
    leakage_power () {
      value : 1153;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0049789;
      rise_capacitance : 0.0050151;
      rise_capacitance_range (0.0040983, 0.0055631);
      fall_capacitance : 0.0049427;
      fall_capacitance_range (0.0040332, 0.0055623);
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.093641, 0.10565, 0.12523, 0.15426, 0.20959, 0.37285, 0.6439", \
            "0.10705, 0.11904, 0.13857, 0.16755, 0.22289, 0.38617, 0.65722", \
            "0.13473, 0.14664, 0.16607, 0.19505, 0.25047, 0.41386, 0.68498", \
            "0.1807, 0.19259, 0.21194, 0.24086, 0.29622, 0.45972, 0.73094", \
            "0.25362, 0.26779, 0.28892, 0.31838, 0.37343, 0.53641, 0.80753", \
            "0.35433, 0.3726, 0.39837, 0.4306, 0.48634, 0.64858, 0.91871", \
            "0.47495, 0.49804, 0.53074, 0.56927, 0.62852, 0.78983, 1.0591" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.03079, 0.041046, 0.062192, 0.099126, 0.17544, 0.40766, 0.79554", \
            "0.030808, 0.041079, 0.062305, 0.099173, 0.17547, 0.40767, 0.79555", \
            "0.030861, 0.041212, 0.06241, 0.099333, 0.17549, 0.40771, 0.79557", \
            "0.032702, 0.042406, 0.063011, 0.099529, 0.17559, 0.40769, 0.79555", \
            "0.044848, 0.053295, 0.070846, 0.10397, 0.17709, 0.40774, 0.79555", \
            "0.065627, 0.07438, 0.089669, 0.11778, 0.18472, 0.40995, 0.79615", \
            "0.093842, 0.10382, 0.11957, 0.14404, 0.20167, 0.41613, 0.79908" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.10517, 0.11749, 0.13676, 0.16365, 0.21234, 0.35231, 0.58353", \
            "0.11819, 0.13047, 0.14971, 0.17655, 0.22526, 0.36523, 0.59644", \
            "0.14517, 0.15737, 0.17655, 0.20343, 0.25218, 0.39224, 0.62349", \
            "0.19009, 0.20221, 0.22135, 0.2483, 0.29712, 0.43733, 0.66867", \
            "0.26262, 0.27642, 0.29709, 0.32496, 0.37405, 0.51395, 0.7452", \
            "0.35987, 0.37699, 0.40137, 0.43204, 0.48297, 0.62332, 0.85375", \
            "0.47044, 0.49166, 0.52182, 0.55772, 0.61259, 0.75359, 0.98357" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.033177, 0.042286, 0.059755, 0.088921, 0.14864, 0.33281, 0.64261", \
            "0.033176, 0.042331, 0.05982, 0.088991, 0.14868, 0.33283, 0.64262", \
            "0.033244, 0.042437, 0.059963, 0.089146, 0.14879, 0.33286, 0.64264", \
            "0.034196, 0.043211, 0.060526, 0.089432, 0.1489, 0.33287, 0.64264", \
            "0.045437, 0.053074, 0.068334, 0.094751, 0.15134, 0.33312, 0.64265", \
            "0.066008, 0.07341, 0.086816, 0.10989, 0.16183, 0.33734, 0.64394", \
            "0.094366, 0.10246, 0.11556, 0.13582, 0.18113, 0.34654, 0.64895" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.013198, 0.013568, 0.014043, 0.014338, 0.014732, 0.014517, 0.0067755", \
            "0.013022, 0.01337, 0.013813, 0.01424, 0.014559, 0.014738, 0.014086", \
            "0.012791, 0.013083, 0.013464, 0.01388, 0.014263, 0.01444, 0.014526", \
            "0.01261, 0.012817, 0.013122, 0.013433, 0.013801, 0.014184, 0.014165", \
            "0.012747, 0.012846, 0.013048, 0.013297, 0.01364, 0.014085, 0.01428", \
            "0.013497, 0.013414, 0.013467, 0.013614, 0.013877, 0.014292, 0.014535", \
            "0.015275, 0.014894, 0.014717, 0.014713, 0.014832, 0.015186, 0.015487" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.018891, 0.019319, 0.019829, 0.020146, 0.020567, 0.020361, 0.012646", \
            "0.018732, 0.019125, 0.019618, 0.020049, 0.020391, 0.020568, 0.019934", \
            "0.01853, 0.018863, 0.019307, 0.019735, 0.020116, 0.020276, 0.020363", \
            "0.018363, 0.018601, 0.018974, 0.019359, 0.019766, 0.020146, 0.02012", \
            "0.018519, 0.018619, 0.018856, 0.019177, 0.019579, 0.020058, 0.020254", \
            "0.019312, 0.019192, 0.019244, 0.019428, 0.019751, 0.020238, 0.0205", \
            "0.02113, 0.020688, 0.02046, 0.020456, 0.02062, 0.021051, 0.021389" \
          );
        }
      }
    }
  }
  cell (sa13_tiehi) {
    area : 6.4512;
    cell_leakage_power : 6.3779;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
  cell (sa13_tielo) {
    area : 6.4512;
    cell_leakage_power : 6.3817;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
  cell (sa13_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sa13_fill_x1) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0.63259;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sa13_fill_x2) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0.75626;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sa13_fill_x4) {
    area : 6.4512;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0.83295;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sa13_decap_x4) {
    area : 6.4512;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 55.416;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sa13_decap_x8) {
    area : 12.902;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 321.41;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
}
