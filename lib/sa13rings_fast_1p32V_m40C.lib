/* sa13rings_fast_1p32V_m40C: sa13rings standard cells, IHP SG13G2. Characterised by sa13/charlib.py
   from Magic RC-extracted layouts with ngspice and the kit's PSP models. Generated: do not edit. */
library (sa13rings_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sa13rings_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sa13rings_fast_1p32V_m40C;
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
    cell_leakage_power : 52.3;
    leakage_power () {
      value : 75.549;
      when : "!A";
    }
    leakage_power () {
      value : 29.051;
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
      capacitance : 0.0040912;
      rise_capacitance : 0.0041172;
      rise_capacitance_range (0.0033893, 0.0045662);
      fall_capacitance : 0.0040652;
      fall_capacitance_range (0.0033237, 0.0045663);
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
            "0.013193, 0.018877, 0.029751, 0.047514, 0.082777, 0.18827, 0.36397", \
            "0.022547, 0.03031, 0.041506, 0.059334, 0.094662, 0.20027, 0.37602", \
            "0.031692, 0.044357, 0.062349, 0.083613, 0.11897, 0.22458, 0.40037", \
            "0.040263, 0.058002, 0.083882, 0.11507, 0.15945, 0.26536, 0.44111", \
            "0.050051, 0.074405, 0.11054, 0.15526, 0.2202, 0.34725, 0.5229", \
            "0.059929, 0.09298, 0.14257, 0.20486, 0.29761, 0.48328, 0.68694", \
            "0.066596, 0.1098, 0.17532, 0.25824, 0.38336, 0.64083, 0.92877" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0091316, 0.016809, 0.032254, 0.058024, 0.1096, 0.26433, 0.52222", \
            "0.015923, 0.02102, 0.03353, 0.058065, 0.10964, 0.26436, 0.52222", \
            "0.026744, 0.035235, 0.047281, 0.065856, 0.1111, 0.26437, 0.52226", \
            "0.039974, 0.052137, 0.06971, 0.090805, 0.12738, 0.26539, 0.52223", \
            "0.060688, 0.077952, 0.103, 0.13344, 0.17734, 0.2912, 0.52452", \
            "0.094661, 0.11856, 0.1539, 0.19731, 0.26072, 0.38651, 0.57767", \
            "0.14555, 0.17727, 0.22483, 0.28393, 0.37127, 0.54678, 0.74269" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.012515, 0.017303, 0.026454, 0.041365, 0.070987, 0.15962, 0.30726", \
            "0.022249, 0.029153, 0.03891, 0.053911, 0.083579, 0.17233, 0.32001", \
            "0.032711, 0.044195, 0.060334, 0.079315, 0.10925, 0.198, 0.34573", \
            "0.043525, 0.059953, 0.083552, 0.11163, 0.15131, 0.24106, 0.38875", \
            "0.057686, 0.080726, 0.11436, 0.15526, 0.21394, 0.32741, 0.47504", \
            "0.076209, 0.10795, 0.15501, 0.21312, 0.29827, 0.46592, 0.6479", \
            "0.097868, 0.13979, 0.20278, 0.28154, 0.39845, 0.63405, 0.89354" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0073169, 0.013427, 0.025737, 0.046286, 0.087421, 0.21083, 0.41653", \
            "0.013402, 0.017592, 0.02718, 0.046352, 0.087518, 0.21085, 0.41655", \
            "0.023696, 0.030687, 0.040587, 0.054539, 0.089521, 0.21092, 0.41655", \
            "0.036711, 0.046958, 0.061355, 0.078546, 0.10642, 0.21281, 0.41655", \
            "0.057639, 0.072505, 0.093541, 0.11853, 0.15435, 0.24069, 0.42083", \
            "0.092037, 0.11351, 0.14406, 0.1804, 0.23263, 0.33515, 0.47812", \
            "0.14356, 0.17312, 0.21567, 0.26676, 0.34012, 0.48423, 0.64354" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0067819, 0.0070122, 0.0071614, 0.007249, 0.0073454, 0.0073804, 0.0070587", \
            "0.0066821, 0.0067539, 0.0068824, 0.0070385, 0.0071253, 0.0072384, 0.0072558", \
            "0.0071104, 0.0070208, 0.0069644, 0.0069792, 0.0070676, 0.0071822, 0.007239", \
            "0.0081073, 0.007841, 0.0075781, 0.0073938, 0.0072628, 0.0072427, 0.0073005", \
            "0.010375, 0.0098881, 0.0093081, 0.008775, 0.0082614, 0.0077376, 0.0075412", \
            "0.015236, 0.014475, 0.013449, 0.012394, 0.011187, 0.0096344, 0.0087257", \
            "0.024057, 0.023008, 0.021494, 0.019767, 0.017597, 0.014393, 0.012122" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "-0.0013922, -0.0011541, -0.0010044, -0.00090924, -0.00083205, -0.00080228, -0.0011136", \
            "-0.0016261, -0.001501, -0.0013173, -0.0011266, -0.00099271, -0.0008863, -0.00086059", \
            "-0.0012975, -0.0013538, -0.001347, -0.0012623, -0.0011186, -0.00095665, -0.00089367", \
            "-0.00038595, -0.00064323, -0.00086739, -0.00099061, -0.0010264, -0.00095881, -0.00088073", \
            "0.0017993, 0.0012755, 0.00068261, 0.00018373, -0.00024662, -0.0006071, -0.00071872", \
            "0.0065899, 0.0057333, 0.0045978, 0.0034912, 0.0023123, 0.00094787, 0.00022695", \
            "0.015358, 0.014161, 0.012442, 0.010521, 0.0082105, 0.0050895, 0.0030828" \
          );
        }
      }
    }
  }
  cell (sa13_inv_x2) {
    area : 6.4512;
    cell_leakage_power : 104.61;
    leakage_power () {
      value : 151.11;
      when : "!A";
    }
    leakage_power () {
      value : 58.11;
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
      capacitance : 0.0078485;
      rise_capacitance : 0.0079022;
      rise_capacitance_range (0.0065122, 0.008847);
      fall_capacitance : 0.0077948;
      fall_capacitance_range (0.0063866, 0.0088462);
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
            "0.012756, 0.019832, 0.033355, 0.055514, 0.099576, 0.23151, 0.45131", \
            "0.021782, 0.031417, 0.045121, 0.067338, 0.11149, 0.24353, 0.46337", \
            "0.030449, 0.046163, 0.067246, 0.09163, 0.13579, 0.26784, 0.48772", \
            "0.038538, 0.060552, 0.091006, 0.12658, 0.17661, 0.30861, 0.52846", \
            "0.04767, 0.077918, 0.12064, 0.17199, 0.24512, 0.39049, 0.61017", \
            "0.056702, 0.097801, 0.15654, 0.2285, 0.33375, 0.54092, 0.77419", \
            "0.062431, 0.11613, 0.19382, 0.28989, 0.43272, 0.72217, 1.0417" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0084619, 0.01812, 0.037463, 0.069748, 0.13433, 0.32811, 0.65106", \
            "0.015384, 0.021933, 0.038231, 0.069795, 0.13437, 0.32813, 0.65107", \
            "0.025907, 0.036421, 0.050757, 0.075374, 0.13482, 0.32814, 0.65109", \
            "0.03874, 0.053891, 0.074538, 0.098713, 0.14727, 0.32817, 0.65109", \
            "0.05898, 0.080399, 0.11, 0.14485, 0.1945, 0.34531, 0.65109", \
            "0.092202, 0.12198, 0.16375, 0.21358, 0.28523, 0.42968, 0.6866", \
            "0.14253, 0.18197, 0.23815, 0.30627, 0.40547, 0.60192, 0.83154" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.012123, 0.01812, 0.029484, 0.048097, 0.085117, 0.19599, 0.38071", \
            "0.021563, 0.030133, 0.041949, 0.060661, 0.097749, 0.20871, 0.39347", \
            "0.03155, 0.045818, 0.064708, 0.086298, 0.1234, 0.23442, 0.4192", \
            "0.041896, 0.062293, 0.089981, 0.12196, 0.16649, 0.27744, 0.4622", \
            "0.055404, 0.083997, 0.12362, 0.17045, 0.23629, 0.36386, 0.54841", \
            "0.073043, 0.11249, 0.16809, 0.23494, 0.33112, 0.51763, 0.7215", \
            "0.093786, 0.14588, 0.22043, 0.31132, 0.44406, 0.70766, 0.99481" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0068291, 0.0145, 0.029929, 0.055681, 0.10722, 0.26186, 0.51959", \
            "0.012982, 0.018321, 0.030918, 0.055761, 0.10728, 0.26189, 0.5196", \
            "0.02306, 0.031708, 0.043353, 0.061982, 0.10809, 0.26192, 0.51961", \
            "0.035765, 0.048462, 0.065353, 0.085159, 0.12148, 0.26214, 0.5196", \
            "0.056182, 0.074667, 0.099306, 0.12791, 0.16835, 0.28213, 0.52016", \
            "0.089862, 0.11657, 0.15246, 0.19405, 0.25276, 0.3683, 0.56138", \
            "0.14086, 0.17746, 0.22743, 0.28578, 0.36845, 0.52932, 0.70991" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.012404, 0.012889, 0.013228, 0.013313, 0.013554, 0.013218, 0.013646", \
            "0.012248, 0.012402, 0.012719, 0.012992, 0.013158, 0.01333, 0.013479", \
            "0.013137, 0.012908, 0.012812, 0.012883, 0.013022, 0.0133, 0.013411", \
            "0.015163, 0.014515, 0.013944, 0.013553, 0.01335, 0.013354, 0.013473", \
            "0.019744, 0.018538, 0.017233, 0.016118, 0.015099, 0.014195, 0.013891", \
            "0.029522, 0.027631, 0.025281, 0.022978, 0.020495, 0.017489, 0.015844", \
            "0.047211, 0.044606, 0.041062, 0.037219, 0.032613, 0.026167, 0.021827" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "-0.0035288, -0.0029912, -0.0026328, -0.0025626, -0.0023513, -0.0026775, -0.002258", \
            "-0.0039414, -0.0036375, -0.0032006, -0.0028508, -0.002626, -0.0024444, -0.0023236", \
            "-0.0032365, -0.0033805, -0.0033263, -0.0031084, -0.0028492, -0.0025101, -0.0024169", \
            "-0.0013687, -0.0019945, -0.0024719, -0.0026991, -0.0027131, -0.0025755, -0.0024337", \
            "0.0030612, 0.0017601, 0.00044368, -0.00057534, -0.0013893, -0.0019767, -0.0021472", \
            "0.012706, 0.01058, 0.0080032, 0.0056226, 0.0032602, 0.00069146, -0.0005989", \
            "0.030301, 0.027326, 0.023316, 0.019079, 0.014274, 0.0081634, 0.0044035" \
          );
        }
      }
    }
  }
  cell (sa13_inv_x4) {
    area : 9.6768;
    cell_leakage_power : 209.21;
    leakage_power () {
      value : 302.21;
      when : "!A";
    }
    leakage_power () {
      value : 116.22;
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
      capacitance : 0.015492;
      rise_capacitance : 0.0156;
      rise_capacitance_range (0.012787, 0.017517);
      fall_capacitance : 0.015384;
      fall_capacitance_range (0.012529, 0.017515);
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
            "0.012949, 0.020065, 0.033631, 0.05585, 0.10003, 0.23233, 0.45273", \
            "0.022036, 0.031651, 0.045388, 0.067675, 0.11194, 0.24434, 0.46479", \
            "0.030801, 0.046481, 0.067519, 0.091952, 0.1362, 0.26863, 0.48913", \
            "0.039006, 0.06096, 0.091357, 0.12693, 0.17702, 0.30938, 0.52984", \
            "0.048312, 0.078425, 0.12109, 0.17244, 0.24561, 0.39122, 0.6115", \
            "0.057582, 0.09846, 0.15712, 0.22905, 0.33435, 0.54173, 0.77544", \
            "0.063527, 0.11698, 0.19457, 0.29058, 0.43347, 0.72316, 1.0431" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.0086424, 0.018275, 0.037687, 0.070043, 0.13479, 0.32903, 0.65278", \
            "0.015543, 0.022048, 0.038521, 0.070141, 0.1348, 0.32906, 0.65279", \
            "0.026067, 0.03663, 0.05091, 0.075758, 0.13539, 0.32904, 0.6528", \
            "0.038995, 0.054114, 0.074728, 0.098931, 0.14761, 0.32909, 0.65281", \
            "0.059453, 0.080699, 0.11025, 0.14513, 0.19483, 0.34614, 0.65279", \
            "0.092911, 0.12243, 0.16406, 0.21393, 0.28563, 0.43037, 0.68808", \
            "0.14324, 0.18252, 0.23867, 0.30673, 0.40597, 0.60268, 0.83282" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.012349, 0.018397, 0.029828, 0.048531, 0.08573, 0.19713, 0.38274", \
            "0.021872, 0.030419, 0.042276, 0.061075, 0.098355, 0.20984, 0.39548", \
            "0.032006, 0.046224, 0.065093, 0.086684, 0.124, 0.23553, 0.4212", \
            "0.042444, 0.062771, 0.090442, 0.12245, 0.16704, 0.27852, 0.46417", \
            "0.056153, 0.08463, 0.1242, 0.17103, 0.23697, 0.36487, 0.55031", \
            "0.074043, 0.11329, 0.16887, 0.23571, 0.33198, 0.51882, 0.72329", \
            "0.095051, 0.14691, 0.22138, 0.31228, 0.44514, 0.70913, 0.99688" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.0070428, 0.014749, 0.030254, 0.056133, 0.10791, 0.26327, 0.52221", \
            "0.013169, 0.018493, 0.03128, 0.056197, 0.10799, 0.26328, 0.52222", \
            "0.023282, 0.031953, 0.043573, 0.062437, 0.10894, 0.26335, 0.52225", \
            "0.036132, 0.048787, 0.065628, 0.085524, 0.12215, 0.26356, 0.52224", \
            "0.056681, 0.07505, 0.099701, 0.12838, 0.16883, 0.28336, 0.52276", \
            "0.090623, 0.11707, 0.15293, 0.19453, 0.25337, 0.3693, 0.56366", \
            "0.14166, 0.17813, 0.22806, 0.2864, 0.36919, 0.53049, 0.71176" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.02479, 0.025804, 0.026538, 0.026722, 0.026811, 0.026547, 0.027388", \
            "0.024542, 0.024836, 0.02548, 0.025992, 0.026316, 0.026751, 0.027051", \
            "0.026322, 0.025864, 0.025674, 0.025766, 0.026007, 0.026653, 0.026908", \
            "0.030365, 0.029076, 0.02793, 0.027171, 0.026761, 0.026765, 0.02701", \
            "0.039532, 0.037123, 0.034505, 0.032273, 0.030207, 0.028437, 0.027686", \
            "0.059063, 0.0553, 0.050596, 0.045981, 0.041017, 0.035011, 0.031646", \
            "0.094412, 0.089215, 0.082134, 0.074444, 0.065225, 0.05234, 0.043663" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "-0.0069481, -0.0057801, -0.0050603, -0.0049056, -0.0048429, -0.0051233, -0.0043273", \
            "-0.0076997, -0.0070947, -0.0062102, -0.0054823, -0.0050872, -0.0046778, -0.0044292", \
            "-0.0062986, -0.0065809, -0.0064586, -0.0060471, -0.0055591, -0.004838, -0.0046215", \
            "-0.0025902, -0.0038173, -0.0047657, -0.0052105, -0.0052018, -0.0049597, -0.0046673", \
            "0.0062627, 0.00368, 0.0010523, -0.00097557, -0.0026139, -0.0037727, -0.0042611", \
            "0.025503, 0.021288, 0.016151, 0.011396, 0.0066821, 0.0015531, -0.0011086", \
            "0.060649, 0.054728, 0.046732, 0.038275, 0.028678, 0.016475, 0.0089648" \
          );
        }
      }
    }
  }
  cell (sa13_buf_x2) {
    area : 9.6768;
    cell_leakage_power : 265.36;
    leakage_power () {
      value : 356.32;
      when : "!A";
    }
    leakage_power () {
      value : 174.41;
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
      capacitance : 0.0029564;
      rise_capacitance : 0.00297;
      rise_capacitance_range (0.0024235, 0.0031572);
      fall_capacitance : 0.0029429;
      fall_capacitance_range (0.0023817, 0.0031571);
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
            "0.044125, 0.053383, 0.068285, 0.091024, 0.13538, 0.26752, 0.4874", \
            "0.056531, 0.065734, 0.080588, 0.10336, 0.14776, 0.27992, 0.49981", \
            "0.079934, 0.089366, 0.10422, 0.12696, 0.17131, 0.30349, 0.52341", \
            "0.10697, 0.11784, 0.13365, 0.15656, 0.20083, 0.33284, 0.55272", \
            "0.14302, 0.15601, 0.17391, 0.19758, 0.24168, 0.37344, 0.593", \
            "0.19109, 0.20661, 0.2282, 0.25434, 0.29894, 0.43003, 0.64937", \
            "0.24843, 0.26646, 0.29253, 0.32356, 0.37124, 0.50279, 0.72176" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015328, 0.024049, 0.04207, 0.073444, 0.13757, 0.33122, 0.65419", \
            "0.015333, 0.024122, 0.042142, 0.073467, 0.13763, 0.33123, 0.65419", \
            "0.017501, 0.025439, 0.042676, 0.073708, 0.13773, 0.33124, 0.65422", \
            "0.02277, 0.030452, 0.045939, 0.075336, 0.13817, 0.33127, 0.65421", \
            "0.030745, 0.038745, 0.053107, 0.079756, 0.14008, 0.33189, 0.6543", \
            "0.043183, 0.051844, 0.066194, 0.089396, 0.14504, 0.33349, 0.65519", \
            "0.059288, 0.069264, 0.084975, 0.10693, 0.15677, 0.33797, 0.65749" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.049555, 0.05868, 0.072546, 0.092518, 0.13024, 0.24151, 0.42638", \
            "0.061413, 0.070482, 0.084328, 0.10431, 0.14205, 0.25334, 0.43822", \
            "0.08446, 0.093605, 0.10749, 0.12754, 0.16535, 0.27666, 0.46154", \
            "0.1111, 0.12152, 0.13643, 0.15701, 0.19494, 0.30605, 0.49088", \
            "0.14508, 0.15731, 0.17412, 0.19577, 0.23405, 0.34528, 0.52972", \
            "0.18763, 0.20201, 0.22201, 0.24612, 0.2856, 0.39646, 0.58092", \
            "0.23443, 0.25102, 0.275, 0.3033, 0.34618, 0.45842, 0.64262" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015759, 0.023229, 0.037648, 0.062151, 0.11259, 0.26668, 0.52437", \
            "0.015818, 0.023299, 0.037743, 0.062229, 0.11263, 0.26671, 0.52437", \
            "0.01739, 0.024363, 0.038249, 0.062395, 0.11273, 0.26676, 0.52441", \
            "0.022726, 0.029336, 0.0421, 0.064801, 0.11384, 0.26679, 0.52439", \
            "0.03089, 0.037553, 0.049413, 0.07034, 0.11701, 0.26798, 0.52472", \
            "0.042889, 0.050449, 0.061976, 0.080691, 0.12323, 0.27047, 0.52619", \
            "0.059392, 0.067095, 0.079988, 0.097773, 0.13612, 0.27646, 0.52919" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.010571, 0.010963, 0.01147, 0.011625, 0.011881, 0.011994, 0.011572", \
            "0.010391, 0.010693, 0.011109, 0.011485, 0.01176, 0.011969, 0.011989", \
            "0.010487, 0.010599, 0.010851, 0.011074, 0.011359, 0.011628, 0.011659", \
            "0.011208, 0.011081, 0.011188, 0.011368, 0.011644, 0.011933, 0.012056", \
            "0.013075, 0.012561, 0.012401, 0.01245, 0.012612, 0.012888, 0.013026", \
            "0.017326, 0.016123, 0.015546, 0.015311, 0.015273, 0.015432, 0.015553", \
            "0.025109, 0.023066, 0.021757, 0.021118, 0.020753, 0.020641, 0.020722" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015614, 0.016041, 0.016575, 0.016733, 0.017011, 0.017137, 0.01671", \
            "0.015449, 0.01579, 0.016232, 0.016531, 0.016783, 0.01701, 0.017018", \
            "0.015567, 0.015721, 0.016056, 0.016375, 0.016686, 0.016945, 0.016953", \
            "0.016349, 0.016216, 0.016378, 0.016635, 0.016955, 0.017252, 0.01737", \
            "0.018352, 0.017741, 0.017619, 0.017729, 0.017956, 0.018275, 0.018413", \
            "0.022734, 0.021386, 0.020766, 0.020599, 0.020651, 0.020889, 0.021033", \
            "0.030559, 0.028408, 0.026952, 0.026346, 0.026088, 0.026111, 0.026245" \
          );
        }
      }
    }
  }
  cell (sa13_buf_x4) {
    area : 14.515;
    cell_leakage_power : 530.73;
    leakage_power () {
      value : 712.63;
      when : "!A";
    }
    leakage_power () {
      value : 348.82;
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
      capacitance : 0.0057009;
      rise_capacitance : 0.0057299;
      rise_capacitance_range (0.0046341, 0.0060978);
      fall_capacitance : 0.0056718;
      fall_capacitance_range (0.0045538, 0.0060985);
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
            "0.041215, 0.046481, 0.054942, 0.067155, 0.089941, 0.15655, 0.26694", \
            "0.053622, 0.058848, 0.067261, 0.07945, 0.10227, 0.1689, 0.2793", \
            "0.076579, 0.082056, 0.0906, 0.10279, 0.12553, 0.19217, 0.3026", \
            "0.10265, 0.10905, 0.11864, 0.13145, 0.15436, 0.22081, 0.33112", \
            "0.13749, 0.14508, 0.15644, 0.17073, 0.19434, 0.26052, 0.37063", \
            "0.18415, 0.1929, 0.20666, 0.22378, 0.24974, 0.31619, 0.42578", \
            "0.24, 0.24992, 0.26615, 0.28689, 0.31754, 0.38712, 0.49692" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.013742, 0.018142, 0.026944, 0.042177, 0.073717, 0.17039, 0.33224", \
            "0.013731, 0.018226, 0.027015, 0.042289, 0.073816, 0.17041, 0.33226", \
            "0.016093, 0.020145, 0.028318, 0.042862, 0.074034, 0.17046, 0.33229", \
            "0.021424, 0.025358, 0.03287, 0.046266, 0.075591, 0.1708, 0.33226", \
            "0.029385, 0.033796, 0.041215, 0.052946, 0.0801, 0.17219, 0.33292", \
            "0.041795, 0.046331, 0.054414, 0.065974, 0.089386, 0.1758, 0.33451", \
            "0.058305, 0.062999, 0.0722, 0.084767, 0.10685, 0.18533, 0.33915" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.046494, 0.051743, 0.059914, 0.071153, 0.091118, 0.14768, 0.24079", \
            "0.058368, 0.063571, 0.071699, 0.082938, 0.10291, 0.15951, 0.25262", \
            "0.081078, 0.086414, 0.0946, 0.10587, 0.12592, 0.18259, 0.27572", \
            "0.10679, 0.11289, 0.12205, 0.13406, 0.1546, 0.21128, 0.30428", \
            "0.13961, 0.14669, 0.15735, 0.17074, 0.19226, 0.24926, 0.34231", \
            "0.18075, 0.189, 0.20165, 0.21746, 0.2413, 0.29936, 0.39197", \
            "0.22607, 0.23534, 0.25015, 0.26912, 0.2971, 0.35896, 0.45226" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.014418, 0.018314, 0.025611, 0.037722, 0.062453, 0.13896, 0.26819", \
            "0.014465, 0.018381, 0.025698, 0.037869, 0.062524, 0.13897, 0.26821", \
            "0.016326, 0.019861, 0.02675, 0.03841, 0.062911, 0.13907, 0.26826", \
            "0.021614, 0.02519, 0.031592, 0.042291, 0.065334, 0.13977, 0.26828", \
            "0.029853, 0.033353, 0.039675, 0.049463, 0.070702, 0.14236, 0.2695", \
            "0.041897, 0.045909, 0.052586, 0.061937, 0.080538, 0.14711, 0.27196", \
            "0.058352, 0.062445, 0.06976, 0.079632, 0.097443, 0.15815, 0.27788" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.020782, 0.021329, 0.021962, 0.022637, 0.023091, 0.023303, 0.023224", \
            "0.020414, 0.020764, 0.021364, 0.02206, 0.022495, 0.022934, 0.023385", \
            "0.020773, 0.020797, 0.02108, 0.021465, 0.021986, 0.022701, 0.023007", \
            "0.022372, 0.022028, 0.021977, 0.022188, 0.022538, 0.023378, 0.02381", \
            "0.026418, 0.025407, 0.024811, 0.024626, 0.024738, 0.025203, 0.025627", \
            "0.035325, 0.033357, 0.031764, 0.03093, 0.030496, 0.03048, 0.030762", \
            "0.051273, 0.048334, 0.045283, 0.043391, 0.042135, 0.041308, 0.041238" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.03008, 0.030655, 0.03134, 0.032046, 0.032534, 0.032778, 0.032719", \
            "0.029758, 0.03013, 0.030794, 0.031473, 0.032029, 0.032456, 0.032901", \
            "0.030151, 0.030213, 0.030587, 0.031135, 0.031793, 0.032591, 0.032882", \
            "0.031917, 0.031504, 0.031492, 0.031794, 0.032342, 0.033107, 0.033532", \
            "0.036231, 0.035056, 0.034398, 0.03429, 0.034526, 0.035159, 0.035626", \
            "0.045346, 0.043229, 0.041419, 0.04059, 0.040292, 0.04051, 0.040895", \
            "0.061307, 0.058355, 0.055058, 0.052981, 0.051798, 0.051264, 0.051388" \
          );
        }
      }
    }
  }
  cell (sa13_tiehi) {
    area : 6.4512;
    cell_leakage_power : 112.74;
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
    cell_leakage_power : 112.75;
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
    cell_leakage_power : 0.94498;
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
    cell_leakage_power : 1.1297;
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
    cell_leakage_power : 1.2443;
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
    cell_leakage_power : 933.54;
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
    cell_leakage_power : 4821.7;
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
