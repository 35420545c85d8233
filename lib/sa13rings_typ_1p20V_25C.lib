/* sa13rings_typ_1p20V_25C: sa13rings standard cells, IHP SG13G2. Characterised by sa13/charlib.py
   from Magic RC-extracted layouts with ngspice and the kit's PSP models. Generated: do not edit. */
library (sa13rings_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sa13rings_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sa13rings_typ_1p20V_25C;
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
    cell_leakage_power : 47.372;
    leakage_power () {
      value : 40.652;
      when : "!A";
    }
    leakage_power () {
      value : 54.092;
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
      capacitance : 0.0041698;
      rise_capacitance : 0.0042054;
      rise_capacitance_range (0.0034607, 0.0047739);
      fall_capacitance : 0.0041342;
      fall_capacitance_range (0.0033957, 0.0047732);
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
            "0.019669, 0.028596, 0.045625, 0.0735, 0.12892, 0.29482, 0.57119", \
            "0.031873, 0.04081, 0.057912, 0.08597, 0.14157, 0.30766, 0.5841", \
            "0.047331, 0.062558, 0.083631, 0.11164, 0.16731, 0.33359, 0.61013", \
            "0.062527, 0.085305, 0.11709, 0.15411, 0.21069, 0.377, 0.65363", \
            "0.080798, 0.11371, 0.16097, 0.21673, 0.29458, 0.46416, 0.74075", \
            "0.10173, 0.14783, 0.21576, 0.29828, 0.41532, 0.63789, 0.91554", \
            "0.12151, 0.18303, 0.27513, 0.38933, 0.55579, 0.87786, 1.2211" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.014897, 0.026895, 0.050954, 0.091085, 0.17137, 0.41222, 0.81364", \
            "0.018358, 0.027952, 0.050995, 0.091126, 0.17142, 0.41222, 0.81365", \
            "0.032674, 0.042071, 0.05845, 0.092894, 0.17147, 0.41224, 0.81366", \
            "0.050082, 0.063972, 0.083418, 0.11021, 0.17679, 0.41224, 0.81366", \
            "0.07627, 0.09732, 0.12646, 0.16051, 0.21401, 0.41771, 0.81366", \
            "0.11696, 0.14767, 0.19153, 0.24284, 0.31416, 0.48054, 0.82594", \
            "0.17502, 0.21733, 0.27901, 0.35318, 0.45688, 0.65443, 0.93349" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.017581, 0.024711, 0.038275, 0.060501, 0.10472, 0.23716, 0.45781", \
            "0.029969, 0.037609, 0.051345, 0.073731, 0.11809, 0.25065, 0.47135", \
            "0.04604, 0.059454, 0.077896, 0.10076, 0.14519, 0.27788, 0.49865", \
            "0.062916, 0.083276, 0.11141, 0.14392, 0.19075, 0.32345, 0.54426", \
            "0.084762, 0.11486, 0.15738, 0.20697, 0.27548, 0.41492, 0.63559", \
            "0.11281, 0.15593, 0.21844, 0.29298, 0.39738, 0.59327, 0.81896", \
            "0.14484, 0.20335, 0.28968, 0.395, 0.54575, 0.83237, 1.134" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.011064, 0.020014, 0.037947, 0.067853, 0.12768, 0.30716, 0.6063", \
            "0.014688, 0.021424, 0.038, 0.067908, 0.12774, 0.30718, 0.60631", \
            "0.027586, 0.034849, 0.046371, 0.07065, 0.12783, 0.30722, 0.60632", \
            "0.044041, 0.055153, 0.070373, 0.08927, 0.13529, 0.30718, 0.60633", \
            "0.069691, 0.087035, 0.11039, 0.13703, 0.17562, 0.31675, 0.60632", \
            "0.11011, 0.13666, 0.17289, 0.21402, 0.27004, 0.38662, 0.62709", \
            "0.16847, 0.20623, 0.25919, 0.32046, 0.40373, 0.55785, 0.74752" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0059676, 0.00615, 0.0062708, 0.0062733, 0.0062679, 0.0064011, 0.0059659", \
            "0.0057409, 0.0058711, 0.0060314, 0.0061307, 0.006218, 0.0063166, 0.0063046", \
            "0.0057606, 0.0057946, 0.005875, 0.0059863, 0.0060917, 0.0062465, 0.0062953", \
            "0.005986, 0.0059371, 0.0059215, 0.0059487, 0.0060261, 0.0061915, 0.0062717", \
            "0.0066136, 0.0064452, 0.006285, 0.0061783, 0.0061136, 0.0061589, 0.0062282", \
            "0.0081018, 0.0077588, 0.0073722, 0.0070305, 0.0067051, 0.0064143, 0.0063386", \
            "0.010965, 0.010403, 0.0096963, 0.0090133, 0.0082765, 0.0073821, 0.0069015" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "-0.00099906, -0.00083333, -0.0007178, -0.00071295, -0.00072493, -0.00060694, -0.0010334", \
            "-0.0012995, -0.0011297, -0.00093856, -0.00082201, -0.0007425, -0.0006593, -0.0006656", \
            "-0.0013402, -0.0012708, -0.0011415, -0.000994, -0.00085895, -0.00072128, -0.00067531", \
            "-0.0011461, -0.0011752, -0.0011561, -0.0010801, -0.00095443, -0.00078496, -0.00071162", \
            "-0.00054591, -0.00070449, -0.00084326, -0.0009176, -0.00092743, -0.00083265, -0.00075736", \
            "0.00091829, 0.00057244, 0.00019069, -0.00013445, -0.00042155, -0.00063046, -0.00066462", \
            "0.0037627, 0.0031882, 0.0024672, 0.0017781, 0.0010591, 0.00023779, -0.00016548" \
          );
        }
      }
    }
  }
  cell (sa13_inv_x2) {
    area : 6.4512;
    cell_leakage_power : 94.749;
    leakage_power () {
      value : 81.313;
      when : "!A";
    }
    leakage_power () {
      value : 108.18;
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
      capacitance : 0.0076496;
      rise_capacitance : 0.007721;
      rise_capacitance_range (0.006368, 0.0088489);
      fall_capacitance : 0.0075782;
      fall_capacitance_range (0.0062461, 0.0088477);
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
            "0.018374, 0.029492, 0.050674, 0.085441, 0.15468, 0.36212, 0.70774", \
            "0.030342, 0.041748, 0.063042, 0.097978, 0.1674, 0.37499, 0.72067", \
            "0.044789, 0.063989, 0.088769, 0.12371, 0.19322, 0.40096, 0.74673", \
            "0.058864, 0.087526, 0.12493, 0.16709, 0.23661, 0.44441, 0.79025", \
            "0.075676, 0.11705, 0.17282, 0.2363, 0.32343, 0.53156, 0.87739", \
            "0.094748, 0.15266, 0.23319, 0.32769, 0.45877, 0.70638, 1.0521", \
            "0.11233, 0.18959, 0.2991, 0.43079, 0.61846, 0.97514, 1.3584" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.013413, 0.028436, 0.058558, 0.10878, 0.20925, 0.51065, 1.013", \
            "0.017475, 0.029355, 0.058605, 0.10886, 0.20929, 0.51067, 1.013", \
            "0.031376, 0.043114, 0.064524, 0.10957, 0.20934, 0.51069, 1.013", \
            "0.048002, 0.065507, 0.088649, 0.12364, 0.21171, 0.51069, 1.013", \
            "0.073066, 0.099628, 0.1339, 0.17298, 0.24212, 0.51179, 1.013", \
            "0.11234, 0.15104, 0.20276, 0.26101, 0.34138, 0.55875, 1.0157", \
            "0.16869, 0.22194, 0.29504, 0.37961, 0.49543, 0.71747, 1.0946" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.016519, 0.025409, 0.042289, 0.070024, 0.12529, 0.2909, 0.56686", \
            "0.02864, 0.038356, 0.055428, 0.083281, 0.1387, 0.30442, 0.58041", \
            "0.043777, 0.060707, 0.082383, 0.11036, 0.16584, 0.33168, 0.60773", \
            "0.059576, 0.08524, 0.11831, 0.15523, 0.2114, 0.37726, 0.65335", \
            "0.079981, 0.11787, 0.16796, 0.22424, 0.30075, 0.46868, 0.74467", \
            "0.10614, 0.16037, 0.23424, 0.31936, 0.43582, 0.65217, 0.92786", \
            "0.13592, 0.20947, 0.31192, 0.43278, 0.60193, 0.91817, 1.2498" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.010013, 0.021189, 0.043646, 0.081082, 0.15596, 0.38062, 0.75506", \
            "0.014166, 0.022494, 0.043698, 0.081176, 0.15599, 0.38064, 0.75507", \
            "0.026573, 0.035803, 0.050678, 0.082548, 0.15608, 0.38066, 0.75508", \
            "0.042441, 0.056441, 0.074483, 0.098552, 0.16027, 0.38067, 0.75509", \
            "0.067071, 0.089022, 0.11636, 0.14679, 0.19413, 0.38433, 0.75507", \
            "0.10628, 0.13963, 0.18207, 0.2285, 0.29111, 0.43971, 0.76332", \
            "0.16302, 0.21042, 0.27269, 0.34203, 0.43432, 0.60566, 0.85746" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.01049, 0.010879, 0.011125, 0.010209, 0.01107, 0.010833, 0.0015941", \
            "0.010054, 0.010362, 0.010681, 0.010853, 0.011027, 0.011146, 0.010402", \
            "0.010137, 0.010214, 0.010389, 0.010608, 0.010859, 0.011068, 0.010968", \
            "0.010609, 0.010486, 0.010449, 0.010527, 0.010722, 0.011003, 0.011157", \
            "0.011913, 0.011487, 0.011125, 0.010916, 0.010826, 0.010938, 0.011031", \
            "0.014947, 0.014079, 0.013192, 0.012482, 0.011851, 0.011348, 0.011243", \
            "0.020739, 0.019319, 0.017697, 0.01623, 0.014727, 0.013024, 0.012175" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "-0.002528, -0.0021377, -0.0019121, -0.0028826, -0.0019955, -0.0022401, -0.011495", \
            "-0.0031194, -0.0027092, -0.0023321, -0.0021144, -0.0019596, -0.0018608, -0.0026187", \
            "-0.0031464, -0.0029881, -0.0027076, -0.0024071, -0.0021226, -0.0019365, -0.0020545", \
            "-0.0027308, -0.0028063, -0.002758, -0.0025774, -0.0023135, -0.0020327, -0.001896", \
            "-0.0014777, -0.001881, -0.0021917, -0.0023239, -0.0023019, -0.0021127, -0.0020221", \
            "0.0015125, 0.00063766, -0.00023608, -0.0009018, -0.0014407, -0.0017878, -0.0018299", \
            "0.0072705, 0.00582, 0.0041645, 0.0026935, 0.0012436, -0.00029011, -0.00099388" \
          );
        }
      }
    }
  }
  cell (sa13_inv_x4) {
    area : 9.6768;
    cell_leakage_power : 189.5;
    leakage_power () {
      value : 162.62;
      when : "!A";
    }
    leakage_power () {
      value : 216.37;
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
      capacitance : 0.014743;
      rise_capacitance : 0.014881;
      rise_capacitance_range (0.012184, 0.017107);
      fall_capacitance : 0.014605;
      fall_capacitance_range (0.011997, 0.017105);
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
            "0.018397, 0.029539, 0.05075, 0.08558, 0.15495, 0.36278, 0.70905", \
            "0.03035, 0.041786, 0.063125, 0.09812, 0.16767, 0.37564, 0.72197", \
            "0.044785, 0.064013, 0.088841, 0.12385, 0.19348, 0.40161, 0.74802", \
            "0.058844, 0.087548, 0.12501, 0.16722, 0.23686, 0.44505, 0.79154", \
            "0.075681, 0.11706, 0.17289, 0.23644, 0.32367, 0.53218, 0.87865", \
            "0.094746, 0.1527, 0.23329, 0.32786, 0.45906, 0.70694, 1.0533", \
            "0.11237, 0.18965, 0.29922, 0.43099, 0.61881, 0.97579, 1.3596" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.013449, 0.028493, 0.058657, 0.10896, 0.20959, 0.5115, 1.0147", \
            "0.017492, 0.029495, 0.058727, 0.10904, 0.20963, 0.51152, 1.0147", \
            "0.031425, 0.043188, 0.064699, 0.10987, 0.20969, 0.51154, 1.0147", \
            "0.048022, 0.065521, 0.088761, 0.12397, 0.21205, 0.51154, 1.0147", \
            "0.073057, 0.099645, 0.13392, 0.17313, 0.24242, 0.51263, 1.0147", \
            "0.1123, 0.15115, 0.20286, 0.26118, 0.34165, 0.55946, 1.0174", \
            "0.16872, 0.22199, 0.29516, 0.3798, 0.49574, 0.71807, 1.096" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.016612, 0.025544, 0.042482, 0.070314, 0.12577, 0.29196, 0.56887", \
            "0.028723, 0.038477, 0.055591, 0.08357, 0.13918, 0.30547, 0.58242", \
            "0.043889, 0.060847, 0.082565, 0.11064, 0.16631, 0.33272, 0.60972", \
            "0.059696, 0.0854, 0.11853, 0.1555, 0.21184, 0.37828, 0.65532", \
            "0.080133, 0.11805, 0.16822, 0.22456, 0.3012, 0.46965, 0.7466", \
            "0.10628, 0.16059, 0.23453, 0.31974, 0.43637, 0.65307, 0.9297", \
            "0.13611, 0.20972, 0.31226, 0.43324, 0.6026, 0.91929, 1.2515" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.010145, 0.021353, 0.043898, 0.08146, 0.1566, 0.38203, 0.75775", \
            "0.014264, 0.022617, 0.043938, 0.081545, 0.15664, 0.38205, 0.75776", \
            "0.026693, 0.035999, 0.050906, 0.083013, 0.15673, 0.38208, 0.75778", \
            "0.042599, 0.056671, 0.074731, 0.098871, 0.16086, 0.38208, 0.75777", \
            "0.067312, 0.089219, 0.11662, 0.14709, 0.19467, 0.38567, 0.75777", \
            "0.10649, 0.1398, 0.18237, 0.22887, 0.29164, 0.44087, 0.76588", \
            "0.16324, 0.21068, 0.27302, 0.34247, 0.43494, 0.60667, 0.85969" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.020612, 0.021363, 0.021814, 0.02181, 0.021748, 0.021303, 0.0038806", \
            "0.019736, 0.020307, 0.020947, 0.02129, 0.0217, 0.021882, 0.020304", \
            "0.019893, 0.020042, 0.020416, 0.020782, 0.021235, 0.021723, 0.021214", \
            "0.020863, 0.02059, 0.020524, 0.020629, 0.021042, 0.021557, 0.021896", \
            "0.023464, 0.0226, 0.021879, 0.021441, 0.021244, 0.021469, 0.021567", \
            "0.029548, 0.02779, 0.026017, 0.024579, 0.023315, 0.022295, 0.022077", \
            "0.041128, 0.038278, 0.035021, 0.032076, 0.029066, 0.02565, 0.023949" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "-0.0048013, -0.0040081, -0.0035897, -0.0036282, -0.0037116, -0.0041779, -0.02163", \
            "-0.0059434, -0.0051607, -0.0044208, -0.0039814, -0.0036064, -0.0034654, -0.0050717", \
            "-0.0059951, -0.0056873, -0.0050972, -0.0045659, -0.0040622, -0.0036124, -0.0041847", \
            "-0.005142, -0.0053174, -0.0052119, -0.0048883, -0.0043546, -0.0038262, -0.0035355", \
            "-0.002648, -0.0034615, -0.0040838, -0.0043636, -0.0043393, -0.0039588, -0.0038755", \
            "0.003342, 0.0015792, -0.00016457, -0.0015119, -0.0025946, -0.0032996, -0.0033952", \
            "0.014848, 0.011943, 0.0086269, 0.0056814, 0.0027769, -0.00030005, -0.0017159" \
          );
        }
      }
    }
  }
  cell (sa13_buf_x2) {
    area : 9.6768;
    cell_leakage_power : 152.16;
    leakage_power () {
      value : 184.15;
      when : "!A";
    }
    leakage_power () {
      value : 120.17;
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
      capacitance : 0.002914;
      rise_capacitance : 0.0029334;
      rise_capacitance_range (0.0024227, 0.0031623);
      fall_capacitance : 0.0028946;
      fall_capacitance_range (0.0023819, 0.0031621);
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
            "0.064585, 0.078374, 0.10112, 0.13655, 0.20615, 0.41384, 0.75956", \
            "0.077732, 0.091465, 0.11417, 0.14957, 0.21921, 0.42691, 0.77264", \
            "0.10458, 0.1182, 0.14085, 0.1763, 0.24597, 0.45376, 0.79953", \
            "0.14319, 0.15785, 0.18073, 0.21604, 0.28568, 0.49348, 0.83929", \
            "0.19689, 0.21455, 0.23933, 0.27497, 0.34429, 0.55156, 0.89721", \
            "0.26847, 0.29074, 0.32, 0.35724, 0.4262, 0.63291, 0.97789", \
            "0.35283, 0.38007, 0.41621, 0.45829, 0.52817, 0.73356, 1.078" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.022226, 0.035651, 0.063994, 0.11321, 0.21326, 0.51457, 1.0169", \
            "0.022236, 0.035719, 0.064048, 0.11328, 0.21329, 0.51458, 1.0169", \
            "0.022549, 0.035944, 0.064143, 0.11333, 0.21328, 0.51457, 1.0169", \
            "0.027692, 0.039388, 0.06573, 0.11368, 0.21338, 0.51461, 1.0169", \
            "0.038092, 0.049118, 0.072156, 0.11707, 0.21447, 0.51468, 1.0169", \
            "0.054009, 0.066079, 0.086393, 0.12568, 0.21831, 0.51601, 1.0173", \
            "0.074777, 0.088609, 0.10911, 0.14308, 0.2271, 0.51886, 1.0189" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.075046, 0.088737, 0.10944, 0.13924, 0.19558, 0.36181, 0.63799", \
            "0.087545, 0.10118, 0.12185, 0.15163, 0.20798, 0.37421, 0.65039", \
            "0.11335, 0.1269, 0.14759, 0.17747, 0.23389, 0.40017, 0.67639", \
            "0.15196, 0.16624, 0.18727, 0.21724, 0.27367, 0.43999, 0.71623", \
            "0.20496, 0.22176, 0.24491, 0.27604, 0.33286, 0.49873, 0.77475", \
            "0.27266, 0.29334, 0.32046, 0.35398, 0.4116, 0.5775, 0.853", \
            "0.34794, 0.37296, 0.40594, 0.44406, 0.50417, 0.66962, 0.94469" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.023595, 0.034475, 0.055499, 0.091137, 0.16446, 0.38836, 0.76273", \
            "0.023617, 0.034538, 0.055569, 0.091244, 0.16448, 0.38838, 0.76274", \
            "0.023791, 0.034693, 0.055706, 0.091279, 0.16457, 0.38841, 0.76276", \
            "0.027973, 0.037754, 0.057388, 0.09206, 0.1647, 0.38838, 0.76274", \
            "0.038157, 0.047447, 0.065192, 0.097557, 0.16734, 0.38877, 0.76276", \
            "0.054145, 0.063977, 0.079975, 0.10827, 0.17395, 0.39153, 0.76386", \
            "0.075063, 0.085961, 0.10207, 0.12713, 0.18609, 0.39626, 0.76681" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0084755, 0.0088283, 0.0092032, 0.009414, 0.0094084, 0.0093196, 0.0096504", \
            "0.0083387, 0.0086494, 0.0090086, 0.0092896, 0.0094563, 0.0095377, 0.0095454", \
            "0.0081717, 0.0084052, 0.0086859, 0.0089489, 0.0091179, 0.0092576, 0.0093235", \
            "0.0082012, 0.0083284, 0.0085493, 0.0087617, 0.0089594, 0.0091811, 0.0092755", \
            "0.0085904, 0.0085797, 0.0087036, 0.0088731, 0.0090881, 0.0093514, 0.0094867", \
            "0.009724, 0.0094685, 0.0094292, 0.0095053, 0.0096625, 0.0099228, 0.010088", \
            "0.012056, 0.011394, 0.011125, 0.011058, 0.01111, 0.01131, 0.011479" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.012652, 0.013029, 0.013424, 0.013653, 0.013646, 0.013565, 0.01391", \
            "0.012514, 0.012862, 0.013255, 0.013529, 0.01368, 0.013763, 0.013785", \
            "0.012367, 0.012644, 0.012979, 0.013235, 0.013418, 0.013544, 0.013611", \
            "0.012406, 0.012576, 0.012851, 0.013117, 0.013361, 0.013578, 0.013664", \
            "0.012843, 0.01283, 0.012992, 0.01321, 0.013458, 0.013722, 0.013847", \
            "0.014052, 0.013739, 0.013717, 0.013836, 0.014038, 0.014326, 0.014482", \
            "0.016471, 0.015708, 0.015407, 0.01537, 0.015472, 0.015721, 0.015894" \
          );
        }
      }
    }
  }
  cell (sa13_buf_x4) {
    area : 14.515;
    cell_leakage_power : 304.33;
    leakage_power () {
      value : 368.32;
      when : "!A";
    }
    leakage_power () {
      value : 240.33;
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
      capacitance : 0.0054788;
      rise_capacitance : 0.0055175;
      rise_capacitance_range (0.0044849, 0.0059648);
      fall_capacitance : 0.00544;
      fall_capacitance_range (0.0044086, 0.0059638);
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
            "0.059756, 0.067515, 0.080166, 0.098847, 0.13432, 0.23878, 0.41214", \
            "0.072888, 0.080618, 0.093217, 0.11187, 0.14733, 0.25182, 0.4252", \
            "0.099667, 0.10732, 0.11982, 0.13845, 0.1739, 0.27847, 0.45192", \
            "0.13702, 0.14558, 0.15873, 0.17747, 0.21283, 0.31731, 0.49076", \
            "0.18849, 0.19907, 0.21438, 0.23432, 0.26988, 0.37393, 0.54699", \
            "0.25718, 0.27036, 0.28951, 0.31263, 0.34961, 0.45302, 0.62565", \
            "0.33845, 0.3542, 0.37784, 0.40624, 0.44776, 0.5515, 0.72309" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.01974, 0.026411, 0.040159, 0.064083, 0.11351, 0.26409, 0.51567", \
            "0.019716, 0.026443, 0.04026, 0.064199, 0.11357, 0.26411, 0.51569", \
            "0.020128, 0.026824, 0.04048, 0.064291, 0.11364, 0.26412, 0.51571", \
            "0.025839, 0.031567, 0.043654, 0.06591, 0.11418, 0.26417, 0.51571", \
            "0.036195, 0.041887, 0.052697, 0.072268, 0.11739, 0.26494, 0.51581", \
            "0.051905, 0.058602, 0.069417, 0.086043, 0.12572, 0.26782, 0.51716", \
            "0.07274, 0.080157, 0.09234, 0.10876, 0.14274, 0.27413, 0.52006" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.069779, 0.077629, 0.089789, 0.10649, 0.13621, 0.22056, 0.35945", \
            "0.082276, 0.090086, 0.1022, 0.11888, 0.14858, 0.23294, 0.37184", \
            "0.10806, 0.1158, 0.12787, 0.1446, 0.1744, 0.25882, 0.39777", \
            "0.14562, 0.15398, 0.16659, 0.18357, 0.21346, 0.29789, 0.43686", \
            "0.1965, 0.20647, 0.22093, 0.23941, 0.27033, 0.35512, 0.49362", \
            "0.26134, 0.27356, 0.29123, 0.31257, 0.34567, 0.43097, 0.56947", \
            "0.33359, 0.34802, 0.3696, 0.39543, 0.43288, 0.52044, 0.65822" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.021467, 0.027098, 0.037779, 0.055408, 0.091351, 0.20245, 0.38999", \
            "0.021458, 0.027146, 0.037838, 0.05555, 0.091421, 0.20247, 0.39", \
            "0.021655, 0.027383, 0.038101, 0.055613, 0.09164, 0.20249, 0.39003", \
            "0.026417, 0.031375, 0.041029, 0.057493, 0.092247, 0.20263, 0.39003", \
            "0.036647, 0.041566, 0.050313, 0.065335, 0.097611, 0.20449, 0.39044", \
            "0.052718, 0.058023, 0.066764, 0.079669, 0.10827, 0.2098, 0.39321", \
            "0.073725, 0.079421, 0.089126, 0.10184, 0.12678, 0.21921, 0.39784" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.016623, 0.017106, 0.01772, 0.018253, 0.018655, 0.018588, 0.01837", \
            "0.016334, 0.016737, 0.017309, 0.017894, 0.018189, 0.018519, 0.018643", \
            "0.016038, 0.016311, 0.016738, 0.017211, 0.017546, 0.018037, 0.01826", \
            "0.016181, 0.016291, 0.01654, 0.016905, 0.017332, 0.017925, 0.01822", \
            "0.017066, 0.016952, 0.01702, 0.017237, 0.017592, 0.018162, 0.018546", \
            "0.019551, 0.018996, 0.018733, 0.018708, 0.018869, 0.019325, 0.019718", \
            "0.024511, 0.023298, 0.022483, 0.022122, 0.022003, 0.022187, 0.022532" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.024126, 0.024669, 0.025324, 0.025897, 0.026313, 0.026255, 0.026051", \
            "0.023862, 0.02431, 0.024946, 0.025564, 0.025843, 0.026144, 0.02627", \
            "0.023612, 0.023932, 0.024435, 0.024966, 0.02544, 0.025893, 0.026098", \
            "0.023791, 0.023915, 0.024259, 0.024717, 0.025265, 0.025874, 0.026143", \
            "0.02478, 0.024625, 0.024722, 0.02501, 0.025454, 0.026098, 0.026478", \
            "0.027425, 0.026761, 0.026455, 0.026471, 0.026721, 0.027287, 0.027708", \
            "0.032531, 0.031216, 0.030255, 0.029866, 0.02981, 0.030131, 0.030536" \
          );
        }
      }
    }
  }
  cell (sa13_tiehi) {
    area : 6.4512;
    cell_leakage_power : 27.631;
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
    cell_leakage_power : 27.636;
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
    cell_leakage_power : 0.78097;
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
    cell_leakage_power : 0.93365;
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
    cell_leakage_power : 1.0283;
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
    cell_leakage_power : 235.62;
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
    cell_leakage_power : 1285.2;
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
    cell_leakage_power : 1166.6;
    leakage_power () {
      value : 160.85;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1286.5;
      when : "!A&B";
    }
    leakage_power () {
      value : 135.41;
      when : "A&!B";
    }
    leakage_power () {
      value : 3083.7;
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
      capacitance : 0.0041101;
      rise_capacitance : 0.0042249;
      rise_capacitance_range (0.0033399, 0.0044989);
      fall_capacitance : 0.0039953;
      fall_capacitance_range (0.0031182, 0.0044951);
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0097449;
      rise_capacitance : 0.0094955;
      rise_capacitance_range (0.0068604, 0.011294);
      fall_capacitance : 0.0099942;
      fall_capacitance_range (0.0057303, 0.011925);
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
            "0.095077, 0.23391, 0.391, 0.59484, 0.94051, 1.8225, 3.111", \
            "0.12215, 0.25082, 0.40721, 0.61154, 0.9579, 1.8408, 3.1297", \
            "0.17903, 0.29196, 0.44474, 0.64819, 0.99454, 1.8781, 3.1677", \
            "0.27037, 0.36682, 0.51354, 0.71419, 1.0589, 1.9419, 3.232", \
            "0.43807, 0.51957, 0.65717, 0.85257, 1.193, 2.0727, 3.3623", \
            "0.74843, 0.81976, 0.94738, 1.1355, 1.4691, 2.341, 3.6273", \
            "1.2672, 1.3317, 1.4508, 1.6312, 1.9569, 2.8181, 4.0975" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.20409, 0.34552, 0.50477, 0.73343, 1.144, 2.2299, 3.8442", \
            "0.22666, 0.3492, 0.50614, 0.73416, 1.1444, 2.2301, 3.8443", \
            "0.25498, 0.35461, 0.50817, 0.73531, 1.1451, 2.2304, 3.8445", \
            "0.27836, 0.35983, 0.51026, 0.73664, 1.146, 2.231, 3.8448", \
            "0.28946, 0.36423, 0.51266, 0.73836, 1.1474, 2.2319, 3.8455", \
            "0.29926, 0.37083, 0.51647, 0.74122, 1.1497, 2.2337, 3.847", \
            "0.33567, 0.40037, 0.53212, 0.74933, 1.155, 2.2374, 3.85" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.3037, 0.37736, 0.5049, 0.68947, 1.0122, 1.8402, 3.0434", \
            "0.32173, 0.39494, 0.52234, 0.70696, 1.0298, 1.8581, 3.0615", \
            "0.35955, 0.43261, 0.55964, 0.74408, 1.067, 1.8957, 3.0992", \
            "0.42476, 0.49765, 0.62441, 0.80857, 1.1314, 1.9602, 3.1641", \
            "0.55964, 0.63195, 0.75785, 0.94129, 1.2636, 2.0923, 3.2965", \
            "0.83783, 0.90851, 1.0321, 1.2133, 1.5336, 2.361, 3.5652", \
            "1.3351, 1.4024, 1.5218, 1.6987, 2.0143, 2.8369, 4.0399" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.29975, 0.37912, 0.5224, 0.737, 1.122, 2.1303, 3.6123", \
            "0.29976, 0.37915, 0.52246, 0.73706, 1.122, 2.1303, 3.6123", \
            "0.29976, 0.37918, 0.52253, 0.73716, 1.1221, 2.1303, 3.6123", \
            "0.29978, 0.37923, 0.52266, 0.73731, 1.1222, 2.1304, 3.6124", \
            "0.29985, 0.37941, 0.52298, 0.73769, 1.1226, 2.1307, 3.6126", \
            "0.30056, 0.3805, 0.52428, 0.73903, 1.1239, 2.1316, 3.6133", \
            "0.31515, 0.38992, 0.53038, 0.7438, 1.1276, 2.1343, 3.6154" \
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
            "0.30889, 0.38175, 0.51, 0.69846, 1.0322, 1.9016, 3.182", \
            "0.32097, 0.39348, 0.52169, 0.71022, 1.0441, 1.9135, 3.194", \
            "0.34125, 0.41382, 0.54178, 0.73021, 1.0643, 1.9341, 3.2146", \
            "0.36625, 0.4387, 0.56652, 0.75481, 1.0889, 1.9591, 3.2399", \
            "0.40227, 0.47474, 0.60238, 0.79048, 1.1245, 1.9951, 3.2763", \
            "0.45371, 0.52574, 0.65265, 0.8405, 1.1743, 2.045, 3.3265", \
            "0.51756, 0.58921, 0.71562, 0.90248, 1.2354, 2.1059, 3.3877" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.27621, 0.35849, 0.50837, 0.73472, 1.1444, 2.2298, 3.844", \
            "0.27621, 0.35848, 0.50837, 0.73471, 1.1443, 2.2298, 3.844", \
            "0.27621, 0.3585, 0.5084, 0.73476, 1.1444, 2.2298, 3.844", \
            "0.27628, 0.35859, 0.50852, 0.73488, 1.1445, 2.2299, 3.844", \
            "0.2765, 0.35899, 0.50886, 0.73512, 1.1446, 2.23, 3.8441", \
            "0.27586, 0.35836, 0.50862, 0.7352, 1.145, 2.2302, 3.8443", \
            "0.27776, 0.3597, 0.50924, 0.73527, 1.145, 2.2305, 3.8446" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.31032, 0.38445, 0.51298, 0.69867, 1.0224, 1.8511, 3.0543", \
            "0.30348, 0.37731, 0.50571, 0.6914, 1.0152, 1.8441, 3.0475", \
            "0.30146, 0.37462, 0.50219, 0.68755, 1.0116, 1.8411, 3.0448", \
            "0.30998, 0.38203, 0.50815, 0.69242, 1.0161, 1.8463, 3.0509", \
            "0.33751, 0.40781, 0.5318, 0.7142, 1.0365, 1.8671, 3.0732", \
            "0.37074, 0.44943, 0.58252, 0.76779, 1.0888, 1.9191, 3.1275", \
            "0.40162, 0.48668, 0.63259, 0.83816, 1.1811, 2.0171, 3.2285" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.29974, 0.37907, 0.52223, 0.7367, 1.1216, 2.1299, 3.612", \
            "0.29974, 0.37907, 0.52226, 0.73674, 1.1217, 2.1299, 3.612", \
            "0.29972, 0.37919, 0.52253, 0.73705, 1.1219, 2.1301, 3.6121", \
            "0.30098, 0.38053, 0.52383, 0.73823, 1.1229, 2.1307, 3.6126", \
            "0.3258, 0.39911, 0.53515, 0.74457, 1.1268, 2.1331, 3.6142", \
            "0.39694, 0.46619, 0.5912, 0.78647, 1.1505, 2.1422, 3.6198", \
            "0.47581, 0.55461, 0.69323, 0.89009, 1.2351, 2.1843, 3.6382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0060282, 0.01063, 0.0146, 0.018019, 0.018742, 0.029287, 0.016877", \
            "0.007192, 0.011149, 0.014878, 0.018363, 0.022293, 0.02933, 0.033668", \
            "0.0091317, 0.01225, 0.015556, 0.018831, 0.022793, 0.029451, 0.034834", \
            "0.011782, 0.014082, 0.016839, 0.01973, 0.023359, 0.02971, 0.034957", \
            "0.015955, 0.017418, 0.019413, 0.021691, 0.024778, 0.030397, 0.035621", \
            "0.022262, 0.022985, 0.024118, 0.025566, 0.027726, 0.032123, 0.036596", \
            "0.030634, 0.030811, 0.031191, 0.031798, 0.032895, 0.035584, 0.03892" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.011829, 0.011975, 0.012411, 0.016961, 0.019493, 0.03376, 0.025408", \
            "0.011573, 0.011705, 0.012563, 0.017216, 0.02299, 0.03378, 0.042195", \
            "0.011474, 0.011577, 0.012857, 0.017403, 0.023306, 0.033815, 0.043316", \
            "0.011593, 0.011659, 0.013371, 0.017717, 0.023478, 0.033888, 0.043344", \
            "0.0121, 0.012121, 0.014418, 0.018423, 0.023979, 0.034092, 0.043763", \
            "0.013388, 0.013956, 0.016591, 0.020019, 0.025058, 0.034663, 0.044082", \
            "0.017578, 0.018614, 0.020502, 0.023183, 0.027435, 0.036054, 0.045054" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0097152, 0.011342, 0.015445, 0.019035, 0.0241, 0.031608, 0.0069201", \
            "0.010123, 0.011452, 0.015381, 0.019245, 0.02397, 0.031446, 0.035153", \
            "0.010704, 0.012019, 0.015659, 0.019363, 0.023987, 0.031423, 0.037167", \
            "0.011353, 0.012987, 0.016207, 0.019691, 0.024177, 0.031525, 0.037225", \
            "0.013117, 0.014903, 0.017555, 0.020688, 0.024907, 0.032061, 0.03828", \
            "0.017172, 0.018355, 0.020359, 0.022955, 0.026752, 0.033526, 0.039574", \
            "0.022899, 0.023668, 0.025099, 0.027151, 0.030362, 0.036555, 0.042549" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.011785, 0.012343, 0.012127, 0.015982, 0.022506, 0.017244, 0.011596", \
            "0.012263, 0.012235, 0.011936, 0.016075, 0.022243, 0.031395, 0.039995", \
            "0.012911, 0.012561, 0.012155, 0.016398, 0.022411, 0.032495, 0.042061", \
            "0.013555, 0.013049, 0.012907, 0.017131, 0.022917, 0.033224, 0.043104", \
            "0.014485, 0.013987, 0.015274, 0.019009, 0.024364, 0.034167, 0.043778", \
            "0.01686, 0.018062, 0.020205, 0.023186, 0.027802, 0.036903, 0.046191", \
            "0.02713, 0.027719, 0.028897, 0.030873, 0.034392, 0.042172, 0.050686" \
          );
        }
      }
    }
  }
}
