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
      capacitance : 0.0044603;
      rise_capacitance : 0.0044888;
      rise_capacitance_range (0.0037015, 0.0049796);
      fall_capacitance : 0.0044319;
      fall_capacitance_range (0.0036317, 0.0049795);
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
            "0.01375, 0.019434, 0.030341, 0.048118, 0.083387, 0.18889, 0.36459", \
            "0.02332, 0.030928, 0.042044, 0.059897, 0.095244, 0.20088, 0.37664", \
            "0.032789, 0.045227, 0.063025, 0.084152, 0.11951, 0.22516, 0.40098", \
            "0.041691, 0.059141, 0.08476, 0.11578, 0.16002, 0.26593, 0.44169", \
            "0.051908, 0.075863, 0.11168, 0.15618, 0.22092, 0.34779, 0.52347", \
            "0.062324, 0.094867, 0.14404, 0.20605, 0.29856, 0.48395, 0.68748", \
            "0.069701, 0.11223, 0.17719, 0.25974, 0.38456, 0.64169, 0.92943" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0095196, 0.017223, 0.032688, 0.058479, 0.11005, 0.26478, 0.52267", \
            "0.016263, 0.021267, 0.033868, 0.058531, 0.11012, 0.26481, 0.52268", \
            "0.027324, 0.035626, 0.047525, 0.066152, 0.11155, 0.2648, 0.52271", \
            "0.040766, 0.052749, 0.070124, 0.091087, 0.12763, 0.26581, 0.52269", \
            "0.061855, 0.078804, 0.10358, 0.13387, 0.1777, 0.29153, 0.52494", \
            "0.096319, 0.11982, 0.15473, 0.19797, 0.26117, 0.38677, 0.57799", \
            "0.14773, 0.17896, 0.22602, 0.28483, 0.37191, 0.54716, 0.74294" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.012977, 0.017802, 0.026956, 0.041884, 0.071508, 0.16015, 0.30779", \
            "0.022929, 0.029692, 0.039375, 0.0544, 0.08409, 0.17285, 0.32053", \
            "0.033721, 0.044977, 0.06094, 0.07981, 0.10976, 0.19851, 0.34625", \
            "0.044856, 0.060982, 0.084344, 0.11226, 0.15183, 0.24154, 0.38925", \
            "0.059464, 0.082083, 0.1154, 0.15609, 0.21458, 0.32789, 0.47553", \
            "0.078512, 0.10979, 0.15639, 0.21422, 0.29912, 0.46653, 0.64838", \
            "0.10086, 0.14215, 0.2046, 0.28297, 0.39954, 0.63483, 0.89414" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0076099, 0.013755, 0.026084, 0.046653, 0.087784, 0.21119, 0.41689", \
            "0.0136, 0.017773, 0.027441, 0.046723, 0.087883, 0.21121, 0.41691", \
            "0.024166, 0.030987, 0.040771, 0.054775, 0.089737, 0.21127, 0.4169", \
            "0.037413, 0.047395, 0.061667, 0.078754, 0.10658, 0.21311, 0.4169", \
            "0.058613, 0.073202, 0.094011, 0.11888, 0.15457, 0.24091, 0.42113", \
            "0.093392, 0.11457, 0.14477, 0.18095, 0.23297, 0.33533, 0.47833", \
            "0.1455, 0.17456, 0.2167, 0.2675, 0.3406, 0.4845, 0.64371" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0073208, 0.0075467, 0.0077473, 0.0078129, 0.0078185, 0.0079588, 0.0076119", \
            "0.0071914, 0.0072619, 0.0074277, 0.0075751, 0.0076749, 0.0078451, 0.0078281", \
            "0.007607, 0.0075226, 0.0074867, 0.0075068, 0.0075966, 0.0077427, 0.0078092", \
            "0.0085868, 0.0083398, 0.0080879, 0.0079054, 0.0077705, 0.0077889, 0.0078469", \
            "0.010837, 0.010367, 0.0097996, 0.0092751, 0.0087643, 0.0082695, 0.0080878", \
            "0.015682, 0.01494, 0.013933, 0.012885, 0.011686, 0.010152, 0.0092507", \
            "0.024484, 0.023454, 0.021957, 0.020243, 0.018087, 0.014905, 0.01264" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "-0.0015318, -0.0012859, -0.0011008, -0.0010256, -0.0010307, -0.0009092, -0.0012462", \
            "-0.0017974, -0.0016676, -0.0014455, -0.0012624, -0.0011117, -0.000963, -0.00097288", \
            "-0.0014881, -0.0015332, -0.0015093, -0.0014162, -0.0012621, -0.0010794, -0.0010122", \
            "-0.00059342, -0.00083132, -0.0010438, -0.0011591, -0.0011963, -0.0010936, -0.0010129", \
            "0.0015703, 0.0010645, 0.00048687, -1.1577e-06, -0.00042774, -0.00075796, -0.00085483", \
            "0.0063402, 0.0055053, 0.0043957, 0.0032927, 0.002126, 0.00078019, 7.0729e-05", \
            "0.015086, 0.01391, 0.012212, 0.010307, 0.0080116, 0.0049198, 0.0029163" \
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
      capacitance : 0.0082157;
      rise_capacitance : 0.0082716;
      rise_capacitance_range (0.0068245, 0.0092603);
      fall_capacitance : 0.0081598;
      fall_capacitance_range (0.0066727, 0.0092605);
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
            "0.013015, 0.020119, 0.033655, 0.055818, 0.099884, 0.23182, 0.45162", \
            "0.022176, 0.031717, 0.045391, 0.067627, 0.11179, 0.24384, 0.46368", \
            "0.031009, 0.046587, 0.06757, 0.091897, 0.13607, 0.26813, 0.48803", \
            "0.039264, 0.061104, 0.091423, 0.12691, 0.17689, 0.3089, 0.52876", \
            "0.04864, 0.078627, 0.12119, 0.17242, 0.24545, 0.39076, 0.61045", \
            "0.057945, 0.098718, 0.15725, 0.22905, 0.33419, 0.54124, 0.77447", \
            "0.064042, 0.11732, 0.19472, 0.29059, 0.43327, 0.72256, 1.042" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0087195, 0.018339, 0.037679, 0.069977, 0.13456, 0.32833, 0.65129", \
            "0.015544, 0.022087, 0.038437, 0.070018, 0.13458, 0.32836, 0.6513", \
            "0.026186, 0.036631, 0.050877, 0.075534, 0.13502, 0.32836, 0.65132", \
            "0.03919, 0.054158, 0.074722, 0.098838, 0.1474, 0.32839, 0.65131", \
            "0.05955, 0.080798, 0.11029, 0.145, 0.19462, 0.34549, 0.65132", \
            "0.093088, 0.12255, 0.16416, 0.21388, 0.28543, 0.4298, 0.68677", \
            "0.14356, 0.18276, 0.23873, 0.30668, 0.40575, 0.60212, 0.83168" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.012358, 0.018367, 0.029741, 0.048357, 0.085379, 0.19626, 0.38098", \
            "0.021917, 0.030402, 0.042184, 0.060906, 0.098006, 0.20897, 0.39374", \
            "0.032069, 0.046198, 0.064996, 0.08653, 0.12364, 0.23467, 0.41946", \
            "0.042573, 0.062793, 0.090358, 0.12225, 0.16673, 0.27769, 0.46246", \
            "0.05631, 0.084662, 0.12411, 0.17082, 0.23659, 0.3641, 0.54865", \
            "0.074243, 0.11338, 0.16875, 0.23545, 0.33151, 0.51791, 0.72174", \
            "0.095355, 0.14701, 0.22128, 0.31198, 0.44457, 0.70801, 0.99509" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0070203, 0.014677, 0.030108, 0.05586, 0.1074, 0.26204, 0.51977", \
            "0.013109, 0.018386, 0.03105, 0.055939, 0.10747, 0.26206, 0.51978", \
            "0.023294, 0.031856, 0.043425, 0.062114, 0.10826, 0.26211, 0.51979", \
            "0.036076, 0.048669, 0.065491, 0.085252, 0.12164, 0.26233, 0.51979", \
            "0.056695, 0.075017, 0.099525, 0.12804, 0.16843, 0.28225, 0.52033", \
            "0.090551, 0.11707, 0.15278, 0.19426, 0.2529, 0.36838, 0.5615", \
            "0.14183, 0.17815, 0.22791, 0.2861, 0.36866, 0.52944, 0.70999" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.012894, 0.013413, 0.01379, 0.014038, 0.01392, 0.013778, 0.013419", \
            "0.012756, 0.012917, 0.013261, 0.013574, 0.013682, 0.013899, 0.0099334", \
            "0.01363, 0.01341, 0.013336, 0.013429, 0.013548, 0.013863, 0.013988", \
            "0.015631, 0.015009, 0.014448, 0.014082, 0.013867, 0.013768, 0.014008", \
            "0.020203, 0.019018, 0.017727, 0.016627, 0.01561, 0.014731, 0.014441", \
            "0.02996, 0.028097, 0.02576, 0.023476, 0.020994, 0.017928, 0.01641", \
            "0.047636, 0.045055, 0.041529, 0.037699, 0.033105, 0.026675, 0.022346" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "-0.00372, -0.0031264, -0.0027534, -0.002553, -0.0026509, -0.0028026, -0.0031514", \
            "-0.0041141, -0.0037965, -0.0033424, -0.0029659, -0.0027619, -0.002558, -0.0066237", \
            "-0.0034288, -0.0035588, -0.0034848, -0.0032517, -0.0029893, -0.0026302, -0.0025093", \
            "-0.0015898, -0.0021871, -0.0026506, -0.0028569, -0.0028714, -0.0028654, -0.002576", \
            "0.0028279, 0.0015507, 0.00025074, -0.00075397, -0.0015584, -0.0021224, -0.002275", \
            "0.012447, 0.010351, 0.0077943, 0.0054327, 0.0030738, 0.00042632, -0.00071266", \
            "0.030026, 0.027077, 0.02309, 0.01887, 0.014079, 0.0079867, 0.0042413" \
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
      capacitance : 0.015859;
      rise_capacitance : 0.015969;
      rise_capacitance_range (0.013098, 0.01793);
      fall_capacitance : 0.015748;
      fall_capacitance_range (0.012835, 0.017929);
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
            "0.013079, 0.020203, 0.033778, 0.056003, 0.10019, 0.23249, 0.45289", \
            "0.022238, 0.031801, 0.045524, 0.067802, 0.11209, 0.2445, 0.46495", \
            "0.031085, 0.046692, 0.067681, 0.092076, 0.13634, 0.26878, 0.48928", \
            "0.039375, 0.061234, 0.091564, 0.12709, 0.17715, 0.30952, 0.52999", \
            "0.048787, 0.078781, 0.12137, 0.17265, 0.24577, 0.39136, 0.61165", \
            "0.058195, 0.098923, 0.15748, 0.22933, 0.33457, 0.54189, 0.77558", \
            "0.064331, 0.11756, 0.19501, 0.29094, 0.43374, 0.72336, 1.0432" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.0087633, 0.018385, 0.037785, 0.070152, 0.1349, 0.32914, 0.65289", \
            "0.015626, 0.022111, 0.038619, 0.070219, 0.13491, 0.32917, 0.6529", \
            "0.026215, 0.036725, 0.05097, 0.075843, 0.13547, 0.32916, 0.65292", \
            "0.039204, 0.054258, 0.07481, 0.098986, 0.14769, 0.3292, 0.65292", \
            "0.059746, 0.080902, 0.11037, 0.14524, 0.19485, 0.34623, 0.6529", \
            "0.093292, 0.12272, 0.16425, 0.21408, 0.28573, 0.43043, 0.68817", \
            "0.14379, 0.18289, 0.23895, 0.30693, 0.40611, 0.60276, 0.83288" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.012468, 0.01852, 0.029956, 0.048661, 0.085862, 0.19727, 0.38287", \
            "0.022051, 0.030553, 0.042394, 0.061199, 0.098483, 0.20997, 0.39562", \
            "0.03226, 0.046414, 0.065232, 0.086804, 0.12412, 0.23565, 0.42133", \
            "0.04279, 0.063023, 0.090631, 0.12261, 0.16715, 0.27865, 0.4643", \
            "0.056619, 0.084962, 0.12445, 0.17121, 0.23712, 0.36499, 0.55044", \
            "0.074634, 0.11374, 0.16919, 0.23596, 0.33217, 0.51897, 0.72341", \
            "0.095807, 0.14748, 0.22181, 0.31261, 0.44539, 0.70931, 0.99702" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.0071288, 0.014832, 0.030341, 0.056225, 0.108, 0.26336, 0.5223", \
            "0.01323, 0.018531, 0.031355, 0.056331, 0.10808, 0.26337, 0.52231", \
            "0.023404, 0.032022, 0.043613, 0.0624, 0.10902, 0.26344, 0.52234", \
            "0.036314, 0.048897, 0.065682, 0.085554, 0.1222, 0.26365, 0.52234", \
            "0.056937, 0.075213, 0.09981, 0.12842, 0.16889, 0.28342, 0.52285", \
            "0.09098, 0.11732, 0.1531, 0.19464, 0.25344, 0.36934, 0.56372", \
            "0.14213, 0.17847, 0.2283, 0.28657, 0.3693, 0.53054, 0.7118" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.025365, 0.026352, 0.027097, 0.02723, 0.027372, 0.027099, 0.026451", \
            "0.02505, 0.025359, 0.026018, 0.026556, 0.026881, 0.027321, 0.027404", \
            "0.026814, 0.026363, 0.026193, 0.026288, 0.02654, 0.027215, 0.027448", \
            "0.030861, 0.029553, 0.028435, 0.027689, 0.027211, 0.027401, 0.027519", \
            "0.039996, 0.037604, 0.034999, 0.032776, 0.030737, 0.028972, 0.028314", \
            "0.059517, 0.055757, 0.051077, 0.046475, 0.041508, 0.03555, 0.032183", \
            "0.094837, 0.089665, 0.0826, 0.074924, 0.06572, 0.052848, 0.044191" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "-0.00705, -0.0059097, -0.0051801, -0.0051169, -0.0049625, -0.0052529, -0.0059147", \
            "-0.0078726, -0.0072528, -0.0063523, -0.0056067, -0.0052042, -0.004791, -0.0047797", \
            "-0.0064913, -0.0067595, -0.0066228, -0.0062275, -0.0056908, -0.004959, -0.0047354", \
            "-0.0027811, -0.0040276, -0.0049446, -0.0053769, -0.0054279, -0.0050173, -0.0048342", \
            "0.0060288, 0.0034689, 0.00085894, -0.0011565, -0.0027787, -0.0039185, -0.0043128", \
            "0.025261, 0.021049, 0.015942, 0.011201, 0.0064889, 0.001409, -0.0012579", \
            "0.060375, 0.05448, 0.046506, 0.038065, 0.028484, 0.016297, 0.0088028" \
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
      capacitance : 0.003099;
      rise_capacitance : 0.0031122;
      rise_capacitance_range (0.0025658, 0.0033007);
      fall_capacitance : 0.0030857;
      fall_capacitance_range (0.0025228, 0.0033007);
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
            "0.044414, 0.053708, 0.068634, 0.091384, 0.13575, 0.26789, 0.48777", \
            "0.056826, 0.06606, 0.080947, 0.10373, 0.14812, 0.28029, 0.50018", \
            "0.080292, 0.089749, 0.10464, 0.12738, 0.17173, 0.30391, 0.52384", \
            "0.10748, 0.11838, 0.13422, 0.15716, 0.20142, 0.33345, 0.55333", \
            "0.14371, 0.15676, 0.17471, 0.19842, 0.24255, 0.3743, 0.59387", \
            "0.19201, 0.20759, 0.22926, 0.25547, 0.30013, 0.43123, 0.65058", \
            "0.24963, 0.26772, 0.29392, 0.32503, 0.37278, 0.50435, 0.72333" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015387, 0.024109, 0.042121, 0.07346, 0.13757, 0.33122, 0.65419", \
            "0.015375, 0.024173, 0.0422, 0.073501, 0.13763, 0.33123, 0.65419", \
            "0.017504, 0.025458, 0.042688, 0.07374, 0.13773, 0.33123, 0.65422", \
            "0.022829, 0.030476, 0.046029, 0.075392, 0.13816, 0.33127, 0.6542", \
            "0.030833, 0.038838, 0.0532, 0.079834, 0.14008, 0.33188, 0.65431", \
            "0.043162, 0.051875, 0.066356, 0.089577, 0.14511, 0.33349, 0.65519", \
            "0.05937, 0.06929, 0.08503, 0.10713, 0.15687, 0.33798, 0.65746" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.049892, 0.059056, 0.072962, 0.092962, 0.1307, 0.24197, 0.42685", \
            "0.061752, 0.070861, 0.084749, 0.10476, 0.1425, 0.2538, 0.43868", \
            "0.084856, 0.094033, 0.10796, 0.12803, 0.16582, 0.27716, 0.46207", \
            "0.11165, 0.1221, 0.13707, 0.15767, 0.19562, 0.30674, 0.49157", \
            "0.14584, 0.15811, 0.17497, 0.19668, 0.23501, 0.34624, 0.53069", \
            "0.18864, 0.20308, 0.22314, 0.24735, 0.28688, 0.39777, 0.58224", \
            "0.2357, 0.25239, 0.27641, 0.30486, 0.34782, 0.46011, 0.64431" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015853, 0.023295, 0.037709, 0.062199, 0.11261, 0.26668, 0.52437", \
            "0.015893, 0.023377, 0.037826, 0.062257, 0.11267, 0.2667, 0.52437", \
            "0.017433, 0.024378, 0.038268, 0.062475, 0.11273, 0.26675, 0.52441", \
            "0.02274, 0.029377, 0.042111, 0.064873, 0.11382, 0.2668, 0.5244", \
            "0.03089, 0.037666, 0.049434, 0.070445, 0.11701, 0.26797, 0.52472", \
            "0.042852, 0.050513, 0.062183, 0.080704, 0.12333, 0.27045, 0.52619", \
            "0.059186, 0.066984, 0.079973, 0.097866, 0.13625, 0.27644, 0.52918" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.010542, 0.011005, 0.011434, 0.011592, 0.01185, 0.011967, 0.012004", \
            "0.010364, 0.010679, 0.01108, 0.011453, 0.011665, 0.011768, 0.012008", \
            "0.01046, 0.010569, 0.010821, 0.011044, 0.01136, 0.011603, 0.011711", \
            "0.011178, 0.011057, 0.011156, 0.011335, 0.0116, 0.011897, 0.012033", \
            "0.013043, 0.012526, 0.012366, 0.012413, 0.012574, 0.01285, 0.012977", \
            "0.017285, 0.016086, 0.015508, 0.015268, 0.01523, 0.015388, 0.015507", \
            "0.025058, 0.023024, 0.021715, 0.021074, 0.020706, 0.020589, 0.02067" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.015805, 0.0163, 0.016759, 0.016919, 0.017201, 0.01733, 0.017373", \
            "0.015642, 0.015991, 0.016423, 0.01672, 0.016911, 0.017014, 0.01725", \
            "0.015758, 0.01591, 0.016244, 0.016564, 0.016884, 0.017133, 0.017236", \
            "0.016539, 0.016409, 0.016564, 0.01682, 0.017134, 0.017438, 0.017571", \
            "0.01854, 0.017927, 0.017804, 0.01791, 0.018138, 0.018456, 0.018585", \
            "0.022914, 0.02157, 0.020949, 0.020778, 0.020829, 0.021066, 0.021209", \
            "0.030734, 0.028585, 0.027132, 0.026523, 0.026262, 0.026282, 0.026416" \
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
      capacitance : 0.0058428;
      rise_capacitance : 0.0058722;
      rise_capacitance_range (0.0047762, 0.0062413);
      fall_capacitance : 0.0058135;
      fall_capacitance_range (0.0046948, 0.0062422);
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
            "0.041358, 0.046634, 0.055107, 0.06733, 0.090123, 0.15674, 0.26713", \
            "0.053766, 0.059004, 0.06743, 0.079625, 0.10245, 0.16909, 0.27949", \
            "0.076761, 0.082247, 0.090802, 0.103, 0.12575, 0.19239, 0.30282", \
            "0.10291, 0.10932, 0.11892, 0.13175, 0.15467, 0.22112, 0.33143", \
            "0.13784, 0.14545, 0.15682, 0.17114, 0.19478, 0.26095, 0.37108", \
            "0.18461, 0.19339, 0.20717, 0.22432, 0.25033, 0.31679, 0.42639", \
            "0.2406, 0.25055, 0.2668, 0.28758, 0.31829, 0.38792, 0.49773" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.013767, 0.01818, 0.026978, 0.042194, 0.073727, 0.17039, 0.33224", \
            "0.013773, 0.018256, 0.027059, 0.042313, 0.073822, 0.17041, 0.33226", \
            "0.016111, 0.020147, 0.028326, 0.042886, 0.074035, 0.17047, 0.33229", \
            "0.02142, 0.025396, 0.032903, 0.046286, 0.075626, 0.17079, 0.33226", \
            "0.029423, 0.033778, 0.041204, 0.052934, 0.080109, 0.17221, 0.33292", \
            "0.041784, 0.046281, 0.054505, 0.066016, 0.089377, 0.17581, 0.33449", \
            "0.058291, 0.063013, 0.07223, 0.084835, 0.10689, 0.18534, 0.33913" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.046661, 0.051921, 0.06011, 0.071363, 0.091341, 0.14792, 0.24102", \
            "0.058535, 0.06375, 0.071895, 0.083148, 0.10313, 0.15974, 0.25286", \
            "0.081277, 0.086623, 0.094823, 0.10611, 0.12617, 0.18285, 0.27598", \
            "0.10706, 0.11317, 0.12236, 0.13438, 0.15494, 0.21162, 0.30464", \
            "0.14, 0.14708, 0.15777, 0.17118, 0.19274, 0.24975, 0.3428", \
            "0.18126, 0.18951, 0.20219, 0.2181, 0.24192, 0.30002, 0.39264", \
            "0.22669, 0.23599, 0.25084, 0.26985, 0.29788, 0.3598, 0.45312" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.01445, 0.018337, 0.025642, 0.037751, 0.062471, 0.13897, 0.26819", \
            "0.01449, 0.018421, 0.025723, 0.037908, 0.062562, 0.13898, 0.26821", \
            "0.016311, 0.019861, 0.02677, 0.038456, 0.062928, 0.13908, 0.26826", \
            "0.0216, 0.025184, 0.031606, 0.042331, 0.065376, 0.13977, 0.26829", \
            "0.029829, 0.033371, 0.039711, 0.049462, 0.070709, 0.14237, 0.2695", \
            "0.041802, 0.045934, 0.052601, 0.062081, 0.080643, 0.14717, 0.27197", \
            "0.058233, 0.062374, 0.069712, 0.079745, 0.097492, 0.1581, 0.27786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.020752, 0.021303, 0.021928, 0.022604, 0.02303, 0.023304, 0.023187", \
            "0.020387, 0.020734, 0.021332, 0.022039, 0.022464, 0.022911, 0.023347", \
            "0.020744, 0.020769, 0.021051, 0.021434, 0.021957, 0.022676, 0.022979", \
            "0.022347, 0.021998, 0.021955, 0.022154, 0.022499, 0.02336, 0.023795", \
            "0.026384, 0.025377, 0.024778, 0.024591, 0.024701, 0.025166, 0.025588", \
            "0.035286, 0.03332, 0.031733, 0.030893, 0.03045, 0.030443, 0.030725", \
            "0.051222, 0.048284, 0.045241, 0.043349, 0.042091, 0.041247, 0.041187" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.030268, 0.030836, 0.031526, 0.032239, 0.032694, 0.032999, 0.032902", \
            "0.029951, 0.03032, 0.030982, 0.031672, 0.03221, 0.03265, 0.03308", \
            "0.030345, 0.030401, 0.030778, 0.031322, 0.031979, 0.032776, 0.033068", \
            "0.032112, 0.031693, 0.031692, 0.031979, 0.032515, 0.033309, 0.033737", \
            "0.036417, 0.035247, 0.034585, 0.034474, 0.034708, 0.03534, 0.035807", \
            "0.045529, 0.043413, 0.041606, 0.040769, 0.040466, 0.040694, 0.04108", \
            "0.061476, 0.058529, 0.055236, 0.053161, 0.051974, 0.05143, 0.051558" \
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
  cell (sa13_xor2_gdi) {
    area : 9.6768;
    cell_leakage_power : 7201.6;
    leakage_power () {
      value : 305.48;
      when : "!A&!B";
    }
    leakage_power () {
      value : 5709.6;
      when : "!A&B";
    }
    leakage_power () {
      value : 180.16;
      when : "A&!B";
    }
    leakage_power () {
      value : 22611;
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
      capacitance : 0.0043857;
      rise_capacitance : 0.0044819;
      rise_capacitance_range (0.003593, 0.0047048);
      fall_capacitance : 0.0042895;
      fall_capacitance_range (0.0033047, 0.0047019);
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.010536;
      rise_capacitance : 0.010293;
      rise_capacitance_range (0.007576, 0.01197);
      fall_capacitance : 0.010778;
      fall_capacitance_range (0.0064385, 0.012432);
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
            "0.072236, 0.11948, 0.18691, 0.27967, 0.44177, 0.86855, 1.5108", \
            "0.095073, 0.13852, 0.20448, 0.29679, 0.4588, 0.8858, 1.5283", \
            "0.1428, 0.18128, 0.24426, 0.33476, 0.49544, 0.92169, 1.5643", \
            "0.21899, 0.25368, 0.31365, 0.40173, 0.55998, 0.98375, 1.6256", \
            "0.36483, 0.39655, 0.45334, 0.53847, 0.69324, 1.112, 1.751", \
            "0.64693, 0.67717, 0.73079, 0.8126, 0.96319, 1.3747, 2.0078", \
            "1.1101, 1.1464, 1.2068, 1.2889, 1.4352, 1.8385, 2.4634" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.10961, 0.15314, 0.22376, 0.33035, 0.52691, 1.0646, 1.8902", \
            "0.1149, 0.15499, 0.22475, 0.33097, 0.52728, 1.0648, 1.8903", \
            "0.11862, 0.15664, 0.22584, 0.33181, 0.52788, 1.0651, 1.8905", \
            "0.12066, 0.15795, 0.2269, 0.3327, 0.52865, 1.0656, 1.8909", \
            "0.12841, 0.16228, 0.22936, 0.33454, 0.53006, 1.0667, 1.8916", \
            "0.15915, 0.18753, 0.24553, 0.3428, 0.53457, 1.0692, 1.8934", \
            "0.23748, 0.26048, 0.30662, 0.38856, 0.55895, 1.0769, 1.8979" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.14728, 0.18276, 0.24402, 0.33263, 0.4881, 0.89268, 1.4944", \
            "0.16578, 0.20098, 0.26197, 0.35057, 0.50614, 0.9109, 1.5127", \
            "0.20427, 0.23935, 0.30005, 0.38841, 0.5439, 0.94877, 1.5507", \
            "0.27063, 0.30536, 0.36566, 0.45359, 0.60869, 1.0134, 1.6154", \
            "0.40734, 0.44112, 0.50015, 0.58682, 0.74072, 1.1444, 1.7462", \
            "0.68614, 0.71764, 0.77393, 0.85783, 1.0086, 1.4086, 2.0088", \
            "1.1641, 1.1984, 1.2551, 1.3356, 1.4815, 1.8742, 2.4696" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.13748, 0.17494, 0.24231, 0.34345, 0.52693, 1.021, 1.7729", \
            "0.13749, 0.17498, 0.24237, 0.34352, 0.52698, 1.0211, 1.7729", \
            "0.1375, 0.17504, 0.24246, 0.34364, 0.5271, 1.0211, 1.7729", \
            "0.13756, 0.17519, 0.24272, 0.34393, 0.52736, 1.0213, 1.773", \
            "0.13821, 0.17606, 0.2437, 0.34491, 0.52823, 1.0219, 1.7734", \
            "0.15396, 0.18727, 0.25036, 0.34935, 0.53146, 1.0239, 1.7748", \
            "0.22198, 0.24655, 0.29689, 0.38073, 0.54689, 1.0303, 1.7785" \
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
            "0.15095, 0.18468, 0.2442, 0.33236, 0.49069, 0.91327, 1.5528", \
            "0.16175, 0.19532, 0.25462, 0.34281, 0.50124, 0.9239, 1.5634", \
            "0.17757, 0.21114, 0.27035, 0.35841, 0.51692, 0.93979, 1.5794", \
            "0.19584, 0.22936, 0.28848, 0.3765, 0.53501, 0.95807, 1.5978", \
            "0.22218, 0.25546, 0.31429, 0.40212, 0.56049, 0.98362, 1.6235", \
            "0.25953, 0.2926, 0.35111, 0.43841, 0.59626, 1.0192, 1.6592", \
            "0.30593, 0.33875, 0.39694, 0.4839, 0.64137, 1.0637, 1.7037" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.11835, 0.1558, 0.22473, 0.3307, 0.52697, 1.0645, 1.8901", \
            "0.11834, 0.15581, 0.22473, 0.3307, 0.52696, 1.0645, 1.8901", \
            "0.11839, 0.15587, 0.2248, 0.33077, 0.52701, 1.0645, 1.8901", \
            "0.11858, 0.15611, 0.22504, 0.33093, 0.5271, 1.0646, 1.8901", \
            "0.1185, 0.15591, 0.22504, 0.33103, 0.52733, 1.0647, 1.8902", \
            "0.11997, 0.15714, 0.22581, 0.3314, 0.52747, 1.0649, 1.8904", \
            "0.12555, 0.1603, 0.22838, 0.3335, 0.52878, 1.0654, 1.8907" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.15143, 0.18719, 0.24901, 0.33822, 0.49423, 0.89919, 1.5009", \
            "0.14673, 0.18222, 0.24376, 0.33294, 0.48905, 0.89419, 1.496", \
            "0.14756, 0.18243, 0.24317, 0.33187, 0.48791, 0.89342, 1.4956", \
            "0.15586, 0.19035, 0.25028, 0.33821, 0.49375, 0.89944, 1.5022", \
            "0.16624, 0.20362, 0.26754, 0.35779, 0.51331, 0.91894, 1.5224", \
            "0.18268, 0.22221, 0.29025, 0.38775, 0.55453, 0.96619, 1.5706", \
            "0.2089, 0.252, 0.32512, 0.42853, 0.60578, 1.0467, 1.6617" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.13747, 0.17489, 0.24217, 0.34322, 0.52667, 1.0208, 1.7727", \
            "0.13744, 0.1749, 0.24223, 0.34331, 0.52674, 1.0209, 1.7727", \
            "0.13785, 0.17549, 0.24288, 0.34394, 0.52722, 1.0212, 1.7729", \
            "0.14804, 0.18345, 0.24822, 0.34703, 0.52919, 1.0222, 1.7735", \
            "0.17304, 0.20854, 0.27082, 0.36536, 0.54063, 1.0265, 1.7759", \
            "0.20505, 0.2431, 0.31121, 0.41066, 0.58226, 1.0505, 1.7858", \
            "0.25429, 0.29265, 0.36222, 0.46635, 0.65123, 1.1182, 1.8307" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.010093, 0.013099, 0.016425, 0.020136, 0.025509, 0.030175, 0.035258", \
            "0.011872, 0.014235, 0.017242, 0.020774, 0.025856, 0.035197, 0.044908", \
            "0.015046, 0.01669, 0.019085, 0.022145, 0.026778, 0.036005, 0.045816", \
            "0.019401, 0.020458, 0.022232, 0.024694, 0.02868, 0.037086, 0.046439", \
            "0.026511, 0.027066, 0.028154, 0.029854, 0.032855, 0.039871, 0.048288", \
            "0.03838, 0.038459, 0.038833, 0.03964, 0.041366, 0.046135, 0.052612", \
            "0.056576, 0.05612, 0.055682, 0.055505, 0.055816, 0.057861, 0.061654" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.014595, 0.014758, 0.016065, 0.021897, 0.03052, 0.04224, 0.055734", \
            "0.01433, 0.014455, 0.016508, 0.022264, 0.030691, 0.047189, 0.065355", \
            "0.014551, 0.014618, 0.017327, 0.022834, 0.031058, 0.047718, 0.066121", \
            "0.015353, 0.015355, 0.018765, 0.023896, 0.031814, 0.048147, 0.066389", \
            "0.017319, 0.018628, 0.021827, 0.026327, 0.033605, 0.049324, 0.067264", \
            "0.024831, 0.026019, 0.028322, 0.031843, 0.03796, 0.052156, 0.069133", \
            "0.038217, 0.038731, 0.040011, 0.04232, 0.046845, 0.058528, 0.07364" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.012483, 0.013917, 0.017468, 0.021842, 0.027965, 0.031069, 0.052047", \
            "0.012901, 0.01424, 0.017644, 0.021802, 0.027854, 0.038834, 0.051943", \
            "0.013891, 0.015426, 0.01853, 0.022443, 0.028331, 0.039759, 0.052112", \
            "0.015979, 0.01755, 0.02021, 0.023837, 0.029468, 0.040857, 0.052874", \
            "0.020649, 0.021806, 0.023961, 0.027123, 0.032297, 0.043143, 0.054964", \
            "0.029167, 0.029958, 0.03158, 0.034143, 0.038601, 0.048657, 0.059918", \
            "0.042849, 0.043353, 0.04449, 0.046434, 0.050104, 0.058943, 0.069414" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.016095, 0.015829, 0.014943, 0.020257, 0.029089, 0.046249, 0.046941", \
            "0.016438, 0.015897, 0.01502, 0.020642, 0.029119, 0.046188, 0.063233", \
            "0.017238, 0.016583, 0.016386, 0.021808, 0.030011, 0.046813, 0.064919", \
            "0.018448, 0.017789, 0.019504, 0.024375, 0.032095, 0.048394, 0.066242", \
            "0.021951, 0.023404, 0.02613, 0.030181, 0.037017, 0.052298, 0.069907", \
            "0.037254, 0.038064, 0.039731, 0.042521, 0.047876, 0.061175, 0.077517", \
            "0.062009, 0.062375, 0.06323, 0.064775, 0.068063, 0.078113, 0.092308" \
          );
        }
      }
    }
  }
}
