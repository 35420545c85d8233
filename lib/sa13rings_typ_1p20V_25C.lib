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
      capacitance : 0.003809;
      rise_capacitance : 0.0038423;
      rise_capacitance_range (0.0031755, 0.0043605);
      fall_capacitance : 0.0037757;
      fall_capacitance_range (0.0031122, 0.00436);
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
            "0.018791, 0.027682, 0.044686, 0.072544, 0.12795, 0.29384, 0.57021", \
            "0.030886, 0.039955, 0.057042, 0.085067, 0.14063, 0.30669, 0.58312", \
            "0.045844, 0.061426, 0.082759, 0.11078, 0.16641, 0.33264, 0.60917", \
            "0.060523, 0.083766, 0.11592, 0.15318, 0.20983, 0.37608, 0.65268", \
            "0.078098, 0.11161, 0.1594, 0.2155, 0.29363, 0.46328, 0.73983", \
            "0.098197, 0.14507, 0.21363, 0.29661, 0.41406, 0.63701, 0.91466", \
            "0.11694, 0.17944, 0.27236, 0.38717, 0.55413, 0.87673, 1.2203" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.014173, 0.026188, 0.050247, 0.090387, 0.17066, 0.41152, 0.81294", \
            "0.018067, 0.027449, 0.0503, 0.090454, 0.1707, 0.41153, 0.81295", \
            "0.032152, 0.04169, 0.057982, 0.092289, 0.17078, 0.41153, 0.81296", \
            "0.049144, 0.063299, 0.083013, 0.10977, 0.17623, 0.41153, 0.81296", \
            "0.074788, 0.096282, 0.12582, 0.16011, 0.21366, 0.41712, 0.81296", \
            "0.11475, 0.14615, 0.19058, 0.24214, 0.31373, 0.48011, 0.82534", \
            "0.17214, 0.21517, 0.27754, 0.35211, 0.45621, 0.65406, 0.93304" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.016851, 0.023959, 0.037502, 0.05972, 0.10394, 0.23637, 0.45701", \
            "0.02912, 0.036913, 0.05061, 0.072984, 0.11731, 0.24987, 0.47056", \
            "0.044749, 0.058474, 0.077125, 0.10004, 0.14445, 0.27711, 0.49787", \
            "0.061108, 0.081906, 0.11039, 0.1431, 0.19004, 0.32269, 0.54348", \
            "0.082291, 0.11299, 0.15598, 0.20588, 0.27465, 0.4142, 0.63484", \
            "0.10944, 0.15337, 0.21648, 0.29151, 0.39626, 0.59249, 0.81824", \
            "0.14039, 0.19995, 0.28713, 0.39302, 0.54427, 0.83137, 1.1332" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.010564, 0.019504, 0.037429, 0.067335, 0.12715, 0.30664, 0.60578", \
            "0.014516, 0.021038, 0.037501, 0.067398, 0.12722, 0.30665, 0.60579", \
            "0.027142, 0.034617, 0.046083, 0.070226, 0.12732, 0.3067, 0.60579", \
            "0.043324, 0.054741, 0.07014, 0.089115, 0.13497, 0.30668, 0.6058", \
            "0.068491, 0.086271, 0.10995, 0.13677, 0.17543, 0.31634, 0.6058", \
            "0.10836, 0.13543, 0.17212, 0.21354, 0.26975, 0.38639, 0.6267", \
            "0.16589, 0.20441, 0.25794, 0.31964, 0.40327, 0.55764, 0.7473" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "0.0055126, 0.0057055, 0.0057876, 0.0057934, 0.005904, 0.0057046, 0.0059312", \
            "0.0053087, 0.0054346, 0.0055674, 0.0056706, 0.0057667, 0.0058137, 0.0058842", \
            "0.005341, 0.0053705, 0.0054392, 0.0055408, 0.0056604, 0.0057817, 0.0058378", \
            "0.0055753, 0.005519, 0.0054963, 0.0055145, 0.0055831, 0.0057149, 0.0058169", \
            "0.0062138, 0.006038, 0.0058686, 0.0057546, 0.0056849, 0.0057115, 0.0057808", \
            "0.0077156, 0.0073597, 0.0069641, 0.0066136, 0.0062839, 0.0059735, 0.0058909", \
            "0.010594, 0.010017, 0.0092983, 0.008606, 0.0078617, 0.0069584, 0.0064648" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.1, 0.2");
          values ( \
            "-0.00089384, -0.00070973, -0.00062542, -0.00062814, -0.0005332, -0.00072674, -0.0005118", \
            "-0.0011703, -0.0010088, -0.00084309, -0.00072177, -0.00063281, -0.00058594, -0.00053012", \
            "-0.0011946, -0.0011335, -0.0010149, -0.00087871, -0.0007334, -0.0006186, -0.00057429", \
            "-0.0009902, -0.0010269, -0.001017, -0.00095114, -0.00083953, -0.0006953, -0.00060466", \
            "-0.00037852, -0.00054512, -0.00069335, -0.00077606, -0.00079409, -0.00071749, -0.00064262", \
            "0.0011006, 0.00074234, 0.00035017, 1.5295e-05, -0.00027774, -0.00050828, -0.00055086", \
            "0.0039612, 0.0033717, 0.0026372, 0.0019388, 0.0012108, 0.00037935, -3.945e-05" \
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
      capacitance : 0.0072893;
      rise_capacitance : 0.0073599;
      rise_capacitance_range (0.006084, 0.0084356);
      fall_capacitance : 0.0072187;
      fall_capacitance_range (0.0059635, 0.0084343);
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
            "0.017933, 0.029036, 0.050201, 0.08496, 0.15419, 0.36162, 0.70725", \
            "0.029824, 0.041322, 0.062592, 0.097511, 0.16693, 0.3745, 0.72018", \
            "0.04401, 0.063435, 0.088345, 0.12327, 0.19276, 0.40049, 0.74624", \
            "0.057826, 0.086772, 0.12439, 0.16667, 0.23617, 0.44395, 0.78978", \
            "0.074267, 0.11604, 0.17208, 0.23573, 0.32299, 0.53112, 0.87693", \
            "0.092876, 0.15131, 0.23219, 0.32692, 0.45819, 0.70595, 1.0517", \
            "0.10994, 0.18785, 0.29781, 0.42979, 0.61771, 0.97462, 1.358" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.013021, 0.028072, 0.058202, 0.10843, 0.2089, 0.5103, 1.0127", \
            "0.017355, 0.029094, 0.058261, 0.10851, 0.20894, 0.51032, 1.0127", \
            "0.031013, 0.042965, 0.064278, 0.10925, 0.20899, 0.51034, 1.0127", \
            "0.047467, 0.065217, 0.088451, 0.12341, 0.21141, 0.51034, 1.0127", \
            "0.072339, 0.099145, 0.13363, 0.17279, 0.24192, 0.51146, 1.0127", \
            "0.11119, 0.15028, 0.20229, 0.26069, 0.34118, 0.55849, 1.0154", \
            "0.16718, 0.22094, 0.29435, 0.37917, 0.49514, 0.71731, 1.0943" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.016155, 0.025034, 0.041902, 0.069631, 0.1249, 0.29051, 0.56646", \
            "0.028192, 0.038003, 0.05506, 0.082906, 0.13831, 0.30402, 0.58002", \
            "0.043102, 0.060226, 0.082017, 0.11, 0.16547, 0.33129, 0.60734", \
            "0.058635, 0.084577, 0.11783, 0.15487, 0.21104, 0.37688, 0.65296", \
            "0.078684, 0.11695, 0.16731, 0.22374, 0.30036, 0.46831, 0.74429", \
            "0.10441, 0.15912, 0.23333, 0.31868, 0.4353, 0.65181, 0.9275", \
            "0.13362, 0.20783, 0.31072, 0.43186, 0.60125, 0.91771, 1.2495" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.009711, 0.020942, 0.043377, 0.080817, 0.1557, 0.38036, 0.7548", \
            "0.014066, 0.02229, 0.043448, 0.080921, 0.15571, 0.38038, 0.75481", \
            "0.02638, 0.035686, 0.050512, 0.082367, 0.15581, 0.38039, 0.75482", \
            "0.042059, 0.056249, 0.074383, 0.098428, 0.16007, 0.38041, 0.75483", \
            "0.066474, 0.088666, 0.11616, 0.14669, 0.19401, 0.3841, 0.75482", \
            "0.10535, 0.13904, 0.18172, 0.22831, 0.29098, 0.43957, 0.7631", \
            "0.16169, 0.20949, 0.27215, 0.34168, 0.43413, 0.60557, 0.85732" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.010036, 0.010434, 0.010654, 0.01063, 0.010611, 0.010376, 0.0015716", \
            "0.0096242, 0.0099203, 0.010238, 0.010433, 0.010559, 0.010689, 0.0099464", \
            "0.0097151, 0.0097872, 0.0099504, 0.010159, 0.01037, 0.010598, 0.010469", \
            "0.0102, 0.010068, 0.010021, 0.01008, 0.010273, 0.010514, 0.01045", \
            "0.011514, 0.011078, 0.010709, 0.01049, 0.010385, 0.010486, 0.010562", \
            "0.014563, 0.013678, 0.012782, 0.012059, 0.011427, 0.010899, 0.010718", \
            "0.02037, 0.018932, 0.017296, 0.01582, 0.014309, 0.012593, 0.011734" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "-0.0024211, -0.0020198, -0.0018197, -0.0018592, -0.0018889, -0.0021297, -0.010951", \
            "-0.0029876, -0.0025899, -0.0022132, -0.0019694, -0.0018647, -0.0017516, -0.0025078", \
            "-0.0029993, -0.0028516, -0.002582, -0.0022943, -0.0020491, -0.001842, -0.0019914", \
            "-0.0025732, -0.0026588, -0.0026205, -0.0024576, -0.0022003, -0.0019511, -0.002039", \
            "-0.0013082, -0.0017235, -0.002042, -0.0021857, -0.0021811, -0.0020026, -0.0019291", \
            "0.0016974, 0.00080666, -7.8442e-05, -0.00075801, -0.0013014, -0.0016729, -0.0017984", \
            "0.0074717, 0.0060022, 0.0043321, 0.0028515, 0.0013926, -0.00015526, -0.00087214" \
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
      capacitance : 0.014385;
      rise_capacitance : 0.01452;
      rise_capacitance_range (0.0119, 0.016694);
      fall_capacitance : 0.014251;
      fall_capacitance_range (0.011672, 0.016693);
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
            "0.018177, 0.029307, 0.050514, 0.08534, 0.15471, 0.36253, 0.7088", \
            "0.030094, 0.041571, 0.062901, 0.097886, 0.16743, 0.3754, 0.72173", \
            "0.044393, 0.063736, 0.088628, 0.12363, 0.19325, 0.40137, 0.74778", \
            "0.058322, 0.087172, 0.12473, 0.167, 0.23664, 0.44482, 0.7913", \
            "0.074981, 0.11656, 0.17252, 0.23616, 0.32345, 0.53195, 0.87841", \
            "0.093828, 0.15202, 0.23279, 0.32747, 0.45877, 0.70673, 1.0531", \
            "0.11118, 0.18878, 0.29858, 0.43049, 0.61843, 0.97553, 1.3594" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.013261, 0.028315, 0.05848, 0.10878, 0.20942, 0.51133, 1.0145", \
            "0.017452, 0.029364, 0.058554, 0.10887, 0.20946, 0.51134, 1.0145", \
            "0.031262, 0.043117, 0.064583, 0.10972, 0.20951, 0.51137, 1.0145", \
            "0.047773, 0.065377, 0.088693, 0.12383, 0.2119, 0.51137, 1.0145", \
            "0.072669, 0.099407, 0.13377, 0.17303, 0.24232, 0.51246, 1.0145", \
            "0.11176, 0.15078, 0.20263, 0.26102, 0.34155, 0.55934, 1.0172", \
            "0.16797, 0.22144, 0.2948, 0.37957, 0.49559, 0.71799, 1.0959" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.016429, 0.025352, 0.042288, 0.070117, 0.12557, 0.29176, 0.56867", \
            "0.028501, 0.038298, 0.055406, 0.083377, 0.13899, 0.30527, 0.58222", \
            "0.043548, 0.060607, 0.08238, 0.11046, 0.16612, 0.33253, 0.60953", \
            "0.059222, 0.085069, 0.11828, 0.15531, 0.21165, 0.37809, 0.65513", \
            "0.079477, 0.1176, 0.1679, 0.22431, 0.30101, 0.46946, 0.7464", \
            "0.1054, 0.15996, 0.23407, 0.3194, 0.43612, 0.65289, 0.92951", \
            "0.13498, 0.2089, 0.31166, 0.43278, 0.60226, 0.91906, 1.2513" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.010006, 0.021234, 0.043767, 0.08133, 0.15647, 0.3819, 0.75762", \
            "0.01421, 0.022541, 0.043811, 0.08142, 0.15651, 0.38192, 0.75763", \
            "0.026591, 0.035942, 0.050852, 0.08287, 0.15659, 0.38195, 0.75765", \
            "0.04242, 0.056572, 0.074687, 0.098798, 0.16076, 0.38195, 0.75765", \
            "0.066993, 0.089044, 0.11655, 0.14705, 0.1946, 0.38555, 0.75764", \
            "0.10601, 0.1395, 0.18218, 0.22878, 0.29158, 0.44079, 0.76577", \
            "0.16257, 0.21022, 0.27275, 0.34229, 0.43484, 0.60663, 0.85962" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "0.020124, 0.020908, 0.021344, 0.02159, 0.021283, 0.020852, 0.021813", \
            "0.019296, 0.019865, 0.020453, 0.02098, 0.021261, 0.021409, 0.021625", \
            "0.019475, 0.019607, 0.01996, 0.020357, 0.020771, 0.021255, 0.021517", \
            "0.020454, 0.020171, 0.020096, 0.020191, 0.020529, 0.021095, 0.021428", \
            "0.023071, 0.022185, 0.021455, 0.021021, 0.020807, 0.021017, 0.02131", \
            "0.029164, 0.02739, 0.025607, 0.024161, 0.022878, 0.021855, 0.021621", \
            "0.04076, 0.037894, 0.034621, 0.031667, 0.028641, 0.025222, 0.023505" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
          values ( \
            "-0.0046997, -0.0039, -0.0034962, -0.0033062, -0.0036106, -0.0040617, -0.0031297", \
            "-0.0058139, -0.0050413, -0.0043343, -0.0037558, -0.0035164, -0.0033724, -0.0031964", \
            "-0.0058481, -0.0055537, -0.0049817, -0.0044452, -0.0039603, -0.0035183, -0.0033008", \
            "-0.0049846, -0.0051698, -0.0050621, -0.0047619, -0.0042993, -0.003725, -0.0034412", \
            "-0.0024744, -0.0033076, -0.0039391, -0.0042241, -0.0042127, -0.0038489, -0.0035543", \
            "0.0035268, 0.0017483, -7.0024e-06, -0.0013625, -0.0024659, -0.0031768, -0.0032851", \
            "0.015049, 0.012125, 0.0087947, 0.0058393, 0.0029179, -0.00016517, -0.0015943" \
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
      capacitance : 0.0027708;
      rise_capacitance : 0.0027913;
      rise_capacitance_range (0.00228, 0.0030188);
      fall_capacitance : 0.0027503;
      fall_capacitance_range (0.0022408, 0.0030188);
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
            "0.064127, 0.07787, 0.10058, 0.13601, 0.2056, 0.41328, 0.75901", \
            "0.077269, 0.090958, 0.11363, 0.14903, 0.21866, 0.42635, 0.77208", \
            "0.1041, 0.11768, 0.14029, 0.17573, 0.2454, 0.45319, 0.79895", \
            "0.14255, 0.15716, 0.18002, 0.21532, 0.28494, 0.49274, 0.83855", \
            "0.19595, 0.21356, 0.23827, 0.27388, 0.34319, 0.55045, 0.8961", \
            "0.26712, 0.28935, 0.3185, 0.35567, 0.4246, 0.63128, 0.97625", \
            "0.35103, 0.37819, 0.41419, 0.45614, 0.52593, 0.7313, 1.0757" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.022109, 0.03557, 0.063951, 0.11319, 0.21325, 0.51456, 1.0169", \
            "0.02215, 0.035606, 0.064016, 0.11326, 0.21329, 0.51458, 1.0169", \
            "0.022498, 0.035867, 0.06408, 0.11332, 0.21329, 0.51458, 1.0169", \
            "0.027727, 0.039361, 0.065708, 0.11364, 0.21338, 0.51461, 1.0169", \
            "0.0381, 0.049061, 0.07217, 0.11703, 0.21449, 0.51469, 1.0169", \
            "0.054105, 0.065948, 0.086288, 0.12568, 0.21829, 0.51602, 1.0174", \
            "0.074797, 0.088609, 0.10886, 0.14287, 0.22709, 0.51887, 1.0189" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.074496, 0.088126, 0.10876, 0.13853, 0.19485, 0.36106, 0.63725", \
            "0.08699, 0.10057, 0.12117, 0.15091, 0.20724, 0.37346, 0.64964", \
            "0.11279, 0.12628, 0.14691, 0.17675, 0.23314, 0.39942, 0.67563", \
            "0.15124, 0.16548, 0.18646, 0.21637, 0.27279, 0.43911, 0.71534", \
            "0.20395, 0.22066, 0.24375, 0.27482, 0.3316, 0.49746, 0.77347", \
            "0.27123, 0.29184, 0.31887, 0.35225, 0.40979, 0.57566, 0.85115", \
            "0.34606, 0.37092, 0.40377, 0.44176, 0.50175, 0.66712, 0.94218" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.023507, 0.034353, 0.05539, 0.091064, 0.16443, 0.38835, 0.76273", \
            "0.023501, 0.034433, 0.055464, 0.091179, 0.16444, 0.38837, 0.76274", \
            "0.02367, 0.034615, 0.055569, 0.091235, 0.16454, 0.3884, 0.76275", \
            "0.027916, 0.037714, 0.057349, 0.091981, 0.16465, 0.38838, 0.76273", \
            "0.038169, 0.047402, 0.065165, 0.097494, 0.16729, 0.38876, 0.76275", \
            "0.05424, 0.063872, 0.079813, 0.10824, 0.17387, 0.39155, 0.76388", \
            "0.075072, 0.086002, 0.10196, 0.12706, 0.18595, 0.39627, 0.76684" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.0085005, 0.0088575, 0.0092111, 0.0093578, 0.0094343, 0.0093513, 0.0039085", \
            "0.0083628, 0.0086773, 0.0090323, 0.0091613, 0.0094738, 0.0095602, 0.0090899", \
            "0.008195, 0.00844, 0.0087077, 0.0089682, 0.0091282, 0.0093112, 0.0092453", \
            "0.0082299, 0.0083494, 0.0085749, 0.0087879, 0.0089926, 0.0092081, 0.0093002", \
            "0.0086166, 0.0086057, 0.0087297, 0.0088998, 0.0091184, 0.00938, 0.0094785", \
            "0.0097536, 0.0094942, 0.0094566, 0.009535, 0.0096965, 0.0099534, 0.010118", \
            "0.012087, 0.011424, 0.011156, 0.01109, 0.011141, 0.011345, 0.011515" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.012485, 0.012877, 0.01325, 0.013405, 0.01349, 0.013415, 0.0079845", \
            "0.012354, 0.012709, 0.01309, 0.013211, 0.013515, 0.013604, 0.013138", \
            "0.012209, 0.012494, 0.012818, 0.013071, 0.013254, 0.013421, 0.013352", \
            "0.012253, 0.012415, 0.012695, 0.012961, 0.013212, 0.013421, 0.013505", \
            "0.012688, 0.012674, 0.012836, 0.013054, 0.013306, 0.013568, 0.013656", \
            "0.013901, 0.013583, 0.013562, 0.013684, 0.01389, 0.014173, 0.01433", \
            "0.01632, 0.015555, 0.015255, 0.015219, 0.015322, 0.015573, 0.015747" \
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
      capacitance : 0.0053372;
      rise_capacitance : 0.0053756;
      rise_capacitance_range (0.0043422, 0.0058213);
      fall_capacitance : 0.0052989;
      fall_capacitance_range (0.0042676, 0.0058211);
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
            "0.05953, 0.067272, 0.079907, 0.09858, 0.13404, 0.2385, 0.41186", \
            "0.07266, 0.080375, 0.092955, 0.11159, 0.14706, 0.25154, 0.42492", \
            "0.09943, 0.10706, 0.11954, 0.13816, 0.17361, 0.27818, 0.45163", \
            "0.13669, 0.14524, 0.15837, 0.17709, 0.21244, 0.31693, 0.49038", \
            "0.18802, 0.19858, 0.21386, 0.23378, 0.26933, 0.37337, 0.54642", \
            "0.2565, 0.26966, 0.28879, 0.31186, 0.34878, 0.45218, 0.62481", \
            "0.33755, 0.35325, 0.37686, 0.40521, 0.44665, 0.55035, 0.72192" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.019686, 0.026375, 0.040118, 0.064063, 0.11351, 0.26409, 0.51567", \
            "0.019674, 0.026413, 0.040217, 0.064179, 0.11356, 0.26411, 0.51569", \
            "0.020103, 0.026788, 0.040438, 0.064264, 0.11363, 0.26412, 0.51571", \
            "0.025856, 0.031576, 0.043641, 0.065873, 0.11417, 0.26418, 0.51571", \
            "0.036215, 0.041857, 0.052669, 0.072253, 0.11738, 0.26495, 0.51581", \
            "0.051984, 0.058626, 0.069349, 0.086014, 0.1257, 0.26783, 0.51717", \
            "0.072813, 0.080198, 0.092292, 0.10863, 0.14262, 0.27414, 0.52007" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.069509, 0.077338, 0.089472, 0.10615, 0.13585, 0.22019, 0.35908", \
            "0.082004, 0.089794, 0.10189, 0.11854, 0.14822, 0.23257, 0.37146", \
            "0.10779, 0.1155, 0.12755, 0.14425, 0.17404, 0.25844, 0.39739", \
            "0.14526, 0.15359, 0.16618, 0.18315, 0.21301, 0.29744, 0.4364", \
            "0.19598, 0.20593, 0.22036, 0.2388, 0.2697, 0.35447, 0.49297", \
            "0.26062, 0.2728, 0.29044, 0.31174, 0.34478, 0.43003, 0.56852", \
            "0.33261, 0.34703, 0.36855, 0.39432, 0.43171, 0.51918, 0.65693" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.021425, 0.027051, 0.037734, 0.055365, 0.091319, 0.20245, 0.38999", \
            "0.021418, 0.027092, 0.037804, 0.055514, 0.091371, 0.20246, 0.39", \
            "0.021623, 0.027325, 0.038048, 0.055536, 0.091602, 0.20247, 0.39002", \
            "0.026381, 0.03137, 0.041023, 0.057428, 0.092186, 0.20263, 0.39003", \
            "0.036679, 0.041562, 0.050273, 0.065285, 0.09759, 0.20449, 0.39045", \
            "0.052701, 0.058009, 0.066726, 0.079516, 0.10815, 0.20977, 0.3932", \
            "0.07382, 0.079536, 0.089108, 0.10179, 0.12671, 0.2192, 0.39785" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.016649, 0.01713, 0.017755, 0.018263, 0.018517, 0.018969, 0.018403", \
            "0.016358, 0.016763, 0.017338, 0.017919, 0.018206, 0.018586, 0.018774", \
            "0.016061, 0.016335, 0.016762, 0.017234, 0.017564, 0.018067, 0.018283", \
            "0.016205, 0.016324, 0.016567, 0.016931, 0.017355, 0.017945, 0.018257", \
            "0.017091, 0.01698, 0.017046, 0.017264, 0.017617, 0.018192, 0.018571", \
            "0.019579, 0.019027, 0.018761, 0.018737, 0.018901, 0.019356, 0.019748", \
            "0.024546, 0.023329, 0.022513, 0.022153, 0.022036, 0.022225, 0.022567" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0025, 0.01, 0.025, 0.05, 0.1, 0.25, 0.5");
          values ( \
            "0.02397, 0.024495, 0.025195, 0.025726, 0.025978, 0.026468, 0.025901", \
            "0.023704, 0.024149, 0.024807, 0.025406, 0.02566, 0.026047, 0.026218", \
            "0.023453, 0.023772, 0.024278, 0.02481, 0.025267, 0.025757, 0.025943", \
            "0.023634, 0.023766, 0.024104, 0.024561, 0.025111, 0.025716, 0.026007", \
            "0.024624, 0.024472, 0.024566, 0.024855, 0.025296, 0.02595, 0.026319", \
            "0.027275, 0.026611, 0.026301, 0.026318, 0.026569, 0.027135, 0.027557", \
            "0.032385, 0.031065, 0.030103, 0.029716, 0.029661, 0.029987, 0.03039" \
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
}
