/* written by char/characterise.py on the extracted netlists; do not edit */
library (yq_hv_tt_3p3V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 3;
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
  nom_voltage : 3.3;
  operating_conditions (yq_hv_tt_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : yq_hv_tt_3p3V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
    index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
    index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
  }
  cell (yq_hv_inv_1) {
    area : 6.6528;
    cell_leakage_power : 0.22343;
    leakage_power () {
      value : 0.152225;
      when : "!A";
    }
    leakage_power () {
      value : 0.294636;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00215712;
      rise_capacitance : 0.00215648;
      rise_capacitance_range (0.0021453, 0.00217455);
      fall_capacitance : 0.00215775;
      fall_capacitance_range (0.00215427, 0.0021705);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0388685, 0.0594414, 0.105536, 0.208862, 0.414308, 0.798971, 1.56802", \
            "0.0483933, 0.0682896, 0.114219, 0.217778, 0.423463, 0.808275, 1.57741", \
            "0.0678379, 0.0922077, 0.137596, 0.240235, 0.445592, 0.830326, 1.59948", \
            "0.104229, 0.137101, 0.197196, 0.303294, 0.506105, 0.889183, 1.65735", \
            "0.166439, 0.212567, 0.293589, 0.433644, 0.649414, 1.02722, 1.79053", \
            "0.267169, 0.330969, 0.441946, 0.626671, 0.906441, 1.31669, 2.06949", \
            "0.429757, 0.515383, 0.664689, 0.910899, 1.27106, 1.79303, 2.6151" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.034126, 0.0613229, 0.124802, 0.269884, 0.560087, 1.10423, 2.1925", \
            "0.0364392, 0.0612809, 0.12488, 0.269892, 0.560113, 1.10424, 2.19251", \
            "0.0514989, 0.0723464, 0.127863, 0.270107, 0.560236, 1.1043, 2.19255", \
            "0.0781674, 0.105882, 0.15934, 0.282292, 0.560459, 1.10461, 2.19276", \
            "0.127654, 0.163652, 0.229944, 0.355005, 0.597443, 1.10895, 2.19391", \
            "0.207273, 0.257988, 0.34501, 0.496252, 0.746039, 1.19669, 2.20542", \
            "0.332539, 0.402802, 0.522282, 0.715774, 1.01158, 1.47972, 2.37803" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0315591, 0.047179, 0.0823142, 0.161317, 0.318578, 0.613114, 1.20201", \
            "0.0388012, 0.0542522, 0.0892543, 0.168309, 0.325646, 0.620226, 1.20916", \
            "0.0468976, 0.0688933, 0.10749, 0.185803, 0.342744, 0.637115, 1.22593", \
            "0.0527724, 0.0842695, 0.140073, 0.234118, 0.389663, 0.682365, 1.2701", \
            "0.0462504, 0.0908787, 0.169246, 0.300617, 0.495544, 0.78936, 1.37267", \
            "0.0104942, 0.0718184, 0.179365, 0.358475, 0.621384, 0.995649, 1.58866", \
            "-0.0811262, 0.000447382, 0.144139, 0.383078, 0.732132, 1.22287, 1.97449" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0237913, 0.0435276, 0.089482, 0.194587, 0.404821, 0.799027, 1.58745", \
            "0.0278734, 0.0448464, 0.0895461, 0.194662, 0.404831, 0.799038, 1.58746", \
            "0.0440991, 0.0610472, 0.0973005, 0.195037, 0.405031, 0.799094, 1.58746", \
            "0.0749988, 0.098339, 0.14083, 0.2226, 0.41126, 0.799518, 1.58772", \
            "0.12925, 0.163447, 0.221102, 0.320027, 0.482661, 0.821818, 1.58936", \
            "0.216857, 0.267218, 0.349723, 0.48075, 0.678989, 0.98347, 1.6561", \
            "0.355733, 0.427609, 0.545376, 0.727236, 0.982087, 1.35147, 1.96149" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0175092, 0.0169669, 0.0191481, 0.0196483, 0.0199845, 0.0201521, 0.0193235", \
            "0.0174512, 0.0177369, 0.0182753, 0.0187568, 0.0190918, 0.019348, 0.0196224", \
            "0.0193161, 0.0189453, 0.0187137, 0.0187653, 0.0189194, 0.0190441, 0.0191268", \
            "0.0261165, 0.0248473, 0.0231925, 0.021586, 0.0203409, 0.0197403, 0.0193905", \
            "0.0432376, 0.0408632, 0.0372683, 0.0327814, 0.0282975, 0.0246421, 0.0222126", \
            "0.0791396, 0.075706, 0.0698033, 0.061373, 0.0519156, 0.0424941, 0.0335528", \
            "0.147753, 0.143334, 0.135225, 0.12209, 0.105692, 0.0878757, 0.0684214" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00463904, -0.00414957, -0.00382401, -0.00353012, -0.00337846, -0.00330371, -0.00328666", \
            "-0.00466111, -0.00437654, -0.0039387, -0.00363661, -0.00346993, -0.00338714, -0.0033362", \
            "-0.0028317, -0.00310861, -0.00327533, -0.0032684, -0.0032667, -0.00326967, -0.0032753", \
            "0.00412242, 0.0029448, 0.0013947, -0.000114427, -0.0011566, -0.00198584, -0.00254503", \
            "0.021531, 0.0194492, 0.0160465, 0.0116089, 0.00741296, 0.00427549, 0.00141823", \
            "0.0577474, 0.0548592, 0.0496488, 0.041546, 0.0321247, 0.0231346, 0.0153585", \
            "0.126675, 0.123066, 0.116197, 0.104447, 0.08854, 0.0706236, 0.0519296" \
          );
        }
      }
    }
  }
  cell (yq_hv_antenna_1) {
    area : 11.088;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
      when : "!A";
    }
    leakage_power () {
      value : 0;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.000393827;
      rise_capacitance : 0.000393827;
      rise_capacitance_range (0.000355718, 0.000526687);
      fall_capacitance : 0.000393827;
      fall_capacitance_range (0.000355718, 0.000526687);
    }
  }
  cell (yq_hv_tap_1) {
    area : 4.4352;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (yq_hv_fill_1) {
    area : 2.2176;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
}
