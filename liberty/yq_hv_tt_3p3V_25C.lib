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
    area : 7.2576;
    cell_leakage_power : 0.239933;
    leakage_power () {
      value : 0.152231;
      when : "!A";
    }
    leakage_power () {
      value : 0.327636;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00234072;
      rise_capacitance : 0.00233921;
      rise_capacitance_range (0.00232432, 0.00235956);
      fall_capacitance : 0.00234224;
      fall_capacitance_range (0.00233764, 0.00235835);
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
            "0.0351902, 0.0523022, 0.0906791, 0.176697, 0.347716, 0.667911, 1.30807", \
            "0.0448867, 0.061429, 0.099627, 0.185782, 0.356984, 0.677293, 1.31752", \
            "0.0620926, 0.0838701, 0.123157, 0.208419, 0.37934, 0.699532, 1.33971", \
            "0.0933389, 0.123365, 0.17761, 0.271264, 0.440062, 0.758678, 1.3979", \
            "0.143812, 0.186508, 0.261425, 0.388629, 0.582114, 0.896568, 1.5316", \
            "0.221475, 0.280769, 0.384331, 0.555944, 0.81059, 1.181, 1.81024", \
            "0.341489, 0.421163, 0.560922, 0.791587, 1.12641, 1.6016, 2.34427" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0301849, 0.0528953, 0.105799, 0.226787, 0.46878, 0.922522, 1.83001", \
            "0.033381, 0.0534507, 0.105915, 0.22684, 0.468803, 0.922537, 1.83001", \
            "0.0486226, 0.066433, 0.110797, 0.227177, 0.468924, 0.922613, 1.83005", \
            "0.0759388, 0.0999323, 0.146857, 0.24464, 0.47089, 0.922861, 1.83021", \
            "0.125594, 0.158316, 0.216885, 0.325986, 0.520753, 0.935962, 1.83175", \
            "0.205051, 0.252052, 0.332134, 0.466319, 0.684415, 1.04913, 1.86511", \
            "0.329899, 0.395672, 0.507454, 0.685933, 0.947968, 1.35605, 2.08358" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0331539, 0.0489126, 0.0842437, 0.163397, 0.320739, 0.615316, 1.20424", \
            "0.0405633, 0.0558731, 0.0910256, 0.170255, 0.327729, 0.622386, 1.21136", \
            "0.0502304, 0.0714447, 0.10939, 0.187749, 0.344802, 0.639255, 1.22811", \
            "0.060674, 0.0906831, 0.144617, 0.237132, 0.392256, 0.684821, 1.27245", \
            "0.0649859, 0.107291, 0.182305, 0.309476, 0.50112, 0.793572, 1.37616", \
            "0.0512992, 0.109376, 0.212017, 0.384051, 0.639358, 1.00658, 1.59605", \
            "0.00131982, 0.0786247, 0.215671, 0.444618, 0.780746, 1.25719, 1.99505" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0248961, 0.0446307, 0.0905706, 0.195667, 0.405896, 0.800105, 1.58853", \
            "0.0282907, 0.045618, 0.0907105, 0.195725, 0.405932, 0.800123, 1.58853", \
            "0.0441868, 0.0610102, 0.0976755, 0.196128, 0.406067, 0.800201, 1.58856", \
            "0.0742403, 0.0972646, 0.139566, 0.22194, 0.411823, 0.800504, 1.58883", \
            "0.126943, 0.160236, 0.217241, 0.316444, 0.480498, 0.821818, 1.59036", \
            "0.211899, 0.260492, 0.341363, 0.471372, 0.669649, 0.977209, 1.6538", \
            "0.346294, 0.415188, 0.529728, 0.70889, 0.962244, 1.33357, 1.95005" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0196131, 0.0186734, 0.0214239, 0.02199, 0.0223882, 0.0225941, 0.0214379", \
            "0.0196103, 0.0198813, 0.0204124, 0.0208893, 0.0212415, 0.0215452, 0.0218971", \
            "0.0217083, 0.0212919, 0.0209926, 0.0209712, 0.0210776, 0.0211661, 0.0212289", \
            "0.0292855, 0.0279058, 0.0260933, 0.0242685, 0.0227894, 0.0220402, 0.0215815", \
            "0.0482694, 0.045769, 0.0418514, 0.0369498, 0.0318747, 0.0277283, 0.0249309", \
            "0.087944, 0.0844038, 0.0781665, 0.0689436, 0.0585949, 0.0479556, 0.0378494", \
            "0.163671, 0.159158, 0.150751, 0.136788, 0.118767, 0.0992838, 0.0773748" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00537886, -0.00487716, -0.00438453, -0.00399978, -0.00379987, -0.00370053, -0.00367639", \
            "-0.005447, -0.00512997, -0.00458312, -0.0041814, -0.0039419, -0.00381521, -0.00373584", \
            "-0.00338501, -0.00368281, -0.00386359, -0.00380848, -0.00375032, -0.00371217, -0.00369114", \
            "0.00437266, 0.00316206, 0.00149523, -0.00018656, -0.00134231, -0.00225391, -0.00286423", \
            "0.0236543, 0.0215646, 0.0180472, 0.013267, 0.00857885, 0.00502461, 0.00175571", \
            "0.0636577, 0.0607883, 0.0555215, 0.0470958, 0.0369204, 0.0268818, 0.0180301", \
            "0.139716, 0.136146, 0.129278, 0.117327, 0.100699, 0.0813107, 0.0604348" \
          );
        }
      }
    }
  }
  cell (yq_hv_antenna_1) {
    area : 12.096;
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
      capacitance : 0.000393629;
      rise_capacitance : 0.000393629;
      rise_capacitance_range (0.000355519, 0.000526489);
      fall_capacitance : 0.000393629;
      fall_capacitance_range (0.000355519, 0.000526489);
    }
  }
  cell (yq_hv_tap_1) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (yq_hv_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
}
