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
      capacitance : 0.00389;
      rise_capacitance : 0.0039232;
      rise_capacitance_range (0.003205, 0.0045818);
      fall_capacitance : 0.0038567;
      fall_capacitance_range (0.0031515, 0.0045808);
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
            "0.028982, 0.042755, 0.069192, 0.11269, 0.19933, 0.4589, 0.8914", \
            "0.041445, 0.055255, 0.082018, 0.12577, 0.21265, 0.47241, 0.90497", \
            "0.064337, 0.081942, 0.10868, 0.15257, 0.23964, 0.49966, 0.93234", \
            "0.088416, 0.11568, 0.15281, 0.19789, 0.28501, 0.54522, 0.97804", \
            "0.11854, 0.16036, 0.21774, 0.28342, 0.3764, 0.63656, 1.0695", \
            "0.15435, 0.2162, 0.3036, 0.40489, 0.54368, 0.81999, 1.2527", \
            "0.19065, 0.27603, 0.40008, 0.54779, 0.75301, 1.1337, 1.5744" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.02317, 0.041722, 0.078874, 0.14082, 0.26471, 0.63642, 1.2559", \
            "0.023698, 0.04175, 0.078919, 0.14087, 0.26473, 0.63644, 1.2559", \
            "0.037644, 0.049315, 0.080584, 0.14089, 0.26476, 0.63644, 1.256", \
            "0.059456, 0.074666, 0.098261, 0.14762, 0.26479, 0.63645, 1.2559", \
            "0.093787, 0.11709, 0.14886, 0.18802, 0.28222, 0.63644, 1.2559", \
            "0.14629, 0.18304, 0.23228, 0.28804, 0.36836, 0.65893, 1.2559", \
            "0.2186, 0.27236, 0.34656, 0.43012, 0.54316, 0.78613, 1.2927" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.026474, 0.038164, 0.060627, 0.097619, 0.17134, 0.39227, 0.76038", \
            "0.039225, 0.051106, 0.073916, 0.11114, 0.18506, 0.40613, 0.7743", \
            "0.062017, 0.078031, 0.10134, 0.13872, 0.21284, 0.43411, 0.80236", \
            "0.086995, 0.11185, 0.14564, 0.18537, 0.25946, 0.48087, 0.84922", \
            "0.12016, 0.15842, 0.21082, 0.27072, 0.35352, 0.57464, 0.94299", \
            "0.16289, 0.22024, 0.30059, 0.39325, 0.51992, 0.76327, 1.131", \
            "0.21157, 0.29188, 0.40728, 0.54335, 0.73128, 1.0786, 1.4617" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.018391, 0.033211, 0.062879, 0.11235, 0.21129, 0.50811, 1.0028", \
            "0.019083, 0.033236, 0.062927, 0.11241, 0.21132, 0.50812, 1.0028", \
            "0.032295, 0.041418, 0.065134, 0.11246, 0.21133, 0.50813, 1.0028", \
            "0.052824, 0.065525, 0.083733, 0.1206, 0.21163, 0.50815, 1.0028", \
            "0.085962, 0.1058, 0.13224, 0.1633, 0.23242, 0.50814, 1.0028", \
            "0.13791, 0.16994, 0.21168, 0.2582, 0.32291, 0.53773, 1.0028", \
            "0.21057, 0.25882, 0.32324, 0.39404, 0.48815, 0.67387, 1.0528" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0048285, 0.0049326, 0.0049924, 0.0049511, 0.0049197, 0.0047798, -0.00022745", \
            "0.0046132, 0.0047314, 0.0048425, 0.0049145, 0.0049676, 0.0049934, 0.0045952", \
            "0.0045294, 0.0046059, 0.0047091, 0.0048096, 0.0048895, 0.0049752, 0.0048881", \
            "0.0045544, 0.0045825, 0.0046374, 0.0047197, 0.0048214, 0.0049266, 0.0049917", \
            "0.0047386, 0.004699, 0.0046786, 0.0046928, 0.004754, 0.0048733, 0.0049172", \
            "0.0052431, 0.0051105, 0.0049784, 0.0048865, 0.0048325, 0.0048493, 0.0049134", \
            "0.0062964, 0.0060271, 0.0057303, 0.0054765, 0.0052396, 0.0050285, 0.0049759" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "-0.00057723, -0.00047718, -0.00042216, -0.00046745, -0.00050072, -0.00064102, -0.0056528", \
            "-0.00082876, -0.0006875, -0.00056454, -0.00048294, -0.00043158, -0.00040873, -0.00080957", \
            "-0.00094744, -0.00084779, -0.00071636, -0.00059593, -0.00051007, -0.00042937, -0.00052034", \
            "-0.00093683, -0.00089498, -0.00081262, -0.00070405, -0.00059093, -0.00048544, -0.00042601", \
            "-0.00074706, -0.00078168, -0.00079032, -0.00075308, -0.00066824, -0.0005384, -0.00049808", \
            "-0.00022012, -0.00034783, -0.00047705, -0.00056481, -0.00060169, -0.00056091, -0.00049264", \
            "0.00087039, 0.00061541, 0.00032251, 6.47e-05, -0.00017454, -0.00037263, -0.00041588" \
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
      capacitance : 0.0071155;
      rise_capacitance : 0.0071768;
      rise_capacitance_range (0.005844, 0.0084647);
      fall_capacitance : 0.0070542;
      fall_capacitance_range (0.0057861, 0.0084628);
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
            "0.026699, 0.043897, 0.076816, 0.1311, 0.23937, 0.56389, 1.1047", \
            "0.039254, 0.056472, 0.089725, 0.14428, 0.25276, 0.57743, 1.1183", \
            "0.060959, 0.083287, 0.11648, 0.17116, 0.27984, 0.60474, 1.1457", \
            "0.083293, 0.11788, 0.1616, 0.21654, 0.32528, 0.65036, 1.1914", \
            "0.11097, 0.16389, 0.23143, 0.30593, 0.41666, 0.74175, 1.2829", \
            "0.14358, 0.2217, 0.3248, 0.43972, 0.59416, 0.92513, 1.4661", \
            "0.17614, 0.28386, 0.43085, 0.59925, 0.82778, 1.2468, 1.7876" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.020627, 0.043834, 0.090316, 0.1678, 0.32278, 0.78774, 1.5627", \
            "0.021601, 0.043875, 0.090356, 0.16785, 0.32279, 0.78774, 1.5627", \
            "0.03604, 0.051031, 0.091293, 0.16789, 0.32285, 0.78776, 1.5627", \
            "0.057028, 0.076263, 0.10658, 0.17164, 0.32284, 0.78777, 1.5627", \
            "0.08986, 0.11943, 0.15702, 0.20654, 0.33295, 0.78774, 1.5627", \
            "0.13999, 0.18665, 0.24433, 0.30792, 0.40655, 0.79723, 1.5627", \
            "0.20962, 0.27752, 0.3647, 0.45893, 0.58541, 0.89822, 1.5761" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.024481, 0.039096, 0.067081, 0.11326, 0.2054, 0.48162, 0.9419", \
            "0.037298, 0.052107, 0.080457, 0.12687, 0.21918, 0.49551, 0.95583", \
            "0.05891, 0.079219, 0.10796, 0.15453, 0.24702, 0.52352, 0.98392", \
            "0.082301, 0.11382, 0.15362, 0.20116, 0.29369, 0.57033, 1.0308", \
            "0.11312, 0.16161, 0.22328, 0.29121, 0.38765, 0.66411, 1.1246", \
            "0.15271, 0.22522, 0.31997, 0.42503, 0.56589, 0.85252, 1.3126", \
            "0.19764, 0.29909, 0.43566, 0.59052, 0.79958, 1.1815, 1.6428" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.016355, 0.034925, 0.072044, 0.13392, 0.25769, 0.62901, 1.2479", \
            "0.017537, 0.034976, 0.072106, 0.13399, 0.25772, 0.62901, 1.2479", \
            "0.031085, 0.04278, 0.073537, 0.134, 0.25774, 0.62904, 1.2479", \
            "0.050897, 0.066932, 0.089945, 0.13934, 0.25775, 0.62902, 1.2479", \
            "0.08277, 0.10792, 0.13904, 0.17627, 0.27117, 0.62904, 1.2479", \
            "0.1326, 0.17318, 0.22201, 0.27463, 0.34972, 0.64416, 1.2479", \
            "0.20254, 0.26357, 0.33891, 0.41836, 0.52296, 0.75534, 1.2713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0084406, 0.0086879, 0.0088059, 0.0086929, 0.0088778, 0.0082829, -0.0029104", \
            "0.0080074, 0.0083114, 0.0085485, 0.008635, 0.0087736, 0.0087663, 0.0078006", \
            "0.0078761, 0.0080382, 0.0082797, 0.0084589, 0.0086465, 0.0087539, 0.0085252", \
            "0.0079548, 0.0079972, 0.0081282, 0.0082944, 0.008498, 0.0087022, 0.0084931", \
            "0.0083413, 0.008228, 0.008196, 0.008237, 0.0083766, 0.0085997, 0.0086485", \
            "0.009393, 0.0090372, 0.008746, 0.0085613, 0.008478, 0.0085475, 0.0085762", \
            "0.011544, 0.010853, 0.010181, 0.0096476, 0.0091721, 0.0088228, 0.0087536" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "-0.0016647, -0.0014134, -0.0013037, -0.0014085, -0.0012398, -0.0018205, -0.01302", \
            "-0.0021541, -0.0017995, -0.0015307, -0.0014194, -0.0013022, -0.0012983, -0.0022652", \
            "-0.0023501, -0.0021227, -0.001827, -0.0016026, -0.0014269, -0.0013194, -0.0015512", \
            "-0.00229, -0.0022138, -0.0020198, -0.0018008, -0.0015885, -0.0013903, -0.0016045", \
            "-0.0018898, -0.0019898, -0.0019957, -0.0019008, -0.0017232, -0.001488, -0.001445", \
            "-0.00079227, -0.0011362, -0.0014232, -0.0015939, -0.0016384, -0.0015296, -0.0015042", \
            "0.001427, 0.0007749, 0.00010602, -0.00043576, -0.00091656, -0.0012333, -0.0012903" \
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
      capacitance : 0.013684;
      rise_capacitance : 0.013805;
      rise_capacitance_range (0.01117, 0.016339);
      fall_capacitance : 0.013563;
      fall_capacitance_range (0.010985, 0.016335);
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
            "0.02665, 0.043861, 0.076814, 0.13117, 0.23958, 0.56453, 1.106", \
            "0.039199, 0.056444, 0.089706, 0.14435, 0.25296, 0.57806, 1.1196", \
            "0.060863, 0.08325, 0.11649, 0.17123, 0.28005, 0.60537, 1.147", \
            "0.083159, 0.1178, 0.1616, 0.21661, 0.32549, 0.65098, 1.1927", \
            "0.11078, 0.16378, 0.23138, 0.30599, 0.41685, 0.74235, 1.2842", \
            "0.14331, 0.22155, 0.32475, 0.43978, 0.59435, 0.92571, 1.4674", \
            "0.17587, 0.28369, 0.43078, 0.5993, 0.828, 1.2473, 1.7888" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.02065, 0.043866, 0.090398, 0.16797, 0.32314, 0.78863, 1.5645", \
            "0.021626, 0.043916, 0.090448, 0.16802, 0.32316, 0.78865, 1.5645", \
            "0.036082, 0.051172, 0.091361, 0.16806, 0.3232, 0.78866, 1.5645", \
            "0.057028, 0.076404, 0.10674, 0.17182, 0.32319, 0.78866, 1.5645", \
            "0.089874, 0.11948, 0.15723, 0.20672, 0.3333, 0.78865, 1.5645", \
            "0.13991, 0.18668, 0.24444, 0.3081, 0.40687, 0.79809, 1.5645", \
            "0.20951, 0.27752, 0.36479, 0.45912, 0.58572, 0.89898, 1.5779" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.024519, 0.039165, 0.06721, 0.11349, 0.20584, 0.48266, 0.94396", \
            "0.03733, 0.052186, 0.080569, 0.12711, 0.21961, 0.49655, 0.95789", \
            "0.058939, 0.079295, 0.10808, 0.15475, 0.24744, 0.52456, 0.98597", \
            "0.082307, 0.11388, 0.15375, 0.20137, 0.29411, 0.57135, 1.0328", \
            "0.11309, 0.16168, 0.22343, 0.29143, 0.38804, 0.6651, 1.1266", \
            "0.15262, 0.22526, 0.32011, 0.42529, 0.5663, 0.85346, 1.3145", \
            "0.19754, 0.29911, 0.43581, 0.59081, 0.80007, 1.1824, 1.6446" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.016489, 0.035096, 0.072294, 0.13431, 0.25835, 0.63048, 1.2507", \
            "0.017661, 0.035147, 0.072396, 0.13437, 0.25838, 0.63049, 1.2507", \
            "0.031194, 0.042949, 0.073849, 0.13437, 0.25839, 0.6305, 1.2507", \
            "0.051056, 0.067173, 0.090192, 0.13972, 0.25842, 0.6305, 1.2507", \
            "0.082929, 0.10811, 0.13937, 0.17663, 0.27177, 0.6305, 1.2507", \
            "0.13278, 0.1734, 0.22229, 0.27499, 0.35023, 0.64555, 1.2507", \
            "0.20266, 0.26377, 0.33922, 0.41878, 0.52353, 0.75655, 1.2739" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.016485, 0.01703, 0.017069, 0.017063, 0.017398, 0.016285, -0.0087323", \
            "0.01569, 0.01627, 0.016649, 0.016933, 0.017202, 0.015859, 0.015184", \
            "0.015435, 0.015764, 0.016198, 0.016604, 0.016951, 0.016869, 0.016665", \
            "0.015587, 0.015694, 0.015909, 0.016286, 0.016658, 0.016728, 0.017235", \
            "0.016379, 0.016147, 0.016073, 0.016155, 0.016423, 0.016767, 0.016946", \
            "0.018481, 0.017775, 0.017173, 0.016812, 0.016635, 0.01666, 0.016984", \
            "0.022795, 0.021406, 0.020054, 0.018984, 0.018058, 0.017321, 0.017175" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "-0.0031438, -0.0026352, -0.002571, -0.0025943, -0.0022816, -0.003375, -0.028416", \
            "-0.0040777, -0.0033976, -0.0029111, -0.002636, -0.002415, -0.003737, -0.0044048", \
            "-0.0044644, -0.0040068, -0.0034479, -0.0029727, -0.0026484, -0.002733, -0.0029319", \
            "-0.0043521, -0.0041816, -0.003828, -0.0033668, -0.0029665, -0.0029095, -0.0024059", \
            "-0.0035348, -0.0037385, -0.0037603, -0.0035722, -0.0032283, -0.0028589, -0.002691", \
            "-0.0013444, -0.0020243, -0.0026149, -0.0029454, -0.0030496, -0.0029544, -0.0026148", \
            "0.0031036, 0.0017952, 0.00045415, -0.00063347, -0.0015622, -0.0022422, -0.0023651" \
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
      capacitance : 0.0027327;
      rise_capacitance : 0.0027512;
      rise_capacitance_range (0.0023032, 0.0030333);
      fall_capacitance : 0.0027142;
      fall_capacitance_range (0.0022667, 0.0030329);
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
            "0.10224, 0.12369, 0.1591, 0.21443, 0.32327, 0.64818, 1.1891", \
            "0.11569, 0.1371, 0.17245, 0.22778, 0.33663, 0.66155, 1.2025", \
            "0.14337, 0.16466, 0.19999, 0.25537, 0.3643, 0.68929, 1.2303", \
            "0.18965, 0.21088, 0.2461, 0.30144, 0.41047, 0.73561, 1.2766", \
            "0.26571, 0.2897, 0.32589, 0.38098, 0.4896, 0.81461, 1.3557", \
            "0.37133, 0.40153, 0.44206, 0.49807, 0.60625, 0.93006, 1.4706", \
            "0.49779, 0.53645, 0.58558, 0.64553, 0.75345, 1.0761, 1.6154" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.034809, 0.055453, 0.099167, 0.17512, 0.3295, 0.79431, 1.5692", \
            "0.034818, 0.055499, 0.099236, 0.17517, 0.32951, 0.79432, 1.5692", \
            "0.034902, 0.055612, 0.099301, 0.17523, 0.32954, 0.79432, 1.5692", \
            "0.03608, 0.056242, 0.099479, 0.17524, 0.32956, 0.79434, 1.5693", \
            "0.047513, 0.064685, 0.10377, 0.17662, 0.3297, 0.79434, 1.5693", \
            "0.068526, 0.084604, 0.11796, 0.18445, 0.33274, 0.79485, 1.5692", \
            "0.096717, 0.11474, 0.14442, 0.20189, 0.341, 0.79766, 1.5703" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.11438, 0.13608, 0.16941, 0.2183, 0.31179, 0.58881, 1.0494", \
            "0.12743, 0.14909, 0.18237, 0.23125, 0.32475, 0.60177, 1.0623", \
            "0.15439, 0.17595, 0.20926, 0.25817, 0.35173, 0.6288, 1.0894", \
            "0.19953, 0.221, 0.25434, 0.30336, 0.39703, 0.67422, 1.1349", \
            "0.27495, 0.29855, 0.33318, 0.38245, 0.47593, 0.75303, 1.2137", \
            "0.37697, 0.40562, 0.44435, 0.49577, 0.58988, 0.86616, 1.3262", \
            "0.49341, 0.52908, 0.57505, 0.63083, 0.72625, 1.002, 1.4612" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.036834, 0.054543, 0.08926, 0.14852, 0.27032, 0.64084, 1.2596", \
            "0.036853, 0.054612, 0.089303, 0.14855, 0.27033, 0.64085, 1.2596", \
            "0.036914, 0.054717, 0.089459, 0.1486, 0.27034, 0.64086, 1.2596", \
            "0.037603, 0.055174, 0.089675, 0.1487, 0.27037, 0.64085, 1.2596", \
            "0.047905, 0.063191, 0.094662, 0.15098, 0.27089, 0.64087, 1.2596", \
            "0.068066, 0.082418, 0.10998, 0.16166, 0.2766, 0.64206, 1.2597", \
            "0.096493, 0.11138, 0.13627, 0.18149, 0.28815, 0.64701, 1.2619" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0067365, 0.0070295, 0.0072912, 0.007357, 0.0073752, 0.007224, 0.00040844", \
            "0.0066558, 0.0069192, 0.0071986, 0.0073277, 0.0074294, 0.0074692, 0.0069128", \
            "0.0065368, 0.0067639, 0.0070201, 0.0072249, 0.0073541, 0.0074472, 0.0073068", \
            "0.0064341, 0.006603, 0.0068074, 0.0069916, 0.007155, 0.0072903, 0.0073366", \
            "0.0064737, 0.0065752, 0.0067279, 0.0068987, 0.0070705, 0.0072489, 0.0072829", \
            "0.0068045, 0.0067953, 0.0068829, 0.0070087, 0.007168, 0.0073724, 0.0074812", \
            "0.0076179, 0.0074433, 0.0074224, 0.0074827, 0.0075959, 0.0078011, 0.0079302" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0099955, 0.010314, 0.010603, 0.010668, 0.010693, 0.010551, 0.0037487", \
            "0.0099166, 0.010214, 0.010513, 0.010638, 0.010743, 0.01079, 0.010243", \
            "0.0098095, 0.010072, 0.010356, 0.010546, 0.010673, 0.010765, 0.010631", \
            "0.0097118, 0.0099133, 0.010162, 0.010358, 0.010523, 0.010652, 0.0107", \
            "0.009757, 0.0098698, 0.010067, 0.010265, 0.010455, 0.010634, 0.010667", \
            "0.010105, 0.010083, 0.010189, 0.010345, 0.010534, 0.010752, 0.010859", \
            "0.010938, 0.010722, 0.010695, 0.010776, 0.010921, 0.011152, 0.011284" \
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
      capacitance : 0.0051195;
      rise_capacitance : 0.0051569;
      rise_capacitance_range (0.0042413, 0.0057066);
      fall_capacitance : 0.0050821;
      fall_capacitance_range (0.0041747, 0.0057056);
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
            "0.094028, 0.10607, 0.12567, 0.15472, 0.21006, 0.37332, 0.64437", \
            "0.10745, 0.11946, 0.13901, 0.16801, 0.22336, 0.38665, 0.6577", \
            "0.13513, 0.14706, 0.16653, 0.19551, 0.25094, 0.41433, 0.68545", \
            "0.18112, 0.19303, 0.21242, 0.24133, 0.29672, 0.46023, 0.73145", \
            "0.25425, 0.26844, 0.2896, 0.31907, 0.37414, 0.53712, 0.80825", \
            "0.35522, 0.37356, 0.39935, 0.43163, 0.48741, 0.64968, 0.9198", \
            "0.4762, 0.49935, 0.53213, 0.57073, 0.63005, 0.7914, 1.0607" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.03087, 0.041118, 0.062237, 0.099164, 0.17545, 0.40767, 0.79554", \
            "0.030879, 0.041154, 0.062365, 0.099193, 0.17548, 0.40767, 0.79555", \
            "0.030953, 0.041262, 0.062463, 0.09936, 0.17551, 0.40771, 0.79556", \
            "0.032752, 0.042444, 0.063075, 0.099494, 0.17561, 0.40769, 0.79555", \
            "0.044908, 0.053287, 0.070841, 0.10394, 0.1771, 0.40773, 0.79555", \
            "0.065562, 0.074372, 0.089746, 0.11786, 0.18471, 0.40993, 0.79614", \
            "0.093769, 0.10383, 0.1197, 0.14407, 0.20165, 0.41611, 0.79907" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.1056, 0.11795, 0.13726, 0.16419, 0.21291, 0.35289, 0.58411", \
            "0.11863, 0.13095, 0.15022, 0.1771, 0.22583, 0.36582, 0.59703", \
            "0.14561, 0.15785, 0.17706, 0.20398, 0.25275, 0.39282, 0.62407", \
            "0.19055, 0.20271, 0.22189, 0.24886, 0.29772, 0.43794, 0.66928", \
            "0.26329, 0.27712, 0.29782, 0.32572, 0.37484, 0.51476, 0.74601", \
            "0.36086, 0.37799, 0.40243, 0.43316, 0.48414, 0.62452, 0.85497", \
            "0.4718, 0.49309, 0.5233, 0.55927, 0.61424, 0.75531, 0.98531" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.033254, 0.04236, 0.059842, 0.08899, 0.14869, 0.33282, 0.64261", \
            "0.033259, 0.042402, 0.059919, 0.08905, 0.14873, 0.33284, 0.64262", \
            "0.033317, 0.042512, 0.060028, 0.089199, 0.14884, 0.33287, 0.64264", \
            "0.034272, 0.043261, 0.060601, 0.089425, 0.14894, 0.33288, 0.64264", \
            "0.045396, 0.053095, 0.068342, 0.094774, 0.15133, 0.33312, 0.64265", \
            "0.065965, 0.073353, 0.086837, 0.10989, 0.16184, 0.33735, 0.64394", \
            "0.094274, 0.1025, 0.11558, 0.13587, 0.18117, 0.34656, 0.64892" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.013176, 0.01354, 0.014032, 0.01432, 0.014527, 0.01449, 0.0066588", \
            "0.013001, 0.013347, 0.013789, 0.014218, 0.014472, 0.014674, 0.014061", \
            "0.012772, 0.013059, 0.013443, 0.01386, 0.014242, 0.014416, 0.01391", \
            "0.012597, 0.012797, 0.013097, 0.013426, 0.013783, 0.014167, 0.014142", \
            "0.012728, 0.012826, 0.013027, 0.01328, 0.013617, 0.014063, 0.014095", \
            "0.01348, 0.013393, 0.013442, 0.013592, 0.013854, 0.014263, 0.014512", \
            "0.015252, 0.014871, 0.014694, 0.014689, 0.014801, 0.01516, 0.015462" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.019016, 0.019425, 0.019965, 0.020276, 0.020498, 0.020481, 0.012676", \
            "0.018859, 0.019243, 0.01974, 0.020174, 0.020439, 0.020651, 0.020056", \
            "0.018658, 0.018986, 0.019433, 0.019862, 0.020231, 0.0204, 0.019914", \
            "0.018497, 0.018728, 0.019094, 0.019488, 0.019888, 0.020273, 0.020242", \
            "0.018646, 0.018746, 0.018982, 0.019306, 0.019701, 0.020184, 0.020228", \
            "0.019441, 0.019319, 0.019368, 0.019554, 0.019876, 0.020358, 0.020624", \
            "0.021253, 0.020813, 0.020585, 0.020581, 0.020738, 0.021174, 0.02151" \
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
  cell (sa13_xor2_gdi) {
    area : 9.6768;
    cell_leakage_power : 2252.3;
    leakage_power () {
      value : 741.29;
      when : "!A&!B";
    }
    leakage_power () {
      value : 3975.9;
      when : "!A&B";
    }
    leakage_power () {
      value : 736.67;
      when : "A&!B";
    }
    leakage_power () {
      value : 3555.5;
      when : "A&B";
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
      capacitance : 0.0038379;
      rise_capacitance : 0.003956;
      rise_capacitance_range (0.003136, 0.0043067);
      fall_capacitance : 0.0037199;
      fall_capacitance_range (0.0029677, 0.0043016);
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.009049;
      rise_capacitance : 0.0088155;
      rise_capacitance_range (0.0061968, 0.010538);
      fall_capacitance : 0.0092824;
      fall_capacitance_range (0.005256, 0.011592);
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.10073, 0.44307, 0.76382, 1.1514, 1.7848, 3.3419, 5.5417", \
            "0.13413, 0.46012, 0.78024, 1.1688, 1.803, 3.3608, 5.5609", \
            "0.20117, 0.49955, 0.81641, 1.2053, 1.8405, 3.3993, 5.5997", \
            "0.31378, 0.57313, 0.88245, 1.2698, 1.9048, 3.4643, 5.6651", \
            "0.51948, 0.72865, 1.0228, 1.4048, 2.0371, 3.5957, 5.7968", \
            "0.87271, 1.0403, 1.3121, 1.6836, 2.309, 3.8629, 6.0633", \
            "1.425, 1.5683, 1.8186, 2.1766, 2.7918, 4.3367, 6.5342" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.28042, 0.67493, 0.9729, 1.3799, 2.0926, 3.9192, 6.5553", \
            "0.32872, 0.68006, 0.97439, 1.3806, 2.093, 3.9194, 6.5554", \
            "0.41035, 0.68872, 0.97684, 1.3819, 2.0937, 3.9197, 6.5555", \
            "0.4951, 0.69925, 0.97978, 1.3834, 2.0946, 3.9202, 6.5558", \
            "0.56549, 0.71059, 0.98331, 1.3856, 2.0961, 3.9211, 6.5564", \
            "0.58485, 0.71828, 0.98712, 1.3883, 2.0983, 3.9229, 6.5578", \
            "0.59506, 0.72701, 0.99296, 1.393, 2.1023, 3.9262, 6.5606" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.57988, 0.72292, 0.96975, 1.3237, 1.9335, 3.4606, 5.6216", \
            "0.59757, 0.74023, 0.98695, 1.3411, 1.9511, 3.4785, 5.6396", \
            "0.63495, 0.77719, 1.0235, 1.3775, 1.9877, 3.5156, 5.677", \
            "0.69896, 0.84108, 1.087, 1.4406, 2.0508, 3.5791, 5.7409", \
            "0.83085, 0.97258, 1.2178, 1.5709, 2.1807, 3.7093, 5.8716", \
            "1.1037, 1.2442, 1.4878, 1.8394, 2.4482, 3.9763, 6.1393", \
            "1.5951, 1.7328, 1.9726, 2.3206, 2.9261, 4.4522, 6.6154" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.61018, 0.76758, 1.048, 1.4598, 2.1812, 4.0118, 6.6235", \
            "0.61018, 0.76761, 1.048, 1.4598, 2.1812, 4.0118, 6.6235", \
            "0.61019, 0.76765, 1.0481, 1.46, 2.1814, 4.0119, 6.6235", \
            "0.6102, 0.76769, 1.0482, 1.4601, 2.1815, 4.012, 6.6236", \
            "0.61023, 0.76778, 1.0485, 1.4604, 2.1818, 4.0122, 6.6238", \
            "0.61038, 0.76817, 1.0491, 1.4612, 2.1827, 4.013, 6.6244", \
            "0.6116, 0.76994, 1.0513, 1.4636, 2.185, 4.0151, 6.6263" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.59198, 0.73155, 0.97401, 1.3239, 1.9301, 3.4603, 5.6443", \
            "0.60469, 0.7441, 0.98659, 1.3366, 1.943, 3.4732, 5.6571", \
            "0.62874, 0.76789, 1.0102, 1.3602, 1.9668, 3.4974, 5.6813", \
            "0.6615, 0.80063, 1.0426, 1.3924, 1.9992, 3.5304, 5.7146", \
            "0.71066, 0.84964, 1.0912, 1.4408, 2.0476, 3.5796, 5.7644", \
            "0.78137, 0.92033, 1.1616, 1.5108, 2.1175, 3.65, 5.8355", \
            "0.8709, 1.0089, 1.2488, 1.5978, 2.2041, 3.7369, 5.923" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.55588, 0.7076, 0.97954, 1.3818, 2.0928, 3.9189, 6.5549", \
            "0.55588, 0.7076, 0.97953, 1.3818, 2.0928, 3.9189, 6.5549", \
            "0.55588, 0.7076, 0.97958, 1.3819, 2.0928, 3.9188, 6.5548", \
            "0.55589, 0.70764, 0.97969, 1.382, 2.0929, 3.9189, 6.5548", \
            "0.5561, 0.70787, 0.97995, 1.3823, 2.0932, 3.919, 6.5549", \
            "0.55633, 0.70849, 0.98073, 1.3829, 2.0936, 3.9193, 6.5551", \
            "0.55495, 0.70743, 0.98017, 1.383, 2.0945, 3.9198, 6.5555" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.59775, 0.74157, 0.99022, 1.3464, 1.9582, 3.4865, 5.6475", \
            "0.58897, 0.73262, 0.98116, 1.3373, 1.9493, 3.4777, 5.6387", \
            "0.58276, 0.72576, 0.97366, 1.3296, 1.9419, 3.471, 5.6324", \
            "0.58767, 0.7295, 0.97577, 1.3308, 1.9431, 3.4733, 5.6357", \
            "0.61526, 0.75465, 0.99779, 1.3503, 1.9614, 3.4929, 5.6573", \
            "0.68573, 0.82047, 1.0587, 1.4073, 2.0155, 3.5476, 5.7155", \
            "0.76558, 0.91459, 1.1663, 1.5164, 2.1219, 3.6542, 5.827" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.61018, 0.76753, 1.0477, 1.4592, 2.1804, 4.011, 6.6228", \
            "0.61017, 0.7675, 1.0477, 1.4592, 2.1804, 4.011, 6.6228", \
            "0.61015, 0.76755, 1.0479, 1.4594, 2.1806, 4.0111, 6.6228", \
            "0.61021, 0.76786, 1.0485, 1.4602, 2.1813, 4.0116, 6.6232", \
            "0.61352, 0.77106, 1.0515, 1.463, 2.1838, 4.0135, 6.6247", \
            "0.66836, 0.81166, 1.0763, 1.4773, 2.1934, 4.0198, 6.6296", \
            "0.81309, 0.94057, 1.1808, 1.5541, 2.2368, 4.0392, 6.6427" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0040075, 0.0082818, 0.011122, 0.010392, 0.015656, 0.0041599, 0.0010112", \
            "0.0039239, 0.0084699, 0.011357, 0.013265, 0.01568, 0.017271, 0.0039288", \
            "0.0051234, 0.0089088, 0.011591, 0.013585, 0.015749, 0.018205, 0.013993", \
            "0.0067424, 0.0096673, 0.012019, 0.013916, 0.015888, 0.018252, 0.020639", \
            "0.009169, 0.01113, 0.012954, 0.014502, 0.016243, 0.018649, 0.019033", \
            "0.012624, 0.013654, 0.01475, 0.015812, 0.017079, 0.019031, 0.020891", \
            "0.016779, 0.017123, 0.017544, 0.017998, 0.018654, 0.019978, 0.021355" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0094407, 0.0095605, 0.0096895, 0.010289, 0.017628, 0.0097108, 0.0065781", \
            "0.0092695, 0.0093764, 0.009868, 0.013144, 0.017639, 0.02327, 0.0094292", \
            "0.009148, 0.0092406, 0.0099966, 0.01339, 0.017664, 0.024183, 0.024155", \
            "0.0091016, 0.0091771, 0.010196, 0.013567, 0.017713, 0.024192, 0.030792", \
            "0.0092084, 0.0092575, 0.010614, 0.013791, 0.017844, 0.024495, 0.029139", \
            "0.0096324, 0.0096451, 0.011442, 0.014355, 0.018174, 0.024639, 0.030897", \
            "0.010566, 0.010946, 0.01297, 0.01545, 0.01891, 0.025124, 0.031125" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0073054, 0.0088968, 0.011932, 0.01467, 0.017244, 0.0061655, 0.023569", \
            "0.0075401, 0.0089276, 0.012086, 0.014579, 0.017137, 0.018512, 0.023442", \
            "0.0080639, 0.009175, 0.012144, 0.014534, 0.017037, 0.019972, 0.023346", \
            "0.0085984, 0.0096129, 0.012298, 0.01458, 0.017058, 0.020555, 0.023323", \
            "0.0091732, 0.010509, 0.01275, 0.014845, 0.017216, 0.020506, 0.023412", \
            "0.010848, 0.012119, 0.013813, 0.015606, 0.017785, 0.021097, 0.023815", \
            "0.013767, 0.014512, 0.015698, 0.017128, 0.019029, 0.022121, 0.024761" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0081737, 0.0099075, 0.0099412, 0.010283, 0.0173, 0.024306, 0.010197", \
            "0.0084593, 0.0097932, 0.0099914, 0.012317, 0.017109, 0.024113, 0.0099818", \
            "0.0094255, 0.0099566, 0.010063, 0.01264, 0.017039, 0.024019, 0.017964", \
            "0.010168, 0.010181, 0.010177, 0.012825, 0.017142, 0.024057, 0.017924", \
            "0.010868, 0.010654, 0.010515, 0.013565, 0.01759, 0.024364, 0.027551", \
            "0.011724, 0.011463, 0.012508, 0.015146, 0.018825, 0.025268, 0.02824", \
            "0.013532, 0.014489, 0.016104, 0.018226, 0.021344, 0.027222, 0.033109" \
          );
        }
      }
    }
  }
}
