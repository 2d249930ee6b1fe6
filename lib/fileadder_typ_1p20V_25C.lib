/* fileadder_typ_1p20V_25C: written by fileadder.characterise from build/extracted/*.spice */
library (fileadder_typ_1p20V_25C) {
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
  operating_conditions (fileadder_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fileadder_typ_1p20V_25C;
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
    cell_leakage_power : 7.95796;
    leakage_power () {
      value : 4.67212;
      when : "!A&!B";
    }
    leakage_power () {
      value : 8.2361;
      when : "!A&B";
    }
    leakage_power () {
      value : 5.97174;
      when : "A&!B";
    }
    leakage_power () {
      value : 12.9519;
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
            "0.0490382, 0.349981, 0.558738, 0.903906, 1.48182, 2.44504, 4.05035", \
            "0.081806, 0.384049, 0.592932, 0.938247, 1.51622, 2.47946, 4.08482", \
            "0.10908, 0.417874, 0.626883, 0.972269, 1.55027, 2.51359, 4.11891", \
            "0.147725, 0.486104, 0.695245, 1.04067, 1.61877, 2.58209, 4.18747", \
            "0.20016, 0.623573, 0.832635, 1.17795, 1.75608, 2.71934, 4.3248", \
            "0.270105, 0.880422, 1.10751, 1.45341, 2.03099, 2.99429, 4.5995", \
            "0.362728, 1.24768, 1.58359, 2.00124, 2.58322, 3.54562, 5.15032" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460066, 0.466139, 0.75878, 1.24264, 2.05304, 3.40354, 5.65447", \
            "0.052464, 0.466295, 0.758887, 1.24282, 2.05294, 3.40361, 5.65456", \
            "0.0706663, 0.466337, 0.758936, 1.24285, 2.05323, 3.40353, 5.65439", \
            "0.103697, 0.466608, 0.759387, 1.24295, 2.05334, 3.40385, 5.65489", \
            "0.154336, 0.491736, 0.762494, 1.24368, 2.05376, 3.40456, 5.65502", \
            "0.230816, 0.612455, 0.836189, 1.26117, 2.05481, 3.40565, 5.65653", \
            "0.350239, 0.903996, 1.11044, 1.44913, 2.12796, 3.41008, 5.65952" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0664259, 0.511519, 0.820617, 1.33175, 2.18756, 3.61387, 5.99104", \
            "0.0920212, 0.538374, 0.847642, 1.35889, 2.21478, 3.64112, 6.01835", \
            "0.116429, 0.565222, 0.874572, 1.3859, 2.24184, 3.66821, 6.04547", \
            "0.150687, 0.619671, 0.928962, 1.44029, 2.29625, 3.72264, 6.09989", \
            "0.195643, 0.7305, 1.03902, 1.54989, 2.40567, 3.83199, 6.20918", \
            "0.252177, 0.95235, 1.26232, 1.77132, 2.62574, 4.05125, 6.42798", \
            "0.320711, 1.28466, 1.68585, 2.22089, 3.0708, 4.49286, 6.86754" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0665012, 0.656327, 1.06709, 1.7464, 2.88376, 4.77958, 7.93884", \
            "0.0706098, 0.656435, 1.06713, 1.74644, 2.88391, 4.77966, 7.93902", \
            "0.0860512, 0.656546, 1.06731, 1.74658, 2.88402, 4.77966, 7.93892", \
            "0.11761, 0.656938, 1.0676, 1.74666, 2.88418, 4.77983, 7.93912", \
            "0.167197, 0.669162, 1.06858, 1.74745, 2.88476, 4.78001, 7.93984", \
            "0.242794, 0.76406, 1.11157, 1.75187, 2.88592, 4.78132, 7.94036", \
            "0.361045, 1.03193, 1.33652, 1.88308, 2.91504, 4.78453, 7.94189" \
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
            "0.0521073, 0.353001, 0.561776, 0.906972, 1.4849, 2.44812, 4.05344", \
            "0.0852721, 0.387113, 0.595996, 0.941272, 1.51926, 2.48249, 4.08784", \
            "0.114621, 0.421072, 0.629997, 0.975339, 1.5533, 2.51662, 4.12194", \
            "0.156679, 0.489471, 0.698512, 1.04384, 1.62187, 2.58515, 4.19052", \
            "0.214298, 0.627198, 0.836166, 1.18134, 1.75929, 2.72251, 4.32788", \
            "0.291337, 0.88558, 1.1113, 1.457, 2.03441, 2.99761, 4.60271", \
            "0.394834, 1.25653, 1.58975, 2.00545, 2.58696, 3.54917, 5.15368" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501315, 0.47074, 0.763444, 1.24748, 2.05792, 3.40856, 5.65958", \
            "0.0554598, 0.470837, 0.763524, 1.24757, 2.05787, 3.40863, 5.65968", \
            "0.0723156, 0.470956, 0.763694, 1.24756, 2.05809, 3.40846, 5.65954", \
            "0.105874, 0.471395, 0.763992, 1.24778, 2.0583, 3.40878, 5.65999", \
            "0.157548, 0.495588, 0.767099, 1.2486, 2.05875, 3.40953, 5.66019", \
            "0.234389, 0.615855, 0.839962, 1.2659, 2.05951, 3.41072, 5.66161", \
            "0.351752, 0.906072, 1.11244, 1.45223, 2.13213, 3.41519, 5.66462" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0720278, 0.516542, 0.825606, 1.33672, 2.19252, 3.61881, 5.99597", \
            "0.0980283, 0.543801, 0.85298, 1.36419, 2.22003, 3.64635, 6.02357", \
            "0.121674, 0.570304, 0.879599, 1.39088, 2.24678, 3.67314, 6.05037", \
            "0.156591, 0.623542, 0.933018, 1.44442, 2.3004, 3.7268, 6.10406", \
            "0.20293, 0.730273, 1.04006, 1.55164, 2.40782, 3.83435, 6.21168", \
            "0.261307, 0.938609, 1.2536, 1.76611, 2.62254, 4.04921, 6.42662", \
            "0.334502, 1.26316, 1.65258, 2.19331, 3.05188, 4.47904, 6.85661" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0665122, 0.656351, 1.06707, 1.74635, 2.8838, 4.77941, 7.93903", \
            "0.0689815, 0.656414, 1.06718, 1.74638, 2.88389, 4.77965, 7.93906", \
            "0.079465, 0.656603, 1.06729, 1.7466, 2.884, 4.77961, 7.93896", \
            "0.10549, 0.656846, 1.06763, 1.74665, 2.88421, 4.77987, 7.93907", \
            "0.151285, 0.666593, 1.06858, 1.74743, 2.88477, 4.78005, 7.93983", \
            "0.224598, 0.740429, 1.10236, 1.75128, 2.88598, 4.78129, 7.94034", \
            "0.335836, 0.955923, 1.27625, 1.85246, 2.90902, 4.78473, 7.94162" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00201539, 0.00208569, 0.00208843, 0.00208984, 0.00209028, 0.002089, 0.00208767", \
            "0.00190424, 0.00206169, 0.00207415, 0.00208204, 0.00208668, 0.002089, 0.00208766", \
            "0.00187192, 0.00203889, 0.00205831, 0.00207112, 0.00207947, 0.002083, 0.00208286", \
            "0.00193642, 0.00200649, 0.00203359, 0.00205276, 0.00206507, 0.00207219, 0.00207686", \
            "0.00209004, 0.00197384, 0.00200646, 0.00202947, 0.00204587, 0.00205659, 0.00206366", \
            "0.00248162, 0.00184723, 0.00197633, 0.00201723, 0.00203266, 0.00204218, 0.00204565", \
            "0.00338566, 0.00243197, 0.00183028, 0.00195301, 0.00206264, 0.00205776, 0.00204923" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000496788, 0.000544771, 0.000546986, 0.000548368, 0.000549224, 0.000549742, 0.000550045", \
            "0.000414601, 0.000524612, 0.000534297, 0.000540441, 0.000544366, 0.000546798, 0.000548278", \
            "0.000403167, 0.000510554, 0.00052443, 0.000533986, 0.000540293, 0.000544283, 0.000546747", \
            "0.000449802, 0.000495118, 0.000512018, 0.000525071, 0.000534332, 0.000540459, 0.000544354", \
            "0.000603308, 0.000504169, 0.000512042, 0.000522, 0.000531008, 0.000537838, 0.00054254", \
            "0.000993207, 0.000618299, 0.000583397, 0.000563449, 0.00055427, 0.000550844, 0.000549894", \
            "0.00189829, 0.00104579, 0.000894663, 0.000780274, 0.000695937, 0.000640022, 0.00060492" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00229768, 0.00234984, 0.00235575, 0.00236115, 0.00236632, 0.0023699, 0.00237226", \
            "0.00221472, 0.0023299, 0.00234223, 0.00235186, 0.00235909, 0.00236508, 0.00236864", \
            "0.00218406, 0.00231442, 0.00233108, 0.00234389, 0.00235305, 0.00236026, 0.00236503", \
            "0.00225373, 0.00229439, 0.00231546, 0.00233142, 0.0023434, 0.00235182, 0.00235901", \
            "0.00240877, 0.002279, 0.00230248, 0.00231873, 0.00233125, 0.00234093, 0.00234935", \
            "0.002799, 0.00217089, 0.00229195, 0.00232288, 0.00232984, 0.002336, 0.00233725", \
            "0.00369098, 0.00276849, 0.00216079, 0.00228111, 0.00237863, 0.00236574, 0.00235027" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000508192, 0.000534192, 0.000535294, 0.000535932, 0.00053633, 0.000536561, 0.000536694", \
            "0.000447548, 0.000520696, 0.000526868, 0.000530687, 0.000533124, 0.00053463, 0.000535542", \
            "0.000425247, 0.000510559, 0.000519824, 0.000526135, 0.000530272, 0.000532878, 0.000534482", \
            "0.00043547, 0.000497038, 0.000509682, 0.000519113, 0.000525671, 0.00052996, 0.000532665", \
            "0.000521156, 0.000497128, 0.00050613, 0.000514994, 0.000522272, 0.000527536, 0.000531068", \
            "0.000823619, 0.000572662, 0.000553782, 0.000542941, 0.00053819, 0.000536578, 0.000536257", \
            "0.00162869, 0.000907326, 0.000793457, 0.000710088, 0.000647897, 0.000606074, 0.000579412" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00129608;
      rise_capacitance : 0.00129636;
      fall_capacitance : 0.00129581;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00120263;
      rise_capacitance : 0.00120782;
      fall_capacitance : 0.00119745;
    }
    pin (CLK) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000862892;
      rise_capacitance : 0.000868725;
      fall_capacitance : 0.000857058;
    }
  }
  cell (fa_dml_inv_bu_1) {
    area : 9.6768;
    cell_leakage_power : 19.3568;
    leakage_power () {
      value : 13.1627;
      when : "!A";
    }
    leakage_power () {
      value : 25.5508;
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
            "0.0302782, 0.190165, 0.300736, 0.483491, 0.789468, 1.29939, 2.1492", \
            "0.060362, 0.224732, 0.335449, 0.518271, 0.824423, 1.33437, 2.18438", \
            "0.0794409, 0.259285, 0.370024, 0.552961, 0.859104, 1.36909, 2.21892", \
            "0.105145, 0.328768, 0.439607, 0.622555, 0.928762, 1.43888, 2.28853", \
            "0.138238, 0.461811, 0.579459, 0.762558, 1.06858, 1.57871, 2.42871", \
            "0.17924, 0.654507, 0.828175, 1.04199, 1.34919, 1.85866, 2.70837", \
            "0.228478, 0.91058, 1.17281, 1.49599, 1.89662, 2.42008, 3.26868" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239079, 0.25131, 0.4096, 0.671573, 1.11016, 1.84109, 3.05918", \
            "0.0383358, 0.25147, 0.409762, 0.671821, 1.11011, 1.84087, 3.05942", \
            "0.0554394, 0.251733, 0.409835, 0.671996, 1.11038, 1.84119, 3.05896", \
            "0.0825167, 0.26343, 0.41076, 0.67214, 1.11086, 1.8419, 3.0597", \
            "0.123738, 0.324647, 0.44504, 0.68006, 1.11179, 1.84249, 3.06032", \
            "0.187603, 0.477052, 0.582089, 0.770984, 1.14349, 1.84528, 3.06272", \
            "0.291, 0.7246, 0.877951, 1.06863, 1.3622, 1.94505, 3.07126" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0320831, 0.206274, 0.326734, 0.525845, 0.859229, 1.41485, 2.34091", \
            "0.0592086, 0.237697, 0.358308, 0.557534, 0.891038, 1.44669, 2.37279", \
            "0.0765264, 0.269132, 0.389788, 0.589043, 0.922562, 1.47827, 2.40427", \
            "0.100408, 0.332891, 0.453306, 0.652576, 0.986046, 1.54169, 2.46791", \
            "0.13179, 0.455401, 0.58174, 0.780366, 1.11377, 1.6691, 2.59526", \
            "0.171393, 0.632295, 0.810967, 1.03812, 1.37027, 1.92494, 2.85041", \
            "0.218791, 0.869485, 1.12773, 1.45586, 1.87583, 2.44008, 3.36238" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242439, 0.256108, 0.417612, 0.684652, 1.13191, 1.87725, 3.11951", \
            "0.0380411, 0.256296, 0.417766, 0.684835, 1.13207, 1.87703, 3.11902", \
            "0.054182, 0.256558, 0.417957, 0.685029, 1.13208, 1.87753, 3.11958", \
            "0.0797598, 0.267229, 0.418905, 0.685075, 1.13217, 1.87789, 3.11992", \
            "0.11974, 0.325508, 0.451468, 0.692465, 1.13355, 1.87838, 3.12075", \
            "0.18341, 0.471666, 0.58299, 0.778998, 1.16309, 1.88041, 3.12075", \
            "0.286739, 0.704839, 0.863306, 1.06575, 1.36896, 1.97981, 3.13218" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00253605, 0.00266895, 0.00267418, 0.00267601, 0.00267563, 0.00266939, 0.0026582", \
            "0.00240648, 0.00260415, 0.00262893, 0.00264469, 0.00265283, 0.00265379, 0.0026462", \
            "0.00247034, 0.00256082, 0.00259473, 0.00261901, 0.00263242, 0.00263819, 0.00263419", \
            "0.00259994, 0.00250274, 0.00254888, 0.00258084, 0.00260242, 0.00261298, 0.00261619", \
            "0.0029304, 0.0023484, 0.00247447, 0.00253619, 0.0025616, 0.00257817, 0.00258377", \
            "0.00370218, 0.00279117, 0.00225844, 0.00238388, 0.00251598, 0.00254694, 0.00254414", \
            "0.00540235, 0.00397804, 0.00353843, 0.00243302, 0.00214392, 0.00247368, 0.00253569" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000143519, -1.71374e-05, -1.11045e-05, -7.35216e-06, -5.02983e-06, -3.62284e-06, -2.7836e-06", \
            "-0.000267314, -6.874e-05, -4.46546e-05, -2.86975e-05, -1.82639e-05, -1.17038e-05, -7.66433e-06", \
            "-0.000240947, -9.98094e-05, -6.82501e-05, -4.49287e-05, -2.88312e-05, -1.8357e-05, -1.17652e-05", \
            "-0.000126554, -0.00012311, -9.21925e-05, -6.44962e-05, -4.29241e-05, -2.77937e-05, -1.78205e-05", \
            "0.000194316, -7.22151e-05, -7.18945e-05, -6.07625e-05, -4.55113e-05, -3.16095e-05, -2.10532e-05", \
            "0.000964705, 0.000230843, 0.000131563, 6.761e-05, 3.01493e-05, 1.21708e-05, 4.24932e-06", \
            "0.00268078, 0.0011664, 0.000867418, 0.000608533, 0.000406, 0.000260429, 0.000162947" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0017188;
      rise_capacitance : 0.00171878;
      fall_capacitance : 0.00171882;
    }
    pin (CLK) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000588661;
      rise_capacitance : 0.000588594;
      fall_capacitance : 0.000588728;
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
