/* fileadder_slow_1p08V_125C: written by fileadder.characterise from build/extracted/*.spice */
library (fileadder_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.001;
  default_input_pin_cap : 0.001;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (fileadder_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fileadder_slow_1p08V_125C;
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
  cell (fa_dml_nand2_af_1) {
    area : 12.096;
    cell_leakage_power : 36.6141;
    leakage_power () {
      value : 8.37477;
      when : "!A&!B";
    }
    leakage_power () {
      value : 24.003;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.0009;
      when : "A&!B";
    }
    leakage_power () {
      value : 92.0776;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B*CLK)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0843306, 0.62892, 1.00722, 1.63283, 2.68032, 4.4261, 7.33572", \
            "0.119686, 0.666597, 1.04508, 1.6708, 2.71833, 4.46418, 7.37383", \
            "0.156186, 0.703829, 1.08247, 1.70828, 2.75591, 4.50175, 7.4114", \
            "0.222036, 0.778703, 1.15759, 1.78352, 2.83123, 4.5772, 7.48694", \
            "0.318214, 0.929407, 1.30837, 1.93442, 2.98227, 4.7284, 7.63813", \
            "0.45358, 1.23146, 1.61052, 2.2366, 3.28451, 5.03058, 7.94051", \
            "0.63989, 1.80723, 2.21577, 2.8425, 3.89016, 5.63547, 8.54552" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0838801, 0.837577, 1.36247, 2.23057, 3.68408, 6.10669, 10.1444", \
            "0.084045, 0.837622, 1.36248, 2.23059, 3.68418, 6.10671, 10.1445", \
            "0.0919192, 0.837757, 1.36259, 2.23068, 3.68426, 6.10672, 10.1445", \
            "0.125249, 0.83802, 1.36283, 2.23086, 3.68428, 6.10699, 10.1444", \
            "0.194337, 0.838835, 1.3632, 2.23115, 3.68475, 6.10714, 10.1449", \
            "0.30429, 0.880684, 1.36701, 2.23196, 3.68565, 6.10791, 10.145", \
            "0.473355, 1.11195, 1.50111, 2.26136, 3.68875, 6.10961, 10.1463" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115486, 0.90525, 1.45439, 2.36253, 3.88309, 6.41735, 10.6411", \
            "0.142017, 0.934313, 1.48364, 2.39189, 3.91253, 6.44683, 10.6706", \
            "0.170491, 0.963306, 1.51277, 2.42112, 3.94181, 6.47616, 10.6999", \
            "0.224683, 1.02176, 1.57137, 2.47985, 4.00066, 6.53505, 10.7589", \
            "0.301936, 1.1398, 1.68933, 2.59783, 4.11868, 6.65313, 10.877", \
            "0.403431, 1.37863, 1.92685, 2.83462, 4.35513, 6.88944, 11.1132", \
            "0.528102, 1.85223, 2.4078, 3.312, 4.83025, 7.36346, 11.5866" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118316, 1.15562, 1.87798, 3.07263, 5.07293, 8.40689, 13.9634", \
            "0.118451, 1.15569, 1.87802, 3.07266, 5.07302, 8.4069, 13.9634", \
            "0.12418, 1.15577, 1.8781, 3.07273, 5.073, 8.40691, 13.9635", \
            "0.153229, 1.15601, 1.87827, 3.07286, 5.07318, 8.40703, 13.9634", \
            "0.218202, 1.1566, 1.87873, 3.07309, 5.07353, 8.40721, 13.9637", \
            "0.324006, 1.18215, 1.8803, 3.07385, 5.07434, 8.40805, 13.9643", \
            "0.4886, 1.37787, 1.97605, 3.08793, 5.0761, 8.40974, 13.9659" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0896332, 0.634578, 1.01298, 1.63867, 2.6862, 4.43204, 7.34168", \
            "0.125663, 0.672178, 1.05069, 1.67645, 2.72403, 4.4699, 7.37957", \
            "0.162456, 0.709538, 1.08815, 1.71394, 2.7616, 4.50744, 7.41712", \
            "0.231543, 0.784648, 1.1634, 1.78929, 2.83699, 4.58292, 7.49266", \
            "0.334469, 0.93568, 1.31448, 1.9404, 2.98815, 4.7342, 7.6439", \
            "0.480575, 1.23812, 1.61706, 2.24285, 3.29058, 5.03655, 7.94637", \
            "0.682592, 1.81651, 2.22282, 2.84918, 3.89659, 5.64173, 8.55156" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.090705, 0.8454, 1.37055, 2.23887, 3.69266, 6.11557, 10.1535", \
            "0.0908937, 0.845489, 1.37062, 2.23897, 3.69274, 6.1156, 10.1535", \
            "0.0973521, 0.84556, 1.37071, 2.23905, 3.69284, 6.11562, 10.1536", \
            "0.127365, 0.84582, 1.37092, 2.2392, 3.69294, 6.11581, 10.1534", \
            "0.196432, 0.846778, 1.37146, 2.23934, 3.6933, 6.1159, 10.154", \
            "0.307249, 0.887117, 1.37464, 2.24025, 3.69413, 6.11668, 10.154", \
            "0.478546, 1.11536, 1.50713, 2.2697, 3.69746, 6.11861, 10.1553" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124287, 0.913517, 1.46266, 2.37079, 3.89135, 6.42561, 10.6493", \
            "0.153916, 0.944644, 1.49387, 2.40206, 3.92266, 6.45693, 10.6807", \
            "0.182701, 0.974246, 1.52356, 2.43181, 3.95246, 6.48676, 10.7105", \
            "0.237153, 1.0334, 1.58291, 2.49128, 4.01202, 6.54637, 10.7702", \
            "0.319549, 1.15176, 1.70157, 2.61024, 4.13114, 6.66561, 10.8895", \
            "0.430653, 1.38779, 1.93845, 2.84765, 4.36893, 6.90362, 11.1277", \
            "0.567529, 1.84656, 2.41038, 3.32154, 4.8439, 7.37937, 11.6039" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118307, 1.15563, 1.87798, 3.07264, 5.07291, 8.4069, 13.9634", \
            "0.118493, 1.15568, 1.87803, 3.07269, 5.07304, 8.40693, 13.9633", \
            "0.121444, 1.15574, 1.87805, 3.07268, 5.07306, 8.40685, 13.9635", \
            "0.140741, 1.15592, 1.87828, 3.07277, 5.07313, 8.40707, 13.9634", \
            "0.192292, 1.15674, 1.87851, 3.07312, 5.07351, 8.40728, 13.9637", \
            "0.28709, 1.17546, 1.88006, 3.07412, 5.0744, 8.40799, 13.9643", \
            "0.444757, 1.32675, 1.95311, 3.08527, 5.0758, 8.40959, 13.9658" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00165039, 0.00168367, 0.00168487, 0.00168546, 0.00168519, 0.00168473, 0.00168396", \
            "0.00157915, 0.00167675, 0.00168249, 0.001686, 0.00168842, 0.00168905, 0.00168828", \
            "0.00154308, 0.0016654, 0.00167524, 0.00168146, 0.00168518, 0.00168689, 0.0016872", \
            "0.00149877, 0.00164487, 0.00166119, 0.00167184, 0.0016787, 0.00168148, 0.00168504", \
            "0.00153083, 0.0016131, 0.00163644, 0.00165432, 0.00166572, 0.00167283, 0.00167747", \
            "0.00160361, 0.00156996, 0.00160205, 0.00162609, 0.00164408, 0.00165768, 0.00166449", \
            "0.00179842, 0.00139209, 0.0015418, 0.00158981, 0.00161699, 0.00163061, 0.00164283" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000463484, 0.000483519, 0.000484334, 0.000484816, 0.000485039, 0.000485056, 0.000484859", \
            "0.000408178, 0.000474886, 0.000479115, 0.000481607, 0.000483097, 0.000483889, 0.000484164", \
            "0.000383227, 0.000467649, 0.000474299, 0.000478579, 0.000481234, 0.000482754, 0.00048348", \
            "0.000363002, 0.000455118, 0.000465806, 0.000473062, 0.000477755, 0.000480597, 0.000482152", \
            "0.000379267, 0.000438645, 0.000453342, 0.0004644, 0.000472075, 0.000477001, 0.000479922", \
            "0.000452949, 0.000430711, 0.000443172, 0.000455328, 0.000465239, 0.000472297, 0.000476847", \
            "0.000653121, 0.00047313, 0.000464958, 0.000463873, 0.000467587, 0.000472225, 0.000476161" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00186206, 0.00189496, 0.00190062, 0.00190612, 0.00191139, 0.00191654, 0.00192154", \
            "0.00181063, 0.00188618, 0.00189482, 0.00190219, 0.00190919, 0.00191545, 0.00192044", \
            "0.00178341, 0.00187796, 0.00188919, 0.00189847, 0.00190591, 0.00191219, 0.00191828", \
            "0.00174403, 0.00186367, 0.00187922, 0.00189133, 0.00190047, 0.0019089, 0.00191611", \
            "0.00178068, 0.00184241, 0.00186221, 0.00187891, 0.00189168, 0.00190235, 0.00191066", \
            "0.00185642, 0.00181363, 0.00183979, 0.00185981, 0.00187634, 0.00189035, 0.00189869", \
            "0.00205075, 0.00165153, 0.00179555, 0.00183691, 0.00185861, 0.00187063, 0.00188339" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000463162, 0.000474342, 0.000474651, 0.000474611, 0.000474523, 0.000474333, 0.000474015", \
            "0.000429668, 0.00046834, 0.000470891, 0.000472308, 0.000473125, 0.000473502, 0.000473524", \
            "0.00041176, 0.000463943, 0.000467904, 0.000470436, 0.000471974, 0.000472803, 0.000473105", \
            "0.000390505, 0.000455683, 0.000462362, 0.000466851, 0.000469718, 0.000471402, 0.000472239", \
            "0.000387566, 0.00044346, 0.000453451, 0.000460787, 0.000465789, 0.000468933, 0.000470717", \
            "0.000415354, 0.000433486, 0.000444007, 0.000453252, 0.000460403, 0.000465326, 0.00046839", \
            "0.000542369, 0.000452647, 0.000452976, 0.000455569, 0.000460044, 0.000464156, 0.000467281" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00127254;
      rise_capacitance : 0.0012728;
      fall_capacitance : 0.00127228;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00117832;
      rise_capacitance : 0.0011829;
      fall_capacitance : 0.00117375;
    }
    pin (CLK) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000839811;
      rise_capacitance : 0.000844274;
      fall_capacitance : 0.000835348;
    }
  }
  cell (fa_dml_inv_bu_1) {
    area : 9.6768;
    cell_leakage_power : 111.172;
    leakage_power () {
      value : 51.0397;
      when : "!A";
    }
    leakage_power () {
      value : 171.304;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+CLK)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0444369, 0.29727, 0.472476, 0.762162, 1.24718, 2.05562, 3.40286", \
            "0.0796509, 0.33362, 0.508992, 0.798811, 1.28393, 2.09236, 3.43969", \
            "0.107796, 0.369827, 0.54524, 0.835142, 1.32033, 2.1288, 3.47617", \
            "0.147578, 0.442835, 0.618363, 0.908235, 1.39353, 2.20207, 3.54938", \
            "0.199444, 0.589421, 0.765067, 1.05517, 1.54041, 2.34886, 3.69612", \
            "0.261637, 0.85631, 1.05861, 1.34918, 1.83446, 2.64259, 3.98995", \
            "0.328528, 1.23482, 1.54834, 1.92712, 2.42343, 3.23063, 4.57855" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378127, 0.393884, 0.641837, 1.05204, 1.73885, 2.88339, 4.79112", \
            "0.0448759, 0.393971, 0.641981, 1.05215, 1.73872, 2.8834, 4.79131", \
            "0.0639342, 0.394114, 0.642084, 1.05234, 1.73908, 2.88331, 4.79121", \
            "0.0984598, 0.394969, 0.64222, 1.05241, 1.7391, 2.88374, 4.79152", \
            "0.154443, 0.425783, 0.648146, 1.05319, 1.73997, 2.88409, 4.79217", \
            "0.240946, 0.558893, 0.734387, 1.08036, 1.74106, 2.88574, 4.79328", \
            "0.373154, 0.865826, 1.03238, 1.29213, 1.83963, 2.89556, 4.79483" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0493412, 0.335643, 0.533994, 0.861947, 1.41108, 2.32625, 3.85151", \
            "0.0828387, 0.370495, 0.569044, 0.897146, 1.44635, 2.36156, 3.88687", \
            "0.111755, 0.405249, 0.603891, 0.932079, 1.48133, 2.39657, 3.92196", \
            "0.15459, 0.475401, 0.674118, 1.00238, 1.55171, 2.46703, 3.9923", \
            "0.215914, 0.617366, 0.815478, 1.14365, 1.69289, 2.60818, 4.13364", \
            "0.301179, 0.886017, 1.10033, 1.42761, 1.97615, 2.89105, 4.41624", \
            "0.419588, 1.28657, 1.60275, 1.99656, 2.54538, 3.4587, 4.98266" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040469, 0.423611, 0.690442, 1.13168, 1.87065, 3.10203, 5.15455", \
            "0.0460985, 0.423662, 0.690452, 1.13176, 1.87074, 3.10205, 5.15485", \
            "0.0637524, 0.423725, 0.690673, 1.13188, 1.87067, 3.10206, 5.15488", \
            "0.096374, 0.424281, 0.690954, 1.13206, 1.87101, 3.10254, 5.15502", \
            "0.148978, 0.44726, 0.693897, 1.13246, 1.87138, 3.10297, 5.15529", \
            "0.231387, 0.565509, 0.763933, 1.14973, 1.87315, 3.10337, 5.1554", \
            "0.360138, 0.854927, 1.03366, 1.33391, 1.94182, 3.10843, 5.15851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00208851, 0.00215576, 0.00215815, 0.00215901, 0.00215857, 0.00215657, 0.00215396", \
            "0.00197447, 0.00212572, 0.00213794, 0.0021455, 0.00214991, 0.00215116, 0.00214854", \
            "0.00194312, 0.00210087, 0.00212022, 0.00213306, 0.00214126, 0.00214358, 0.00214313", \
            "0.00197941, 0.00206218, 0.0020906, 0.00211101, 0.00212395, 0.0021306, 0.00213554", \
            "0.00205529, 0.00200154, 0.0020467, 0.00207553, 0.00209582, 0.00211002, 0.00211821", \
            "0.00226523, 0.00178856, 0.00193654, 0.00201635, 0.00205252, 0.00207536, 0.00208571", \
            "0.00276031, 0.00223094, 0.00171309, 0.00174743, 0.00196266, 0.00201575, 0.00204013" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-4.26887e-05, 2.73612e-05, 3.02538e-05, 3.20128e-05, 3.30508e-05, 3.36018e-05, 3.3802e-05", \
            "-0.000159035, -8.80123e-07, 1.25592e-05, 2.0981e-05, 2.62991e-05, 2.95138e-05, 3.13477e-05", \
            "-0.000189, -2.26936e-05, -2.57919e-06, 1.11429e-05, 2.01142e-05, 2.57003e-05, 2.90251e-05", \
            "-0.000177404, -5.47092e-05, -2.66473e-05, -5.54013e-06, 9.17476e-06, 1.87583e-05, 2.4703e-05", \
            "-0.000107026, -8.27302e-05, -5.41028e-05, -2.77733e-05, -6.824e-06, 8.04259e-06, 1.78305e-05", \
            "9.84493e-05, -5.99415e-05, -5.30205e-05, -3.76131e-05, -1.89346e-05, -2.2604e-06, 1.03132e-05", \
            "0.000593918, 0.000135191, 7.25028e-05, 3.51744e-05, 1.81446e-05, 1.50404e-05, 1.80486e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00168259;
      rise_capacitance : 0.00168259;
      fall_capacitance : 0.00168258;
    }
    pin (CLK) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000576403;
      rise_capacitance : 0.000576344;
      fall_capacitance : 0.000576462;
    }
  }
  cell (fa_rbldrv_1) {
    area : 9.6768;
    cell_leakage_power : 179.295;
    leakage_power () {
      value : 28.2817;
      when : "!A&!RWL&RWLB";
    }
    leakage_power () {
      value : 94.1169;
      when : "!A&RWL&!RWLB";
    }
    leakage_power () {
      value : 88.6644;
      when : "A&!RWL&RWLB";
    }
    leakage_power () {
      value : 506.116;
      when : "A&RWL&!RWLB";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "!RWL+RWLB";
      capacitance : 0.00208857;
      rise_capacitance : 0.00208844;
      fall_capacitance : 0.0020887;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0748365, 0.328684, 0.503632, 0.792631, 1.27624, 2.08203, 3.42479", \
            "0.102703, 0.35836, 0.533646, 0.822887, 1.30666, 2.11264, 3.45551", \
            "0.127242, 0.385233, 0.560702, 0.850119, 1.334, 2.14, 3.48299", \
            "0.163416, 0.43876, 0.614481, 0.904077, 1.38821, 2.1944, 3.53739", \
            "0.212047, 0.545592, 0.722081, 1.01209, 1.49645, 2.30293, 3.64611", \
            "0.271521, 0.72555, 0.93099, 1.22752, 1.71285, 2.51951, 3.86317", \
            "0.343642, 0.981831, 1.2558, 1.62472, 2.14342, 2.95263, 4.29735" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0584285, 0.404074, 0.644328, 1.04146, 1.70621, 2.81409, 4.66029", \
            "0.0599677, 0.404259, 0.644351, 1.04163, 1.70637, 2.81417, 4.66014", \
            "0.0696844, 0.404494, 0.64462, 1.04179, 1.70629, 2.81438, 4.66003", \
            "0.0926653, 0.406263, 0.645095, 1.04213, 1.70692, 2.81419, 4.66051", \
            "0.136537, 0.434117, 0.655354, 1.0425, 1.70762, 2.81473, 4.66156", \
            "0.210948, 0.53316, 0.726839, 1.07924, 1.71322, 2.81604, 4.6621", \
            "0.324246, 0.738078, 0.940746, 1.25367, 1.81931, 2.84857, 4.66726" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0620736, 0.255985, 0.389547, 0.610184, 0.979403, 1.59463, 2.61996", \
            "0.0928985, 0.2882, 0.421931, 0.642696, 1.012, 1.62733, 2.65258", \
            "0.119972, 0.318694, 0.452568, 0.673417, 1.04281, 1.6582, 2.68352", \
            "0.161304, 0.379709, 0.513877, 0.734892, 1.10451, 1.71993, 2.74539", \
            "0.219391, 0.500324, 0.636396, 0.857981, 1.22789, 1.8436, 2.86899", \
            "0.295914, 0.697643, 0.868141, 1.10309, 1.47428, 2.09044, 3.11611", \
            "0.400808, 0.986513, 1.22598, 1.53803, 1.96138, 2.5829, 3.61029" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043719, 0.297968, 0.474697, 0.766682, 1.25557, 2.07021, 3.42804", \
            "0.0458184, 0.298149, 0.474899, 0.766926, 1.25591, 2.0708, 3.42861", \
            "0.0552583, 0.298462, 0.475032, 0.76716, 1.25593, 2.07104, 3.42826", \
            "0.077773, 0.302026, 0.475488, 0.767812, 1.2565, 2.07141, 3.42902", \
            "0.120879, 0.335529, 0.491431, 0.769645, 1.25785, 2.07174, 3.42973", \
            "0.194378, 0.440894, 0.57412, 0.820594, 1.27025, 2.07481, 3.43034", \
            "0.307056, 0.645667, 0.79468, 1.01651, 1.40473, 2.12817, 3.43745" \
          );
        }
      }
      timing () {
        related_pin : "RWL";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0425796, 0.294914, 0.469667, 0.758484, 1.24194, 2.04759, 3.39023", \
            "0.0727088, 0.325165, 0.499902, 0.788696, 1.27211, 2.07778, 3.42035", \
            "0.0943177, 0.355369, 0.530085, 0.81885, 1.30231, 2.10793, 3.45046", \
            "0.120276, 0.416236, 0.590827, 0.87944, 1.36289, 2.16848, 3.51107", \
            "0.142031, 0.538334, 0.712848, 1.00129, 1.48447, 2.28992, 3.63244", \
            "0.133451, 0.734325, 0.952394, 1.24528, 1.72813, 2.53283, 3.87516", \
            "0.0273942, 0.966571, 1.2926, 1.69729, 2.21596, 3.02057, 4.36187" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0575243, 0.404091, 0.644321, 1.04147, 1.70607, 2.81405, 4.66029", \
            "0.0665361, 0.404177, 0.644409, 1.04163, 1.70638, 2.81406, 4.66026", \
            "0.0859173, 0.404498, 0.64463, 1.04165, 1.70657, 2.81414, 4.66056", \
            "0.122455, 0.407314, 0.64512, 1.04199, 1.7068, 2.81419, 4.66058", \
            "0.186311, 0.450867, 0.659249, 1.04331, 1.70779, 2.81506, 4.66151", \
            "0.297715, 0.600282, 0.768536, 1.09254, 1.71186, 2.81584, 4.66284", \
            "0.49388, 0.899548, 1.08228, 1.34931, 1.86073, 2.8516, 4.66719" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036336, 0.229653, 0.36317, 0.583795, 0.953023, 1.56826, 2.59356", \
            "0.0680374, 0.261802, 0.395283, 0.615882, 0.985116, 1.60032, 2.62564", \
            "0.0900802, 0.293844, 0.427269, 0.647853, 1.01705, 1.63219, 2.65744", \
            "0.118288, 0.358428, 0.491654, 0.712115, 1.08119, 1.69638, 2.72158", \
            "0.146363, 0.486538, 0.621312, 0.841226, 1.21009, 1.82501, 2.85006", \
            "0.153112, 0.678083, 0.864268, 1.10058, 1.46855, 2.08263, 3.10704", \
            "0.0805466, 0.917391, 1.20059, 1.54795, 1.9857, 2.59989, 3.62289" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424254, 0.297962, 0.474708, 0.766747, 1.25583, 2.07056, 3.42828", \
            "0.0533972, 0.298215, 0.474823, 0.767019, 1.25597, 2.07065, 3.42838", \
            "0.0725598, 0.298515, 0.474947, 0.76709, 1.25622, 2.07084, 3.42831", \
            "0.107386, 0.305677, 0.475767, 0.76734, 1.25667, 2.07129, 3.42862", \
            "0.168886, 0.357282, 0.499766, 0.770803, 1.25779, 2.07157, 3.42936", \
            "0.27692, 0.510172, 0.622879, 0.844185, 1.27523, 2.07469, 3.43001", \
            "0.467772, 0.791961, 0.931355, 1.12479, 1.46361, 2.14591, 3.43742" \
          );
        }
      }
      timing () {
        related_pin : "RWLB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0425796, 0.294914, 0.469667, 0.758484, 1.24194, 2.04759, 3.39023", \
            "0.0727088, 0.325165, 0.499902, 0.788696, 1.27211, 2.07778, 3.42035", \
            "0.0943177, 0.355369, 0.530085, 0.81885, 1.30231, 2.10793, 3.45046", \
            "0.120276, 0.416236, 0.590827, 0.87944, 1.36289, 2.16848, 3.51107", \
            "0.142031, 0.538334, 0.712848, 1.00129, 1.48447, 2.28992, 3.63244", \
            "0.133451, 0.734325, 0.952394, 1.24528, 1.72813, 2.53283, 3.87516", \
            "0.0273942, 0.966571, 1.2926, 1.69729, 2.21596, 3.02057, 4.36187" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0575243, 0.404091, 0.644321, 1.04147, 1.70607, 2.81405, 4.66029", \
            "0.0665361, 0.404177, 0.644409, 1.04163, 1.70638, 2.81406, 4.66026", \
            "0.0859173, 0.404498, 0.64463, 1.04165, 1.70657, 2.81414, 4.66056", \
            "0.122455, 0.407314, 0.64512, 1.04199, 1.7068, 2.81419, 4.66058", \
            "0.186311, 0.450867, 0.659249, 1.04331, 1.70779, 2.81506, 4.66151", \
            "0.297715, 0.600282, 0.768536, 1.09254, 1.71186, 2.81584, 4.66284", \
            "0.49388, 0.899548, 1.08228, 1.34931, 1.86073, 2.8516, 4.66719" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036336, 0.229653, 0.36317, 0.583795, 0.953023, 1.56826, 2.59356", \
            "0.0680374, 0.261802, 0.395283, 0.615882, 0.985116, 1.60032, 2.62564", \
            "0.0900802, 0.293844, 0.427269, 0.647853, 1.01705, 1.63219, 2.65744", \
            "0.118288, 0.358428, 0.491654, 0.712115, 1.08119, 1.69638, 2.72158", \
            "0.146363, 0.486538, 0.621312, 0.841226, 1.21009, 1.82501, 2.85006", \
            "0.153112, 0.678083, 0.864268, 1.10058, 1.46855, 2.08263, 3.10704", \
            "0.0805466, 0.917391, 1.20059, 1.54795, 1.9857, 2.59989, 3.62289" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424254, 0.297962, 0.474708, 0.766747, 1.25583, 2.07056, 3.42828", \
            "0.0533972, 0.298215, 0.474823, 0.767019, 1.25597, 2.07065, 3.42838", \
            "0.0725598, 0.298515, 0.474947, 0.76709, 1.25622, 2.07084, 3.42831", \
            "0.107386, 0.305677, 0.475767, 0.76734, 1.25667, 2.07129, 3.42862", \
            "0.168886, 0.357282, 0.499766, 0.770803, 1.25779, 2.07157, 3.42936", \
            "0.27692, 0.510172, 0.622879, 0.844185, 1.27523, 2.07469, 3.43001", \
            "0.467772, 0.791961, 0.931355, 1.12479, 1.46361, 2.14591, 3.43742" \
          );
        }
      }
      timing () {
        related_pin : "RWL";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156454, 0.0156454, 0.0156454, 0.0156454, 0.0156454, 0.0156454, 0.0156454", \
            "0.00356483, 0.00356483, 0.00356483, 0.00356483, 0.00356483, 0.00356483, 0.00356483", \
            "0.00265322, 0.00265322, 0.00265322, 0.00265322, 0.00265322, 0.00265322, 0.00265322", \
            "0.000838523, 0.000838523, 0.000838523, 0.000838523, 0.000838523, 0.000838523, 0.000838523", \
            "-0.00267571, -0.00267571, -0.00267571, -0.00267571, -0.00267571, -0.00267571, -0.00267571", \
            "-0.00975373, -0.00975373, -0.00975373, -0.00975373, -0.00975373, -0.00975373, -0.00975373", \
            "-0.0241899, -0.0241899, -0.0241899, -0.0241899, -0.0241899, -0.0241899, -0.0241899" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228454, 0.0228454, 0.0228454, 0.0228454, 0.0228454, 0.0228454, 0.0228454", \
            "0.0632503, 0.0632503, 0.0632503, 0.0632503, 0.0632503, 0.0632503, 0.0632503", \
            "0.1165, 0.1165, 0.1165, 0.1165, 0.1165, 0.1165, 0.1165", \
            "0.224107, 0.224107, 0.224107, 0.224107, 0.224107, 0.224107, 0.224107", \
            "0.440325, 0.440325, 0.440325, 0.440325, 0.440325, 0.440325, 0.440325", \
            "0.872621, 0.872621, 0.872621, 0.872621, 0.872621, 0.872621, 0.872621", \
            "1.73726, 1.73726, 1.73726, 1.73726, 1.73726, 1.73726, 1.73726" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00298256, 0.00298256, 0.00298256, 0.00298256, 0.00298256, 0.00298256, 0.00298256", \
            "0.00967518, 0.00967518, 0.00967518, 0.00967518, 0.00967518, 0.00967518, 0.00967518", \
            "0.015927, 0.015927, 0.015927, 0.015927, 0.015927, 0.015927, 0.015927", \
            "0.0283602, 0.0283602, 0.0283602, 0.0283602, 0.0283602, 0.0283602, 0.0283602", \
            "0.0531711, 0.0531711, 0.0531711, 0.0531711, 0.0531711, 0.0531711, 0.0531711", \
            "0.10269, 0.10269, 0.10269, 0.10269, 0.10269, 0.10269, 0.10269", \
            "0.201712, 0.201712, 0.201712, 0.201712, 0.201712, 0.201712, 0.201712" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875769, 0.00875769, 0.00875769, 0.00875769, 0.00875769, 0.00875769, 0.00875769", \
            "0.0629445, 0.0629445, 0.0629445, 0.0629445, 0.0629445, 0.0629445, 0.0629445", \
            "0.119952, 0.119952, 0.119952, 0.119952, 0.119952, 0.119952, 0.119952", \
            "0.235679, 0.235679, 0.235679, 0.235679, 0.235679, 0.235679, 0.235679", \
            "0.468541, 0.468541, 0.468541, 0.468541, 0.468541, 0.468541, 0.468541", \
            "0.934567, 0.934567, 0.934567, 0.934567, 0.934567, 0.934567, 0.934567", \
            "1.86714, 1.86714, 1.86714, 1.86714, 1.86714, 1.86714, 1.86714" \
          );
        }
      }
      timing () {
        related_pin : "RWLB";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156454, 0.0156454, 0.0156454, 0.0156454, 0.0156454, 0.0156454, 0.0156454", \
            "0.00356483, 0.00356483, 0.00356483, 0.00356483, 0.00356483, 0.00356483, 0.00356483", \
            "0.00265322, 0.00265322, 0.00265322, 0.00265322, 0.00265322, 0.00265322, 0.00265322", \
            "0.000838523, 0.000838523, 0.000838523, 0.000838523, 0.000838523, 0.000838523, 0.000838523", \
            "-0.00267571, -0.00267571, -0.00267571, -0.00267571, -0.00267571, -0.00267571, -0.00267571", \
            "-0.00975373, -0.00975373, -0.00975373, -0.00975373, -0.00975373, -0.00975373, -0.00975373", \
            "-0.0241899, -0.0241899, -0.0241899, -0.0241899, -0.0241899, -0.0241899, -0.0241899" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228454, 0.0228454, 0.0228454, 0.0228454, 0.0228454, 0.0228454, 0.0228454", \
            "0.0632503, 0.0632503, 0.0632503, 0.0632503, 0.0632503, 0.0632503, 0.0632503", \
            "0.1165, 0.1165, 0.1165, 0.1165, 0.1165, 0.1165, 0.1165", \
            "0.224107, 0.224107, 0.224107, 0.224107, 0.224107, 0.224107, 0.224107", \
            "0.440325, 0.440325, 0.440325, 0.440325, 0.440325, 0.440325, 0.440325", \
            "0.872621, 0.872621, 0.872621, 0.872621, 0.872621, 0.872621, 0.872621", \
            "1.73726, 1.73726, 1.73726, 1.73726, 1.73726, 1.73726, 1.73726" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00298256, 0.00298256, 0.00298256, 0.00298256, 0.00298256, 0.00298256, 0.00298256", \
            "0.00967518, 0.00967518, 0.00967518, 0.00967518, 0.00967518, 0.00967518, 0.00967518", \
            "0.015927, 0.015927, 0.015927, 0.015927, 0.015927, 0.015927, 0.015927", \
            "0.0283602, 0.0283602, 0.0283602, 0.0283602, 0.0283602, 0.0283602, 0.0283602", \
            "0.0531711, 0.0531711, 0.0531711, 0.0531711, 0.0531711, 0.0531711, 0.0531711", \
            "0.10269, 0.10269, 0.10269, 0.10269, 0.10269, 0.10269, 0.10269", \
            "0.201712, 0.201712, 0.201712, 0.201712, 0.201712, 0.201712, 0.201712" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875769, 0.00875769, 0.00875769, 0.00875769, 0.00875769, 0.00875769, 0.00875769", \
            "0.0629445, 0.0629445, 0.0629445, 0.0629445, 0.0629445, 0.0629445, 0.0629445", \
            "0.119952, 0.119952, 0.119952, 0.119952, 0.119952, 0.119952, 0.119952", \
            "0.235679, 0.235679, 0.235679, 0.235679, 0.235679, 0.235679, 0.235679", \
            "0.468541, 0.468541, 0.468541, 0.468541, 0.468541, 0.468541, 0.468541", \
            "0.934567, 0.934567, 0.934567, 0.934567, 0.934567, 0.934567, 0.934567", \
            "1.86714, 1.86714, 1.86714, 1.86714, 1.86714, 1.86714, 1.86714" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00489457, 0.0050388, 0.00506673, 0.00509332, 0.00511922, 0.00514329, 0.00516454", \
            "0.00475467, 0.00499328, 0.0050353, 0.0050724, 0.00510505, 0.00513349, 0.00515799", \
            "0.00468678, 0.00495612, 0.00500768, 0.00505272, 0.0050909, 0.00512263, 0.00514932", \
            "0.00470465, 0.00490431, 0.0049655, 0.00501978, 0.00506699, 0.00510412, 0.00513953", \
            "0.00480043, 0.00483652, 0.00491662, 0.00497771, 0.00503199, 0.00507902, 0.00511772", \
            "0.00519212, 0.00477998, 0.00479163, 0.00494543, 0.0050065, 0.00505375, 0.00509037", \
            "0.00629635, 0.00553689, 0.00519197, 0.00475188, 0.00500309, 0.0050885, 0.00510915" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000155795, 0.000216554, 0.000224417, 0.00023183, 0.000239088, 0.000245944, 0.000252404", \
            "-4.50679e-06, 0.000164241, 0.000186906, 0.000203788, 0.000217056, 0.000227883, 0.000236712", \
            "-6.3678e-05, 0.000132988, 0.000164172, 0.000188391, 0.000207044, 0.000221284, 0.000232355", \
            "-7.46949e-05, 8.92287e-05, 0.000130382, 0.000164269, 0.000190745, 0.000210607, 0.000225452", \
            "5.72887e-06, 6.49275e-05, 0.000102657, 0.00014071, 0.000172793, 0.000198084, 0.000217136", \
            "0.000382906, 0.000185483, 0.000171977, 0.000174131, 0.000190057, 0.000206112, 0.000220793", \
            "0.00147694, 0.000758003, 0.00060657, 0.0004823, 0.000392457, 0.000337778, 0.000304146" \
          );
        }
      }
      internal_power () {
        related_pin : "RWL";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00278355, 0.00283559, 0.00284887, 0.00286255, 0.00287607, 0.00288936, 0.00290196", \
            "0.00277427, 0.00283371, 0.00284657, 0.00286022, 0.00287383, 0.00288714, 0.00289976", \
            "0.00276288, 0.00283088, 0.00284427, 0.00285803, 0.00287155, 0.00288491, 0.00289756", \
            "0.00278498, 0.00282435, 0.0028391, 0.0028533, 0.00286704, 0.00288043, 0.00289315", \
            "0.00279132, 0.00277848, 0.00282156, 0.00284181, 0.00285802, 0.00287154, 0.00288541", \
            "0.00279988, 0.00259792, 0.00265516, 0.00279059, 0.00283028, 0.00285055, 0.00286668", \
            "0.00281241, 0.00282577, 0.00260011, 0.00231727, 0.00268107, 0.00279125, 0.00282172" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00103827, 0.00107518, 0.00108376, 0.0010917, 0.00109847, 0.00110457, 0.00111033", \
            "0.00103305, 0.00106462, 0.00107092, 0.00107755, 0.00108437, 0.00109074, 0.00109691", \
            "0.00103525, 0.00106328, 0.00106983, 0.00107652, 0.00108305, 0.00108956, 0.00109567", \
            "0.00103911, 0.00106218, 0.00106923, 0.00107578, 0.00108233, 0.00108881, 0.00109494", \
            "0.00104108, 0.00105852, 0.00106678, 0.001075, 0.00108171, 0.00108817, 0.00109433", \
            "0.00104465, 0.00106079, 0.00106532, 0.00107156, 0.00108095, 0.00108757, 0.00109375", \
            "0.00105016, 0.00106403, 0.0010687, 0.00107324, 0.00107816, 0.00108692, 0.0010931" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00289934;
      rise_capacitance : 0.00291244;
      fall_capacitance : 0.00288625;
    }
    pin (RWL) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00147766;
      rise_capacitance : 0.00168207;
      fall_capacitance : 0.00127325;
    }
    pin (RWLB) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00148467;
      rise_capacitance : 0.00130923;
      fall_capacitance : 0.0016601;
    }
  }
  cell (fa_tap_1) {
    area : 4.8384;
    cell_footprint : tap;
    dont_touch : true;
    dont_use : true;
  }
  cell (fa_fill_1) {
    area : 2.4192;
    cell_footprint : fill;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (fa_fill_2) {
    area : 4.8384;
    cell_footprint : fill;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (fa_fill_4) {
    area : 9.6768;
    cell_footprint : fill;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
