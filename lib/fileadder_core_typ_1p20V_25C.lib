/* fileadder_core_typ_1p20V_25C: written by fileadder.characterise from build/extracted/*.spice */
library (fileadder_core_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (fileadder_core_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fileadder_core_typ_1p20V_25C;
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
  lu_table_template (delay_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_8x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (fa_buf_1) {
    area : 9.6768;
    cell_footprint : "buf";
    cell_leakage_power : 34.8387;
    leakage_power () {
      value : 38.9751;
      when : "!A";
    }
    leakage_power () {
      value : 30.7023;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.256058;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0602487, 0.0805965, 0.0998716, 0.137966, 0.213823, 0.319475, 0.49418, 0.786771, 1.27437, 2.08705", \
            "0.0924587, 0.11272, 0.132076, 0.170299, 0.246368, 0.352104, 0.526795, 0.819422, 1.30695, 2.11987", \
            "0.11726, 0.138208, 0.157693, 0.195924, 0.272103, 0.377845, 0.55256, 0.845228, 1.33281, 2.14562", \
            "0.152362, 0.175086, 0.194686, 0.233039, 0.309268, 0.41519, 0.589949, 0.882419, 1.36996, 2.18288", \
            "0.198153, 0.225095, 0.245786, 0.284153, 0.360134, 0.46597, 0.641063, 0.933451, 1.42119, 2.23383", \
            "0.254308, 0.288265, 0.312334, 0.352421, 0.428058, 0.533573, 0.708259, 1.00082, 1.48839, 2.30148", \
            "0.318364, 0.362526, 0.392943, 0.439387, 0.517664, 0.623336, 0.798309, 1.09043, 1.57775, 2.39025" \
          );
        }
        rise_transition (delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226965, 0.0486882, 0.0755482, 0.1298, 0.238625, 0.390233, 0.640954, 1.06079, 1.76048, 2.92687", \
            "0.023759, 0.0493109, 0.0758369, 0.13003, 0.238769, 0.390412, 0.640946, 1.06088, 1.76078, 2.92704", \
            "0.0266385, 0.0506001, 0.0772035, 0.130747, 0.238988, 0.390705, 0.641394, 1.06122, 1.76093, 2.92698", \
            "0.0330721, 0.0542487, 0.0789096, 0.13165, 0.240554, 0.391346, 0.6416, 1.06106, 1.76144, 2.92636", \
            "0.0439667, 0.0630157, 0.0850126, 0.134348, 0.240864, 0.392871, 0.643868, 1.06262, 1.76115, 2.9279", \
            "0.0598445, 0.080513, 0.0989058, 0.142977, 0.244633, 0.393578, 0.643431, 1.06336, 1.7651, 2.92928", \
            "0.0834714, 0.107876, 0.12608, 0.164789, 0.256342, 0.400464, 0.647412, 1.06498, 1.76771, 2.93475" \
          );
        }
        cell_fall (delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069723, 0.0881251, 0.104323, 0.13548, 0.197166, 0.282864, 0.424585, 0.661822, 1.05732, 1.7163", \
            "0.103531, 0.122096, 0.138355, 0.169617, 0.231326, 0.31707, 0.458862, 0.69604, 1.0916, 1.75064", \
            "0.132446, 0.151805, 0.168363, 0.19972, 0.261528, 0.3473, 0.488971, 0.726358, 1.12179, 1.78082", \
            "0.17378, 0.195166, 0.212421, 0.244433, 0.306696, 0.392454, 0.534156, 0.771228, 1.16664, 1.82549", \
            "0.2295, 0.254632, 0.273395, 0.306157, 0.368438, 0.454467, 0.596501, 0.833786, 1.22909, 1.88795", \
            "0.302436, 0.333711, 0.35562, 0.39104, 0.453751, 0.539328, 0.681076, 0.918574, 1.31392, 1.97274", \
            "0.399396, 0.439123, 0.466332, 0.507796, 0.57439, 0.660391, 0.801955, 1.03874, 1.434, 2.09297" \
          );
        }
        fall_transition (delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224313, 0.0420287, 0.0621634, 0.103394, 0.187372, 0.30498, 0.499322, 0.825106, 1.36817, 2.27323", \
            "0.0229411, 0.0425437, 0.0624381, 0.103694, 0.187573, 0.305213, 0.499459, 0.825035, 1.36795, 2.27289", \
            "0.0259694, 0.044406, 0.0639322, 0.104659, 0.187748, 0.305419, 0.499793, 0.825707, 1.36866, 2.27323", \
            "0.0323715, 0.0492804, 0.0674619, 0.106786, 0.190139, 0.306454, 0.500119, 0.825956, 1.36875, 2.27378", \
            "0.0434787, 0.0588614, 0.0753369, 0.111635, 0.191822, 0.308807, 0.503237, 0.828226, 1.36919, 2.27339", \
            "0.0588979, 0.0756514, 0.0905426, 0.122681, 0.19778, 0.310526, 0.503343, 0.831725, 1.37383, 2.27698", \
            "0.082406, 0.101303, 0.117319, 0.145736, 0.212589, 0.31954, 0.508161, 0.830996, 1.37198, 2.28312" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00184458, 0.00192459, 0.00194532, 0.00195216, 0.00194681, 0.0019389, 0.0019308, 0.00192281, 0.00191151, 0.00189747", \
            "0.00163846, 0.00170023, 0.00173813, 0.00177132, 0.00178948, 0.00179429, 0.00179231, 0.00178601, 0.0017771, 0.00176186", \
            "0.00161808, 0.00159478, 0.0016582, 0.00171803, 0.00175515, 0.00176824, 0.00177238, 0.0017692, 0.0017615, 0.00174746", \
            "0.00168895, 0.00172063, 0.00170362, 0.00163594, 0.00174734, 0.00179391, 0.00181401, 0.00181959, 0.00181548, 0.00180384", \
            "0.00190876, 0.00192835, 0.00195528, 0.00196915, 0.00180395, 0.00181392, 0.00193866, 0.00198876, 0.00200145, 0.00199581", \
            "0.00247757, 0.00245715, 0.00246372, 0.00250165, 0.00253925, 0.00243582, 0.00210624, 0.0022743, 0.00242379, 0.00246616", \
            "0.00376756, 0.00366644, 0.00367337, 0.00366901, 0.00372065, 0.00377731, 0.00374964, 0.00324858, 0.00294448, 0.00337324" \
          );
        }
        fall_power (energy_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00404653, 0.00411788, 0.00413268, 0.00413469, 0.00413167, 0.00412791, 0.00412516, 0.00412286, 0.00412163, 0.00411875", \
            "0.00387871, 0.00393453, 0.00396106, 0.00398208, 0.00399279, 0.00399514, 0.00399505, 0.0039943, 0.00399338, 0.00399286", \
            "0.00386069, 0.0039192, 0.00394731, 0.00397693, 0.00399831, 0.00400584, 0.00400917, 0.00401015, 0.00400905, 0.00400882", \
            "0.00393071, 0.00396709, 0.00399731, 0.00402922, 0.0040614, 0.00407654, 0.00408325, 0.00408747, 0.00408762, 0.00408925", \
            "0.00416198, 0.004175, 0.00419293, 0.00422173, 0.00425447, 0.00427488, 0.00429207, 0.00429881, 0.00430204, 0.00430306", \
            "0.00473046, 0.0047051, 0.00471234, 0.00472821, 0.00475374, 0.00477758, 0.00479539, 0.0048095, 0.00481625, 0.00481757", \
            "0.00601236, 0.00592907, 0.00590919, 0.00590559, 0.00591255, 0.00592789, 0.00594536, 0.00596192, 0.0059711, 0.00597972" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00158657;
      rise_capacitance : 0.00158695;
      fall_capacitance : 0.00158618;
    }
  }
  cell (fa_buf_4) {
    area : 12.096;
    cell_footprint : "buf";
    cell_leakage_power : 114.898;
    leakage_power () {
      value : 140.222;
      when : "!A";
    }
    leakage_power () {
      value : 89.5739;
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
        cell_rise (delay_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0673153, 0.0817653, 0.0931458, 0.113452, 0.140602, 0.185171, 0.259368, 0.382631, 0.588389", \
            "0.101951, 0.11626, 0.1275, 0.147757, 0.175056, 0.219606, 0.293922, 0.417048, 0.623182", \
            "0.1335, 0.148596, 0.15996, 0.180245, 0.207348, 0.251757, 0.326357, 0.449673, 0.655481", \
            "0.18017, 0.198277, 0.210992, 0.23211, 0.259281, 0.303477, 0.377427, 0.501204, 0.706904", \
            "0.244667, 0.267212, 0.282564, 0.306254, 0.334241, 0.378266, 0.451631, 0.57423, 0.78025", \
            "0.330803, 0.358267, 0.377835, 0.406855, 0.437974, 0.483001, 0.555789, 0.677527, 0.881364", \
            "0.393658, 0.423872, 0.446552, 0.479747, 0.514586, 0.562062, 0.634883, 0.756153, 0.95925", \
            "0.44452, 0.476984, 0.501423, 0.538635, 0.576981, 0.62743, 0.701348, 0.822271, 1.02486" \
          );
        }
        rise_transition (delay_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197642, 0.0320951, 0.0447001, 0.0708515, 0.108822, 0.172325, 0.279433, 0.459583, 0.757589", \
            "0.0200711, 0.032646, 0.0449587, 0.0709623, 0.108975, 0.173065, 0.280286, 0.460759, 0.759175", \
            "0.0238104, 0.0348172, 0.0465102, 0.071859, 0.10975, 0.173877, 0.281561, 0.460959, 0.757402", \
            "0.032471, 0.0430379, 0.0531609, 0.0758177, 0.111103, 0.174765, 0.282505, 0.459103, 0.761544", \
            "0.0462785, 0.0579518, 0.0674995, 0.0869617, 0.118486, 0.176877, 0.281139, 0.462458, 0.760531", \
            "0.0669951, 0.0804544, 0.0910622, 0.110145, 0.135981, 0.187969, 0.28667, 0.460493, 0.761904", \
            "0.0837714, 0.0989202, 0.110555, 0.129541, 0.154935, 0.201244, 0.294159, 0.463992, 0.757752", \
            "0.0987054, 0.113473, 0.126134, 0.147794, 0.171638, 0.21477, 0.303404, 0.469164, 0.760312" \
          );
        }
        cell_fall (delay_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0771574, 0.0918218, 0.102766, 0.121231, 0.144286, 0.18063, 0.240494, 0.340308, 0.505581", \
            "0.110851, 0.125408, 0.136318, 0.154786, 0.177887, 0.214348, 0.274157, 0.373796, 0.53904", \
            "0.143036, 0.157911, 0.168916, 0.187433, 0.210579, 0.247034, 0.307012, 0.406726, 0.572423", \
            "0.190982, 0.208398, 0.220568, 0.240173, 0.263934, 0.30064, 0.360401, 0.46003, 0.625254", \
            "0.255566, 0.276608, 0.291057, 0.313199, 0.338467, 0.375871, 0.435836, 0.534895, 0.699391", \
            "0.338359, 0.363841, 0.381934, 0.40852, 0.437134, 0.476669, 0.53698, 0.63548, 0.799582", \
            "0.396589, 0.424506, 0.444947, 0.475686, 0.507232, 0.549734, 0.611219, 0.709351, 0.873062", \
            "0.442303, 0.472417, 0.494969, 0.528445, 0.563022, 0.60828, 0.671843, 0.77031, 0.933429" \
          );
        }
        fall_transition (delay_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218547, 0.0326156, 0.0424905, 0.0621432, 0.0898033, 0.136511, 0.217376, 0.352475, 0.579862", \
            "0.0219767, 0.0327692, 0.042615, 0.0621197, 0.0895611, 0.136817, 0.217715, 0.353102, 0.579774", \
            "0.0246502, 0.0343746, 0.0437374, 0.0626568, 0.0900323, 0.136697, 0.217517, 0.352957, 0.579468", \
            "0.0334907, 0.0426055, 0.0509409, 0.067987, 0.0935712, 0.139153, 0.217892, 0.352917, 0.58005", \
            "0.0477083, 0.0573462, 0.0654168, 0.0804357, 0.103593, 0.145117, 0.220739, 0.353268, 0.578315", \
            "0.0696136, 0.0800799, 0.0887245, 0.103285, 0.122906, 0.160401, 0.229825, 0.357452, 0.577874", \
            "0.0866362, 0.0992252, 0.107265, 0.122396, 0.141503, 0.175539, 0.240604, 0.363373, 0.58088", \
            "0.101902, 0.114271, 0.123557, 0.139793, 0.158122, 0.190093, 0.251395, 0.370407, 0.584678" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00547963, 0.00573829, 0.0058949, 0.00600494, 0.00604878, 0.00605004, 0.00598806, 0.00586057, 0.00562407", \
            "0.00529887, 0.00545063, 0.0055092, 0.00553092, 0.00564916, 0.0056881, 0.00568204, 0.00558575, 0.00539845", \
            "0.00528212, 0.00532761, 0.00534573, 0.00530254, 0.0052169, 0.0053816, 0.00543002, 0.00537212, 0.00518243", \
            "0.00553552, 0.00547001, 0.00544937, 0.00524598, 0.00511881, 0.00492652, 0.00486958, 0.00501328, 0.00493398", \
            "0.00617605, 0.00588344, 0.00584529, 0.00587493, 0.00585049, 0.00542383, 0.00448309, 0.00354559, 0.0040675", \
            "0.00766234, 0.00695715, 0.00676851, 0.0066844, 0.00666776, 0.00674102, 0.00657092, 0.00515702, 0.00130733", \
            "0.00920225, 0.00815002, 0.00787258, 0.00763619, 0.00753566, 0.00755769, 0.00768195, 0.00732285, 0.00478715", \
            "0.010733, 0.00939976, 0.00899033, 0.00866465, 0.00847701, 0.00842127, 0.00855177, 0.00857308, 0.00717258" \
          );
        }
        fall_power (energy_8x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00830912, 0.00852923, 0.00868294, 0.00882815, 0.00891168, 0.00896728, 0.00899974, 0.00901777, 0.00902955", \
            "0.008123, 0.00828111, 0.00839949, 0.00854304, 0.00864765, 0.0087305, 0.00878974, 0.00882583, 0.00884676", \
            "0.00813996, 0.00822262, 0.00831135, 0.00843953, 0.00854917, 0.00864847, 0.0087255, 0.00877615, 0.00881123", \
            "0.00841655, 0.00831751, 0.00836045, 0.00845292, 0.00855307, 0.00865689, 0.00875182, 0.00882386, 0.00887614", \
            "0.00914925, 0.0087738, 0.00871736, 0.00872389, 0.00877821, 0.00886193, 0.00895091, 0.00903725, 0.00910388", \
            "0.010734, 0.0099132, 0.00968824, 0.00955697, 0.0095262, 0.00954963, 0.00960636, 0.00967926, 0.0097426", \
            "0.0123155, 0.0111785, 0.0107903, 0.0105369, 0.010425, 0.0103824, 0.0104005, 0.0104473, 0.0105063", \
            "0.0138637, 0.0124895, 0.0119502, 0.0115584, 0.0113786, 0.0112812, 0.011256, 0.0112774, 0.0113285" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00195743;
      rise_capacitance : 0.00195796;
      fall_capacitance : 0.00195689;
    }
  }
  cell (fa_tiehi_1) {
    area : 9.6768;
    cell_footprint : "tiehi";
    cell_leakage_power : 1.91633;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (fa_tielo_1) {
    area : 9.6768;
    cell_footprint : "tielo";
    cell_leakage_power : 1.91633;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
