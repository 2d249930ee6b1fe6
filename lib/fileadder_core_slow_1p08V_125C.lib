/* fileadder_core_slow_1p08V_125C: written by fileadder.characterise from build/extracted/*.spice */
library (fileadder_core_slow_1p08V_125C) {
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
  operating_conditions (fileadder_core_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fileadder_core_slow_1p08V_125C;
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
  lu_table_template (delay_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_8x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_9x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (fa_buf_1) {
    area : 9.6768;
    cell_footprint : "buf";
    cell_leakage_power : 176.305;
    leakage_power () {
      value : 206.899;
      when : "!A";
    }
    leakage_power () {
      value : 145.71;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.163434;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0966177, 0.128834, 0.15934, 0.219596, 0.339629, 0.506794, 0.783307, 1.24631, 2.01798, 3.30419", \
            "0.131701, 0.163755, 0.194304, 0.254724, 0.374959, 0.542123, 0.81864, 1.2816, 2.05334, 3.33951", \
            "0.166444, 0.198553, 0.229137, 0.289641, 0.409981, 0.577261, 0.853788, 1.31682, 2.08852, 3.37469", \
            "0.222615, 0.256114, 0.286982, 0.347624, 0.467922, 0.635245, 0.911736, 1.37472, 2.14641, 3.43254", \
            "0.303044, 0.340524, 0.371857, 0.432522, 0.553214, 0.720638, 0.997007, 1.45997, 2.23153, 3.51772", \
            "0.411145, 0.457634, 0.491537, 0.552898, 0.672991, 0.840313, 1.11703, 1.58008, 2.35143, 3.63713", \
            "0.488461, 0.542764, 0.580378, 0.643764, 0.763782, 0.930631, 1.207, 1.67003, 2.44171, 3.72692", \
            "0.549775, 0.611027, 0.652555, 0.719093, 0.839204, 1.00578, 1.28191, 1.7447, 2.51697, 3.80209" \
          );
        }
        rise_transition (delay_8x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362746, 0.0769296, 0.118899, 0.203693, 0.373801, 0.610716, 1.00273, 1.65891, 2.75277, 4.5758", \
            "0.0370071, 0.0772056, 0.119147, 0.203869, 0.37386, 0.61082, 1.00277, 1.65913, 2.75275, 4.57602", \
            "0.0379768, 0.0780109, 0.119509, 0.204108, 0.374072, 0.610887, 1.003, 1.65921, 2.75301, 4.57584", \
            "0.0439689, 0.0808541, 0.121181, 0.205484, 0.374566, 0.611517, 1.00337, 1.65946, 2.75324, 4.57575", \
            "0.0566674, 0.0888635, 0.126216, 0.207545, 0.377482, 0.61333, 1.0043, 1.6603, 2.75394, 4.57637", \
            "0.0788206, 0.108606, 0.139807, 0.215331, 0.378919, 0.615797, 1.00838, 1.66172, 2.75471, 4.57809", \
            "0.0972062, 0.126055, 0.155875, 0.224822, 0.383004, 0.616557, 1.00868, 1.66653, 2.75612, 4.57999", \
            "0.112234, 0.143359, 0.170875, 0.235293, 0.38846, 0.61908, 1.00908, 1.66702, 2.75855, 4.58137" \
          );
        }
        cell_fall (delay_8x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111541, 0.142156, 0.1695, 0.222545, 0.327703, 0.474039, 0.715919, 1.12086, 1.79575, 2.92067", \
            "0.146417, 0.176993, 0.204435, 0.257584, 0.362828, 0.509141, 0.751016, 1.15596, 1.83086, 2.9557", \
            "0.18234, 0.213177, 0.240597, 0.293818, 0.39913, 0.545514, 0.787413, 1.1924, 1.86732, 2.99218", \
            "0.243314, 0.275694, 0.303741, 0.357026, 0.462408, 0.608846, 0.850765, 1.25575, 1.93067, 3.0555", \
            "0.329797, 0.366122, 0.395362, 0.449718, 0.555924, 0.702273, 0.943971, 1.3488, 2.02356, 3.14818", \
            "0.444158, 0.488437, 0.52081, 0.576776, 0.68265, 0.829409, 1.07197, 1.47669, 2.15111, 3.27549", \
            "0.524568, 0.575829, 0.61168, 0.670174, 0.776632, 0.922977, 1.16498, 1.57037, 2.24505, 3.36914", \
            "0.58832, 0.645423, 0.684428, 0.74644, 0.853631, 0.999562, 1.24111, 1.64625, 2.32134, 3.4456" \
          );
        }
        fall_transition (delay_8x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0370818, 0.0704763, 0.104859, 0.175204, 0.31787, 0.517284, 0.847355, 1.39979, 2.32081, 3.85558", \
            "0.0376795, 0.0709842, 0.105097, 0.175331, 0.317961, 0.517376, 0.847492, 1.3999, 2.32097, 3.85572", \
            "0.0381601, 0.0714659, 0.10548, 0.175546, 0.318125, 0.517572, 0.847575, 1.40008, 2.32115, 3.85603", \
            "0.0439281, 0.0749294, 0.108137, 0.177389, 0.31896, 0.517974, 0.847943, 1.40031, 2.321, 3.85572", \
            "0.0566103, 0.08456, 0.115193, 0.181679, 0.322467, 0.520648, 0.848999, 1.40095, 2.32175, 3.8563", \
            "0.0793641, 0.104552, 0.131389, 0.191519, 0.326536, 0.523637, 0.853229, 1.40492, 2.32386, 3.85693", \
            "0.0965705, 0.123432, 0.148229, 0.203383, 0.332314, 0.52622, 0.854105, 1.4086, 2.32671, 3.85969", \
            "0.112231, 0.139726, 0.165343, 0.215508, 0.340353, 0.52966, 0.855635, 1.40858, 2.32963, 3.86141" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00154289, 0.00160203, 0.00161773, 0.00162297, 0.0016164, 0.00161011, 0.00160605, 0.00160081, 0.00159603, 0.00158952", \
            "0.00140227, 0.00146034, 0.00148237, 0.00149862, 0.0015034, 0.00150164, 0.00149736, 0.00149277, 0.00148692, 0.0014804", \
            "0.0013386, 0.00138804, 0.00141683, 0.00144242, 0.00145714, 0.00146057, 0.00145931, 0.00145601, 0.00145124, 0.00144472", \
            "0.00131428, 0.0013089, 0.0013298, 0.001389, 0.00141872, 0.00143112, 0.00143536, 0.00143542, 0.00143172, 0.00142629", \
            "0.00135276, 0.00138361, 0.00138117, 0.00130061, 0.0013879, 0.00143723, 0.0014566, 0.00146443, 0.00146505, 0.00146178", \
            "0.00150297, 0.00151621, 0.00153408, 0.00156167, 0.00146158, 0.00137418, 0.00151872, 0.0015732, 0.00159003, 0.00159324", \
            "0.00168534, 0.00168349, 0.00169735, 0.00173525, 0.00175363, 0.00161137, 0.00146582, 0.00165822, 0.00172797, 0.00174414", \
            "0.00188815, 0.00187811, 0.00186808, 0.00191379, 0.00195799, 0.00193475, 0.00164588, 0.00165468, 0.00185187, 0.00190476" \
          );
        }
        fall_power (energy_8x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00330868, 0.00336472, 0.0033759, 0.00337757, 0.00337249, 0.00336678, 0.00336343, 0.00336101, 0.00335965, 0.00335864", \
            "0.00318045, 0.00322928, 0.00324284, 0.00325414, 0.00325591, 0.00325348, 0.00325061, 0.00324826, 0.00324676, 0.00324538", \
            "0.00312774, 0.00317108, 0.00319157, 0.00320793, 0.00321843, 0.0032201, 0.00321956, 0.00321778, 0.0032154, 0.00321467", \
            "0.00310151, 0.00314691, 0.00316936, 0.00319357, 0.00321226, 0.00321959, 0.0032224, 0.00322306, 0.0032211, 0.00322205", \
            "0.00313847, 0.00316823, 0.00319042, 0.00321628, 0.00324182, 0.00325493, 0.00326359, 0.00326697, 0.0032677, 0.00326797", \
            "0.00329001, 0.00329984, 0.00331337, 0.00333544, 0.00336139, 0.00337966, 0.00339421, 0.00340148, 0.00340501, 0.00340534", \
            "0.00347386, 0.00346995, 0.00347599, 0.00349204, 0.00351728, 0.0035369, 0.00355139, 0.00356301, 0.00356716, 0.0035699", \
            "0.00367456, 0.00365573, 0.00365837, 0.0036698, 0.00369013, 0.00370878, 0.00372438, 0.00373747, 0.00374403, 0.00374787" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00155358;
      rise_capacitance : 0.00155402;
      fall_capacitance : 0.00155314;
    }
  }
  cell (fa_buf_4) {
    area : 12.096;
    cell_footprint : "buf";
    cell_leakage_power : 591.705;
    leakage_power () {
      value : 803.63;
      when : "!A";
    }
    leakage_power () {
      value : 379.779;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_9x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107762, 0.130467, 0.148252, 0.180352, 0.2228, 0.29216, 0.407955, 0.600376, 0.921331", \
            "0.143599, 0.166359, 0.184087, 0.215854, 0.258415, 0.327706, 0.443552, 0.636189, 0.957295", \
            "0.180119, 0.20275, 0.220446, 0.252181, 0.294726, 0.364399, 0.480018, 0.672994, 0.993777", \
            "0.215416, 0.238392, 0.256054, 0.287813, 0.330252, 0.400015, 0.515919, 0.708174, 1.02923", \
            "0.24666, 0.271156, 0.289148, 0.320975, 0.36333, 0.433025, 0.548951, 0.74134, 1.06266", \
            "0.299724, 0.327538, 0.346943, 0.379629, 0.422095, 0.491155, 0.60733, 0.799874, 1.12072", \
            "0.344592, 0.375324, 0.396215, 0.430039, 0.472708, 0.541748, 0.656887, 0.849088, 1.17052", \
            "0.480712, 0.520453, 0.546781, 0.586435, 0.631454, 0.70053, 0.814988, 1.00635, 1.3266", \
            "0.664776, 0.715136, 0.749998, 0.800594, 0.853487, 0.926465, 1.04005, 1.22976, 1.54789" \
          );
        }
        rise_transition (delay_9x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319435, 0.0508067, 0.0699441, 0.110292, 0.168179, 0.26658, 0.431227, 0.707794, 1.16714", \
            "0.0323131, 0.0516414, 0.0707851, 0.110766, 0.168623, 0.266999, 0.431604, 0.707544, 1.16847", \
            "0.0326599, 0.0516603, 0.0711986, 0.110626, 0.169194, 0.267405, 0.43277, 0.708971, 1.16795", \
            "0.035633, 0.0531025, 0.0716859, 0.111795, 0.169522, 0.267248, 0.433232, 0.709375, 1.169", \
            "0.0403349, 0.0566182, 0.073996, 0.112864, 0.170497, 0.268472, 0.432278, 0.709626, 1.16965", \
            "0.0497503, 0.0653571, 0.0807912, 0.116982, 0.172061, 0.268576, 0.434895, 0.709313, 1.17098", \
            "0.0583346, 0.0737425, 0.0885365, 0.121865, 0.175245, 0.270524, 0.435025, 0.711914, 1.1712", \
            "0.0858802, 0.1037, 0.117866, 0.146644, 0.191913, 0.278887, 0.436933, 0.71529, 1.17608", \
            "0.128571, 0.149989, 0.167241, 0.194699, 0.231261, 0.306763, 0.452179, 0.716831, 1.17098" \
          );
        }
        cell_fall (delay_9x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118763, 0.142147, 0.159739, 0.189875, 0.22798, 0.288675, 0.389022, 0.555325, 0.832788", \
            "0.153665, 0.176964, 0.19456, 0.224691, 0.262763, 0.323489, 0.423984, 0.590621, 0.867804", \
            "0.189461, 0.212754, 0.230347, 0.26044, 0.298647, 0.359367, 0.459975, 0.626696, 0.903495", \
            "0.22441, 0.247731, 0.265364, 0.295493, 0.333687, 0.394596, 0.495152, 0.661896, 0.939281", \
            "0.255636, 0.280106, 0.297962, 0.328232, 0.36652, 0.427386, 0.527972, 0.69435, 0.971974", \
            "0.308142, 0.335223, 0.354371, 0.38575, 0.424551, 0.485385, 0.585462, 0.752267, 1.02981", \
            "0.351746, 0.381244, 0.401639, 0.434224, 0.473648, 0.534861, 0.634939, 0.801128, 1.07833", \
            "0.479374, 0.516458, 0.54169, 0.579472, 0.621894, 0.68429, 0.784396, 0.950225, 1.22635", \
            "0.639691, 0.68625, 0.718909, 0.765711, 0.8154, 0.882556, 0.983786, 1.14837, 1.42335" \
          );
        }
        fall_transition (delay_9x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0346224, 0.0519049, 0.0680515, 0.100511, 0.146735, 0.225264, 0.358953, 0.583678, 0.956537", \
            "0.0350754, 0.0524623, 0.0689125, 0.101166, 0.147374, 0.225829, 0.359208, 0.584252, 0.958908", \
            "0.0350047, 0.0526018, 0.0688309, 0.101307, 0.1475, 0.225803, 0.359644, 0.583901, 0.957853", \
            "0.0370411, 0.0536265, 0.0693702, 0.101442, 0.147735, 0.226344, 0.359733, 0.584212, 0.959775", \
            "0.041527, 0.0566797, 0.0716533, 0.102694, 0.148212, 0.22627, 0.36104, 0.585712, 0.960443", \
            "0.0506723, 0.0650898, 0.0789421, 0.107982, 0.151738, 0.227922, 0.361492, 0.585665, 0.958802", \
            "0.0590437, 0.0735545, 0.0865844, 0.114044, 0.155904, 0.230895, 0.36229, 0.587739, 0.96235", \
            "0.0879404, 0.103584, 0.115343, 0.139722, 0.175815, 0.244031, 0.368585, 0.589025, 0.963602", \
            "0.131888, 0.151078, 0.163156, 0.186413, 0.217273, 0.27527, 0.389051, 0.597966, 0.963714" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_9x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00440492, 0.00459437, 0.00473532, 0.00489108, 0.00493669, 0.00496157, 0.00494982, 0.004916, 0.0048474", \
            "0.00428439, 0.00445355, 0.0045796, 0.00468556, 0.0047504, 0.00478867, 0.00479744, 0.00477226, 0.00470906", \
            "0.00422169, 0.00435021, 0.00438078, 0.00451569, 0.00460051, 0.00466924, 0.0047023, 0.0046944, 0.00464309", \
            "0.00419217, 0.0042784, 0.00433629, 0.00430564, 0.00444024, 0.00454591, 0.00459744, 0.00461331, 0.00456955", \
            "0.00419403, 0.00421458, 0.00426718, 0.00422627, 0.00427923, 0.00441092, 0.00449042, 0.00451385, 0.00448845", \
            "0.00428211, 0.00427367, 0.00422206, 0.00414659, 0.00396799, 0.00417539, 0.00433903, 0.00440241, 0.00439861", \
            "0.00437961, 0.00434411, 0.00436766, 0.00426271, 0.00398313, 0.00377095, 0.00410987, 0.0043061, 0.00433578", \
            "0.00486908, 0.00465652, 0.0046318, 0.00465731, 0.00469849, 0.00450359, 0.00370949, 0.00317347, 0.00384683", \
            "0.00603843, 0.00550772, 0.00535837, 0.00528829, 0.00525831, 0.0053697, 0.00541647, 0.00470766, 0.00181594" \
          );
        }
        fall_power (energy_9x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00665054, 0.00683852, 0.00695816, 0.00707181, 0.0071406, 0.00717851, 0.00719954, 0.00721257, 0.00721713", \
            "0.0065289, 0.00669841, 0.00680001, 0.00691388, 0.0069866, 0.0070356, 0.00706484, 0.00708142, 0.00708974", \
            "0.00646476, 0.00659944, 0.00668761, 0.00679765, 0.00687999, 0.0069464, 0.00699078, 0.00701523, 0.00703327", \
            "0.00644645, 0.00655059, 0.0066294, 0.00673116, 0.00681547, 0.0068925, 0.00694889, 0.00698297, 0.00700472", \
            "0.00646089, 0.00653576, 0.00660356, 0.00670093, 0.00678671, 0.00686888, 0.00693224, 0.00697284, 0.0069995", \
            "0.00654868, 0.00655269, 0.00660175, 0.00668652, 0.00676667, 0.00684908, 0.00692167, 0.00697772, 0.00701233", \
            "0.00666653, 0.00660809, 0.00663351, 0.00669897, 0.00677176, 0.00685529, 0.00693186, 0.00699737, 0.00703883", \
            "0.0072127, 0.00695137, 0.00690649, 0.00690341, 0.00693825, 0.00699766, 0.00706486, 0.00713545, 0.00719162", \
            "0.00842185, 0.00783711, 0.00766178, 0.00754946, 0.00751217, 0.00751287, 0.00754948, 0.00760292, 0.00765603" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00190858;
      rise_capacitance : 0.00190853;
      fall_capacitance : 0.00190863;
    }
  }
  cell (fa_tiehi_1) {
    area : 9.6768;
    cell_footprint : "tiehi";
    cell_leakage_power : 0.527334;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (fa_tielo_1) {
    area : 9.6768;
    cell_footprint : "tielo";
    cell_leakage_power : 0.527335;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
