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
      capacitance : 0.000862871;
      rise_capacitance : 0.000868708;
      fall_capacitance : 0.000857033;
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
      capacitance : 0.000588636;
      rise_capacitance : 0.000588573;
      fall_capacitance : 0.000588699;
    }
  }
  cell (fa_rbldrv_1) {
    area : 9.6768;
    cell_leakage_power : 40.4162;
    leakage_power () {
      value : 17.8792;
      when : "!A&!RWL&RWLB";
    }
    leakage_power () {
      value : 41.6446;
      when : "!A&RWL&!RWLB";
    }
    leakage_power () {
      value : 27.6485;
      when : "A&!RWL&RWLB";
    }
    leakage_power () {
      value : 74.4925;
      when : "A&RWL&!RWLB";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "!RWL+RWLB";
      capacitance : 0.00202336;
      rise_capacitance : 0.00202341;
      fall_capacitance : 0.00202331;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0496901, 0.211167, 0.32224, 0.505695, 0.812732, 1.32428, 2.17671", \
            "0.0735315, 0.236772, 0.348147, 0.531849, 0.839008, 1.35055, 2.2032", \
            "0.0901341, 0.261125, 0.372598, 0.55642, 0.863748, 1.37542, 2.22787", \
            "0.113332, 0.310013, 0.4218, 0.605764, 0.913071, 1.42512, 2.27759", \
            "0.143213, 0.397567, 0.519717, 0.704754, 1.01249, 1.52451, 2.37709", \
            "0.181357, 0.524174, 0.679589, 0.895214, 1.21073, 1.72312, 2.57645", \
            "0.22729, 0.695218, 0.90441, 1.18525, 1.57252, 2.11956, 2.97435" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377506, 0.260315, 0.415079, 0.670944, 1.099, 1.8129, 3.00193", \
            "0.04379, 0.260654, 0.41538, 0.671169, 1.09919, 1.81306, 3.00204", \
            "0.055278, 0.261063, 0.415448, 0.671472, 1.09971, 1.8131, 3.00291", \
            "0.0768633, 0.271814, 0.418751, 0.672107, 1.10017, 1.81363, 3.00317", \
            "0.113351, 0.316094, 0.44801, 0.684241, 1.1017, 1.81507, 3.00385", \
            "0.16985, 0.416849, 0.547212, 0.756808, 1.14103, 1.82273, 3.00676", \
            "0.256312, 0.583147, 0.738373, 0.963246, 1.31129, 1.92973, 3.03816" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400772, 0.156313, 0.236236, 0.368274, 0.589227, 0.957359, 1.57073", \
            "0.0668383, 0.185611, 0.265723, 0.39787, 0.61882, 0.987093, 1.60061", \
            "0.0859616, 0.214036, 0.294254, 0.42654, 0.647592, 1.01586, 1.62938", \
            "0.113193, 0.270714, 0.351495, 0.483952, 0.705303, 1.07347, 1.68707", \
            "0.149228, 0.366144, 0.462234, 0.598861, 0.820542, 1.18925, 1.80315", \
            "0.19853, 0.505977, 0.636176, 0.809272, 1.05011, 1.41973, 2.03444", \
            "0.267617, 0.700173, 0.885594, 1.12544, 1.44263, 1.87236, 2.49545" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264367, 0.179789, 0.286373, 0.462641, 0.757737, 1.24944, 2.06863", \
            "0.0326572, 0.179955, 0.286528, 0.462762, 0.757823, 1.24905, 2.06918", \
            "0.043653, 0.181426, 0.287115, 0.463092, 0.758159, 1.24984, 2.06936", \
            "0.0647888, 0.195779, 0.293315, 0.463577, 0.758943, 1.25004, 2.06948", \
            "0.101504, 0.24581, 0.329771, 0.483359, 0.763103, 1.25213, 2.07117", \
            "0.159237, 0.346723, 0.436129, 0.571611, 0.820308, 1.27122, 2.07406", \
            "0.247199, 0.516543, 0.628169, 0.785158, 1.01812, 1.40522, 2.13561" \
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
            "0.0287876, 0.188967, 0.299897, 0.483237, 0.79011, 1.30153, 2.15393", \
            "0.0534614, 0.217806, 0.328706, 0.512049, 0.818871, 1.33038, 2.18271", \
            "0.0658133, 0.246581, 0.357481, 0.540775, 0.84765, 1.35901, 2.21142", \
            "0.0759228, 0.304329, 0.415233, 0.598487, 0.905319, 1.41668, 2.2687", \
            "0.0705876, 0.40589, 0.530974, 0.714229, 1.02112, 1.53221, 2.38409", \
            "0.0168313, 0.527079, 0.710176, 0.94018, 1.25239, 1.76362, 2.61561", \
            "-0.16398, 0.632104, 0.908154, 1.24895, 1.67751, 2.22626, 3.07786" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036606, 0.260392, 0.415154, 0.670836, 1.09931, 1.81308, 3.00258", \
            "0.0521014, 0.260603, 0.415321, 0.67101, 1.09935, 1.81325, 3.00276", \
            "0.070125, 0.261071, 0.415646, 0.671455, 1.09974, 1.81317, 3.00275", \
            "0.101984, 0.278549, 0.418882, 0.671605, 1.09994, 1.81381, 3.00297", \
            "0.156707, 0.34701, 0.463769, 0.68772, 1.10163, 1.81507, 3.0041", \
            "0.250736, 0.501119, 0.615449, 0.799402, 1.15357, 1.82098, 3.00578", \
            "0.41433, 0.762865, 0.910274, 1.11247, 1.41176, 1.97119, 3.03958" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241184, 0.139776, 0.21966, 0.35164, 0.572518, 0.940622, 1.55416", \
            "0.0496962, 0.171071, 0.250934, 0.382882, 0.60381, 0.971916, 1.58546", \
            "0.0630648, 0.202217, 0.282048, 0.413983, 0.634875, 1.00298, 1.61631", \
            "0.0762992, 0.264934, 0.344602, 0.476496, 0.697299, 1.06522, 1.67861", \
            "0.0785366, 0.363531, 0.466526, 0.602118, 0.822526, 1.19038, 1.80377", \
            "0.04042, 0.486574, 0.640275, 0.830692, 1.07372, 1.44097, 2.05372", \
            "-0.107862, 0.608613, 0.846397, 1.13445, 1.49161, 1.93886, 2.55556" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254637, 0.179754, 0.286406, 0.462535, 0.757373, 1.24894, 2.06786", \
            "0.0419154, 0.17997, 0.286762, 0.462984, 0.757716, 1.24955, 2.06911", \
            "0.0589213, 0.182836, 0.287053, 0.463143, 0.757697, 1.25003, 2.0695", \
            "0.0890091, 0.205766, 0.295981, 0.463786, 0.759126, 1.2496, 2.06971", \
            "0.141718, 0.279226, 0.350646, 0.492232, 0.763471, 1.2521, 2.07118", \
            "0.233597, 0.420793, 0.502994, 0.619085, 0.842463, 1.27535, 2.07462", \
            "0.395909, 0.66336, 0.773735, 0.921279, 1.12576, 1.47032, 2.15217" \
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
            "0.0287876, 0.188967, 0.299897, 0.483237, 0.79011, 1.30153, 2.15393", \
            "0.0534614, 0.217806, 0.328706, 0.512049, 0.818871, 1.33038, 2.18271", \
            "0.0658133, 0.246581, 0.357481, 0.540775, 0.84765, 1.35901, 2.21142", \
            "0.0759228, 0.304329, 0.415233, 0.598487, 0.905319, 1.41668, 2.2687", \
            "0.0705876, 0.40589, 0.530974, 0.714229, 1.02112, 1.53221, 2.38409", \
            "0.0168313, 0.527079, 0.710176, 0.94018, 1.25239, 1.76362, 2.61561", \
            "-0.16398, 0.632104, 0.908154, 1.24895, 1.67751, 2.22626, 3.07786" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036606, 0.260392, 0.415154, 0.670836, 1.09931, 1.81308, 3.00258", \
            "0.0521014, 0.260603, 0.415321, 0.67101, 1.09935, 1.81325, 3.00276", \
            "0.070125, 0.261071, 0.415646, 0.671455, 1.09974, 1.81317, 3.00275", \
            "0.101984, 0.278549, 0.418882, 0.671605, 1.09994, 1.81381, 3.00297", \
            "0.156707, 0.34701, 0.463769, 0.68772, 1.10163, 1.81507, 3.0041", \
            "0.250736, 0.501119, 0.615449, 0.799402, 1.15357, 1.82098, 3.00578", \
            "0.41433, 0.762865, 0.910274, 1.11247, 1.41176, 1.97119, 3.03958" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241184, 0.139776, 0.21966, 0.35164, 0.572518, 0.940622, 1.55416", \
            "0.0496962, 0.171071, 0.250934, 0.382882, 0.60381, 0.971916, 1.58546", \
            "0.0630648, 0.202217, 0.282048, 0.413983, 0.634875, 1.00298, 1.61631", \
            "0.0762992, 0.264934, 0.344602, 0.476496, 0.697299, 1.06522, 1.67861", \
            "0.0785366, 0.363531, 0.466526, 0.602118, 0.822526, 1.19038, 1.80377", \
            "0.04042, 0.486574, 0.640275, 0.830692, 1.07372, 1.44097, 2.05372", \
            "-0.107862, 0.608613, 0.846397, 1.13445, 1.49161, 1.93886, 2.55556" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254637, 0.179754, 0.286406, 0.462535, 0.757373, 1.24894, 2.06786", \
            "0.0419154, 0.17997, 0.286762, 0.462984, 0.757716, 1.24955, 2.06911", \
            "0.0589213, 0.182836, 0.287053, 0.463143, 0.757697, 1.25003, 2.0695", \
            "0.0890091, 0.205766, 0.295981, 0.463786, 0.759126, 1.2496, 2.06971", \
            "0.141718, 0.279226, 0.350646, 0.492232, 0.763471, 1.2521, 2.07118", \
            "0.233597, 0.420793, 0.502994, 0.619085, 0.842463, 1.27535, 2.07462", \
            "0.395909, 0.66336, 0.773735, 0.921279, 1.12576, 1.47032, 2.15217" \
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
            "0.00426518, 0.00426518, 0.00426518, 0.00426518, 0.00426518, 0.00426518, 0.00426518", \
            "0.006005, 0.006005, 0.006005, 0.006005, 0.006005, 0.006005, 0.006005", \
            "0.00810634, 0.00810634, 0.00810634, 0.00810634, 0.00810634, 0.00810634, 0.00810634", \
            "0.0124049, 0.0124049, 0.0124049, 0.0124049, 0.0124049, 0.0124049, 0.0124049", \
            "0.0210094, 0.0210094, 0.0210094, 0.0210094, 0.0210094, 0.0210094, 0.0210094", \
            "0.0383289, 0.0383289, 0.0383289, 0.0383289, 0.0383289, 0.0383289, 0.0383289", \
            "0.0726539, 0.0726539, 0.0726539, 0.0726539, 0.0726539, 0.0726539, 0.0726539" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120463, 0.0120463, 0.0120463, 0.0120463, 0.0120463, 0.0120463, 0.0120463", \
            "0.065648, 0.065648, 0.065648, 0.065648, 0.065648, 0.065648, 0.065648", \
            "0.120647, 0.120647, 0.120647, 0.120647, 0.120647, 0.120647, 0.120647", \
            "0.231549, 0.231549, 0.231549, 0.231549, 0.231549, 0.231549, 0.231549", \
            "0.454121, 0.454121, 0.454121, 0.454121, 0.454121, 0.454121, 0.454121", \
            "0.899094, 0.899094, 0.899094, 0.899094, 0.899094, 0.899094, 0.899094", \
            "1.78882, 1.78882, 1.78882, 1.78882, 1.78882, 1.78882, 1.78882" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00364032, 0.00364032, 0.00364032, 0.00364032, 0.00364032, 0.00364032, 0.00364032", \
            "0.0125583, 0.0125583, 0.0125583, 0.0125583, 0.0125583, 0.0125583, 0.0125583", \
            "0.0211342, 0.0211342, 0.0211342, 0.0211342, 0.0211342, 0.0211342, 0.0211342", \
            "0.0382654, 0.0382654, 0.0382654, 0.0382654, 0.0382654, 0.0382654, 0.0382654", \
            "0.0726312, 0.0726312, 0.0726312, 0.0726312, 0.0726312, 0.0726312, 0.0726312", \
            "0.140917, 0.140917, 0.140917, 0.140917, 0.140917, 0.140917, 0.140917", \
            "0.277756, 0.277756, 0.277756, 0.277756, 0.277756, 0.277756, 0.277756" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00939249, 0.00939249, 0.00939249, 0.00939249, 0.00939249, 0.00939249, 0.00939249", \
            "0.0649616, 0.0649616, 0.0649616, 0.0649616, 0.0649616, 0.0649616, 0.0649616", \
            "0.122778, 0.122778, 0.122778, 0.122778, 0.122778, 0.122778, 0.122778", \
            "0.239767, 0.239767, 0.239767, 0.239767, 0.239767, 0.239767, 0.239767", \
            "0.47497, 0.47497, 0.47497, 0.47497, 0.47497, 0.47497, 0.47497", \
            "0.945173, 0.945173, 0.945173, 0.945173, 0.945173, 0.945173, 0.945173", \
            "1.88608, 1.88608, 1.88608, 1.88608, 1.88608, 1.88608, 1.88608" \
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
            "0.00426518, 0.00426518, 0.00426518, 0.00426518, 0.00426518, 0.00426518, 0.00426518", \
            "0.006005, 0.006005, 0.006005, 0.006005, 0.006005, 0.006005, 0.006005", \
            "0.00810634, 0.00810634, 0.00810634, 0.00810634, 0.00810634, 0.00810634, 0.00810634", \
            "0.0124049, 0.0124049, 0.0124049, 0.0124049, 0.0124049, 0.0124049, 0.0124049", \
            "0.0210094, 0.0210094, 0.0210094, 0.0210094, 0.0210094, 0.0210094, 0.0210094", \
            "0.0383289, 0.0383289, 0.0383289, 0.0383289, 0.0383289, 0.0383289, 0.0383289", \
            "0.0726539, 0.0726539, 0.0726539, 0.0726539, 0.0726539, 0.0726539, 0.0726539" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120463, 0.0120463, 0.0120463, 0.0120463, 0.0120463, 0.0120463, 0.0120463", \
            "0.065648, 0.065648, 0.065648, 0.065648, 0.065648, 0.065648, 0.065648", \
            "0.120647, 0.120647, 0.120647, 0.120647, 0.120647, 0.120647, 0.120647", \
            "0.231549, 0.231549, 0.231549, 0.231549, 0.231549, 0.231549, 0.231549", \
            "0.454121, 0.454121, 0.454121, 0.454121, 0.454121, 0.454121, 0.454121", \
            "0.899094, 0.899094, 0.899094, 0.899094, 0.899094, 0.899094, 0.899094", \
            "1.78882, 1.78882, 1.78882, 1.78882, 1.78882, 1.78882, 1.78882" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00364032, 0.00364032, 0.00364032, 0.00364032, 0.00364032, 0.00364032, 0.00364032", \
            "0.0125583, 0.0125583, 0.0125583, 0.0125583, 0.0125583, 0.0125583, 0.0125583", \
            "0.0211342, 0.0211342, 0.0211342, 0.0211342, 0.0211342, 0.0211342, 0.0211342", \
            "0.0382654, 0.0382654, 0.0382654, 0.0382654, 0.0382654, 0.0382654, 0.0382654", \
            "0.0726312, 0.0726312, 0.0726312, 0.0726312, 0.0726312, 0.0726312, 0.0726312", \
            "0.140917, 0.140917, 0.140917, 0.140917, 0.140917, 0.140917, 0.140917", \
            "0.277756, 0.277756, 0.277756, 0.277756, 0.277756, 0.277756, 0.277756" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00939249, 0.00939249, 0.00939249, 0.00939249, 0.00939249, 0.00939249, 0.00939249", \
            "0.0649616, 0.0649616, 0.0649616, 0.0649616, 0.0649616, 0.0649616, 0.0649616", \
            "0.122778, 0.122778, 0.122778, 0.122778, 0.122778, 0.122778, 0.122778", \
            "0.239767, 0.239767, 0.239767, 0.239767, 0.239767, 0.239767, 0.239767", \
            "0.47497, 0.47497, 0.47497, 0.47497, 0.47497, 0.47497, 0.47497", \
            "0.945173, 0.945173, 0.945173, 0.945173, 0.945173, 0.945173, 0.945173", \
            "1.88608, 1.88608, 1.88608, 1.88608, 1.88608, 1.88608, 1.88608" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00614454, 0.00634371, 0.00637464, 0.00640257, 0.00642913, 0.00645143, 0.00646971", \
            "0.00593337, 0.00625049, 0.00630797, 0.00635682, 0.00639663, 0.00642978, 0.00645406", \
            "0.00594107, 0.00618958, 0.00625838, 0.00631914, 0.00636893, 0.00640812, 0.00643843", \
            "0.00607265, 0.00612038, 0.00620426, 0.00627073, 0.00633039, 0.00637679, 0.00641798", \
            "0.00657209, 0.00602915, 0.00612934, 0.00625579, 0.00630839, 0.00635375, 0.0063926", \
            "0.00795319, 0.0069463, 0.0064419, 0.0061645, 0.00638102, 0.00642417, 0.0064187", \
            "0.0110185, 0.00912942, 0.00854231, 0.00766096, 0.00650099, 0.00662261, 0.00671813" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-3.35051e-06, 9.82093e-05, 0.000108229, 0.000116611, 0.00012424, 0.000131106, 0.000137515", \
            "-0.000223932, 1.41067e-05, 4.99129e-05, 7.59305e-05, 9.53275e-05, 0.000109753, 0.000120897", \
            "-0.000243367, -3.34383e-05, 1.32897e-05, 5.01192e-05, 7.80806e-05, 9.86213e-05, 0.00011363", \
            "-0.000157496, -6.83467e-05, -2.04762e-05, 2.31271e-05, 5.82592e-05, 8.50297e-05, 0.0001047", \
            "0.000284479, 5.57279e-05, 4.77994e-05, 5.51076e-05, 7.56817e-05, 9.39883e-05, 0.000109305", \
            "0.00160393, 0.000697692, 0.00052478, 0.000390027, 0.000292981, 0.000237379, 0.000200407", \
            "0.00464564, 0.00272789, 0.00218573, 0.00168149, 0.00124863, 0.00090532, 0.00065491" \
          );
        }
      }
      internal_power () {
        related_pin : "RWL";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00345213, 0.00350043, 0.00351225, 0.00352384, 0.00353476, 0.00354387, 0.00355135", \
            "0.00342368, 0.00349517, 0.00350674, 0.00351863, 0.00352986, 0.00353901, 0.0035465", \
            "0.00344528, 0.00348655, 0.00350051, 0.00351286, 0.00352496, 0.00353415, 0.00354046", \
            "0.00345358, 0.00344692, 0.00348128, 0.00349962, 0.00351278, 0.0035232, 0.00353078", \
            "0.00345795, 0.00320573, 0.00334051, 0.00345121, 0.00348363, 0.00350017, 0.00350903", \
            "0.00346562, 0.00342925, 0.00304814, 0.00303256, 0.00334737, 0.00343376, 0.00346071", \
            "0.00347882, 0.0035029, 0.00348372, 0.00303105, 0.00234776, 0.00305251, 0.00329813" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00117961, 0.00120885, 0.00121547, 0.00122159, 0.00122682, 0.00123215, 0.0012375", \
            "0.00117546, 0.00120112, 0.00120616, 0.00121157, 0.00121721, 0.00122268, 0.00122821", \
            "0.00117901, 0.00119898, 0.00120506, 0.0012106, 0.00121614, 0.00122177, 0.00122728", \
            "0.00118016, 0.00119392, 0.00120245, 0.00120962, 0.00121541, 0.00122119, 0.00122675", \
            "0.00118176, 0.00119594, 0.00120026, 0.00120525, 0.00121443, 0.00122073, 0.00122636", \
            "0.00118446, 0.0011996, 0.00120322, 0.00120695, 0.0012107, 0.00122066, 0.00122607", \
            "0.00118864, 0.00120094, 0.00120524, 0.00121005, 0.00121389, 0.00121769, 0.00122549" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00299312;
      rise_capacitance : 0.00300807;
      fall_capacitance : 0.00297817;
    }
    pin (RWL) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00152316;
      rise_capacitance : 0.00172996;
      fall_capacitance : 0.00131636;
    }
    pin (RWLB) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0015307;
      rise_capacitance : 0.00135295;
      fall_capacitance : 0.00170845;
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
