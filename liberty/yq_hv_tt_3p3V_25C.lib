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
  cell (yq_hv_buf_1) {
    area : 12.096;
    cell_leakage_power : 0.47986;
    leakage_power () {
      value : 0.479846;
      when : "!A";
    }
    leakage_power () {
      value : 0.479873;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00266214;
      rise_capacitance : 0.00266345;
      rise_capacitance_range (0.00263204, 0.00277585);
      fall_capacitance : 0.00266083;
      fall_capacitance_range (0.00259397, 0.00269916);
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0893219, 0.107654, 0.146764, 0.233083, 0.404215, 0.724447, 1.36462", \
            "0.0960799, 0.114334, 0.153446, 0.239816, 0.411002, 0.731273, 1.37145", \
            "0.11302, 0.131102, 0.170072, 0.25632, 0.427493, 0.747809, 1.38803", \
            "0.137209, 0.15627, 0.195732, 0.282817, 0.454639, 0.774601, 1.41484", \
            "0.162548, 0.183656, 0.224833, 0.312352, 0.484969, 0.805391, 1.44466", \
            "0.17747, 0.201519, 0.246862, 0.33764, 0.513857, 0.838991, 1.48863", \
            "0.164308, 0.19238, 0.24364, 0.340666, 0.523647, 0.858608, 1.51122" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0351172, 0.056177, 0.107539, 0.227932, 0.469885, 0.923636, 1.83113", \
            "0.0351569, 0.0562755, 0.107657, 0.227964, 0.469903, 0.923642, 1.83111", \
            "0.0366802, 0.0570784, 0.108145, 0.228199, 0.470017, 0.923674, 1.83118", \
            "0.0417429, 0.0615043, 0.110782, 0.229715, 0.470656, 0.924288, 1.83145", \
            "0.0503859, 0.0700891, 0.117106, 0.233077, 0.473812, 0.926976, 1.83252", \
            "0.063346, 0.0840142, 0.130372, 0.244036, 0.482623, 0.932166, 1.83751", \
            "0.0821838, 0.104143, 0.151642, 0.263979, 0.504144, 0.953757, 1.84915" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0932897, 0.111051, 0.147797, 0.227373, 0.384804, 0.679411, 1.26835", \
            "0.101985, 0.11968, 0.156443, 0.23605, 0.393535, 0.688172, 1.27712", \
            "0.124633, 0.142109, 0.17873, 0.258266, 0.415686, 0.710312, 1.29929", \
            "0.16672, 0.185266, 0.222744, 0.303263, 0.461151, 0.755544, 1.34437", \
            "0.23453, 0.255202, 0.294479, 0.375306, 0.53406, 0.831016, 1.41882", \
            "0.335135, 0.358911, 0.402896, 0.487807, 0.649509, 0.946296, 1.5368", \
            "0.482966, 0.510785, 0.561171, 0.653565, 0.82258, 1.13051, 1.72629" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0318107, 0.0500151, 0.0936707, 0.19713, 0.406984, 0.801173, 1.58959", \
            "0.0318852, 0.0501581, 0.0938389, 0.197192, 0.407015, 0.801194, 1.5896", \
            "0.0330085, 0.0508464, 0.0944181, 0.197518, 0.407209, 0.801257, 1.58965", \
            "0.0385494, 0.0559029, 0.0980251, 0.199493, 0.408166, 0.801868, 1.58994", \
            "0.0480243, 0.0654502, 0.105039, 0.203808, 0.411345, 0.805775, 1.59064", \
            "0.0625378, 0.0814504, 0.120807, 0.216898, 0.419527, 0.810216, 1.60024", \
            "0.0829198, 0.104118, 0.145565, 0.24038, 0.445097, 0.834727, 1.6081" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0123285, 0.0186637, 0.0105892, 0.00824982, 0.000311017, -0.0186899, 0.0127432", \
            "0.011958, 0.0123494, 0.0131234, 0.0136073, 0.0139849, 0.0144581, 0.0153703", \
            "0.0137953, 0.0139418, 0.014275, 0.0145295, 0.0147936, 0.0149327, 0.0150052", \
            "0.0219244, 0.0217114, 0.0216809, 0.0218392, 0.0219386, 0.0221035, 0.0221958", \
            "0.0427558, 0.042079, 0.0414625, 0.0412565, 0.0413423, 0.0400305, 0.0400597", \
            "0.0860739, 0.0847463, 0.0833293, 0.0820988, 0.08184, 0.083368, 0.0866794", \
            "0.168121, 0.165851, 0.163345, 0.160878, 0.159109, 0.157403, 0.164964" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0434166, 0.0413011, 0.0445851, 0.0474017, 0.0459576, 0.0467143, 0.0451665", \
            "0.0428504, 0.0431842, 0.0437964, 0.0436237, 0.0433772, 0.0428716, 0.0422653", \
            "0.044547, 0.0446505, 0.044932, 0.045574, 0.0456969, 0.0458918, 0.0459196", \
            "0.0522905, 0.0520545, 0.0520167, 0.0523452, 0.0530387, 0.05317, 0.05325", \
            "0.0726172, 0.071911, 0.0712233, 0.0709473, 0.070264, 0.070732, 0.0705152", \
            "0.115555, 0.114258, 0.112734, 0.11139, 0.110818, 0.10951, 0.117723", \
            "0.197189, 0.195233, 0.192651, 0.189961, 0.18784, 0.186633, 0.189579" \
          );
        }
      }
    }
  }
  cell (yq_hv_nand2_1) {
    area : 14.5152;
    cell_leakage_power : 0.279852;
    leakage_power () {
      value : 0.0426426;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.240164;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.182123;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.654479;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00304112;
      rise_capacitance : 0.00303963;
      rise_capacitance_range (0.00302418, 0.003067);
      fall_capacitance : 0.00304262;
      fall_capacitance_range (0.00303121, 0.00306421);
    }
    pin (B) {
      direction : input;
      max_transition : 3;
      capacitance : 0.0029285;
      rise_capacitance : 0.00293362;
      rise_capacitance_range (0.0029211, 0.00297102);
      fall_capacitance : 0.00292337;
      fall_capacitance_range (0.00290998, 0.00294027);
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0421599, 0.060377, 0.100196, 0.187344, 0.358952, 0.679429, 1.31973", \
            "0.0512322, 0.0684787, 0.10794, 0.195542, 0.367767, 0.688642, 1.32918", \
            "0.0718945, 0.0923024, 0.130794, 0.217339, 0.38932, 0.710382, 1.35113", \
            "0.111981, 0.139221, 0.190152, 0.281094, 0.450242, 0.769351, 1.40917", \
            "0.183544, 0.221861, 0.29056, 0.410232, 0.597024, 0.910558, 1.54465", \
            "0.303588, 0.35692, 0.45154, 0.610324, 0.850197, 1.20801, 1.83148", \
            "0.502421, 0.574632, 0.702739, 0.915625, 1.22683, 1.67533, 2.3921" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0335421, 0.0562293, 0.109124, 0.230098, 0.472092, 0.925832, 1.83332", \
            "0.034621, 0.0562465, 0.109165, 0.23016, 0.472115, 0.925838, 1.83333", \
            "0.048725, 0.0660931, 0.11231, 0.230286, 0.472268, 0.925913, 1.83334", \
            "0.0738907, 0.0972991, 0.14358, 0.245198, 0.473164, 0.926435, 1.83363", \
            "0.12036, 0.151262, 0.208321, 0.317746, 0.516758, 0.93604, 1.83499", \
            "0.193996, 0.237923, 0.314525, 0.445442, 0.665386, 1.03811, 1.86451", \
            "0.307684, 0.368981, 0.475265, 0.647674, 0.905982, 1.31759, 2.06349" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0333174, 0.0466846, 0.0765118, 0.143165, 0.275519, 0.523239, 1.01844", \
            "0.0393544, 0.0526711, 0.0823438, 0.14904, 0.281492, 0.529275, 1.02453", \
            "0.0447548, 0.0636712, 0.0983762, 0.164465, 0.296428, 0.543955, 1.03906", \
            "0.0459016, 0.0725675, 0.120953, 0.204833, 0.338489, 0.584097, 1.07786", \
            "0.0299354, 0.0675301, 0.135248, 0.250474, 0.424096, 0.680351, 1.16966", \
            "-0.0238405, 0.0276974, 0.120425, 0.277303, 0.509388, 0.842254, 1.36475", \
            "-0.14842, -0.0799728, 0.0436609, 0.2526, 0.560181, 0.994425, 1.66168" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0272157, 0.0442699, 0.0838749, 0.174377, 0.355374, 0.694729, 1.37343", \
            "0.0313772, 0.0459574, 0.0839659, 0.174436, 0.355398, 0.694751, 1.37344", \
            "0.0457385, 0.0622535, 0.0938174, 0.176235, 0.35561, 0.694794, 1.3735", \
            "0.0744581, 0.0948236, 0.133732, 0.208158, 0.366067, 0.695154, 1.37389", \
            "0.127147, 0.156337, 0.207214, 0.296148, 0.447374, 0.736797, 1.37564", \
            "0.212468, 0.255396, 0.327867, 0.444925, 0.622014, 0.904016, 1.47558", \
            "0.347098, 0.408603, 0.512221, 0.674488, 0.903203, 1.23284, 1.79984" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0560536, 0.0730594, 0.111462, 0.197599, 0.368716, 0.688974, 1.32916", \
            "0.0648561, 0.0816783, 0.120047, 0.206401, 0.377728, 0.698121, 1.33839", \
            "0.0897282, 0.106664, 0.143933, 0.229278, 0.400187, 0.720371, 1.36055", \
            "0.14004, 0.162642, 0.208331, 0.294714, 0.462564, 0.780531, 1.4193", \
            "0.232195, 0.262415, 0.321481, 0.432266, 0.612111, 0.923881, 1.55621", \
            "0.390186, 0.431248, 0.510184, 0.651926, 0.878606, 1.22633, 1.84586", \
            "0.65601, 0.710823, 0.815906, 1.00177, 1.28673, 1.71443, 2.41574" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0509094, 0.0737198, 0.126712, 0.247767, 0.489806, 0.94359, 1.85113", \
            "0.0508108, 0.0737538, 0.126832, 0.247801, 0.489823, 0.943598, 1.85114", \
            "0.0613332, 0.0805306, 0.128619, 0.247983, 0.489968, 0.943646, 1.85116", \
            "0.0899642, 0.112116, 0.156438, 0.260613, 0.491048, 0.944099, 1.85135", \
            "0.138629, 0.166466, 0.221655, 0.32907, 0.532325, 0.951679, 1.85242", \
            "0.217202, 0.255553, 0.326151, 0.454868, 0.672769, 1.04955, 1.88179", \
            "0.338579, 0.392429, 0.48895, 0.651469, 0.906158, 1.31748, 2.07336" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0397101, 0.0530788, 0.0828326, 0.149408, 0.281714, 0.529408, 1.0246", \
            "0.0427365, 0.0562849, 0.0861822, 0.153021, 0.285537, 0.533349, 1.02861", \
            "0.0442506, 0.0613453, 0.0946427, 0.161604, 0.293827, 0.541525, 1.03671", \
            "0.038056, 0.0614912, 0.104957, 0.18355, 0.318021, 0.564337, 1.05844", \
            "0.00780981, 0.0402424, 0.100253, 0.204033, 0.365232, 0.621252, 1.11153", \
            "-0.0739881, -0.0300524, 0.0516288, 0.192229, 0.402329, 0.709517, 1.22856", \
            "-0.252005, -0.194083, -0.0855609, 0.101587, 0.37937, 0.77336, 1.38999" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0273208, 0.0442786, 0.0838807, 0.174381, 0.355375, 0.694729, 1.37343", \
            "0.0302594, 0.045666, 0.0841199, 0.174464, 0.355417, 0.694732, 1.37344", \
            "0.0444889, 0.0584031, 0.0913731, 0.17651, 0.355543, 0.694786, 1.37351", \
            "0.0769984, 0.0920609, 0.125386, 0.20091, 0.365246, 0.695699, 1.37359", \
            "0.134799, 0.155479, 0.19619, 0.275707, 0.426874, 0.726728, 1.37879", \
            "0.225732, 0.255887, 0.312796, 0.412978, 0.575778, 0.861445, 1.45739", \
            "0.365952, 0.409128, 0.489959, 0.627015, 0.830237, 1.13685, 1.70232" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0252167, 0.0248233, 0.0283707, 0.0295217, 0.0302338, 0.0305995, 0.0295457", \
            "0.0248455, 0.0255045, 0.0267204, 0.0279816, 0.0288768, 0.0294828, 0.0300047", \
            "0.0270359, 0.0268363, 0.0269194, 0.0275435, 0.0282914, 0.0288419, 0.029205", \
            "0.0358185, 0.0346134, 0.0329229, 0.0312322, 0.0300329, 0.0296302, 0.0294685", \
            "0.0579803, 0.0557297, 0.0520064, 0.0469687, 0.0414612, 0.0368895, 0.0337814", \
            "0.104183, 0.101019, 0.0952074, 0.0861193, 0.0751014, 0.0630663, 0.051181", \
            "0.192168, 0.188181, 0.180508, 0.167214, 0.149087, 0.128004, 0.102779" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00626261, -0.00571191, -0.00517445, -0.004745, -0.00451646, -0.0044038, -0.00437444", \
            "-0.00629342, -0.00594, -0.00536032, -0.00491942, -0.00465786, -0.00451931, -0.0044333", \
            "-0.00392228, -0.00421011, -0.00440317, -0.00438119, -0.0043632, -0.00435248, -0.00435254", \
            "0.00500933, 0.00374002, 0.00194623, 6.59418e-05, -0.00129687, -0.00243628, -0.00323918", \
            "0.027309, 0.0250803, 0.0212683, 0.0159902, 0.0106973, 0.00655236, 0.00264459", \
            "0.0736398, 0.0705705, 0.0648499, 0.0555815, 0.0442276, 0.0328596, 0.0225688", \
            "0.161772, 0.157947, 0.150504, 0.137392, 0.118964, 0.0972286, 0.0735212" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0361895, 0.0349263, 0.0375349, 0.0379983, 0.0383881, 0.0386291, 0.0375382", \
            "0.0357206, 0.035944, 0.0363924, 0.0368225, 0.0371786, 0.0374992, 0.0378743", \
            "0.0377697, 0.0374508, 0.03714, 0.0370326, 0.0370653, 0.0371311, 0.0371942", \
            "0.0466645, 0.0455418, 0.0437265, 0.0416139, 0.0396738, 0.0385789, 0.0378667", \
            "0.0696978, 0.0677266, 0.0641034, 0.0586763, 0.0524602, 0.0469556, 0.0429929", \
            "0.118174, 0.115473, 0.110137, 0.100922, 0.0888557, 0.0754539, 0.0620273", \
            "0.210832, 0.207468, 0.20062, 0.187935, 0.169031, 0.145674, 0.117638" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00620049, -0.00569207, -0.00505231, -0.004701, -0.00449751, -0.00439314, -0.00437653", \
            "-0.00674074, -0.00625251, -0.00553235, -0.00501399, -0.00470893, -0.00454944, -0.00445219", \
            "-0.00495162, -0.00501743, -0.00493721, -0.00467403, -0.00452434, -0.0044426, -0.00440353", \
            "0.00378698, 0.00268254, 0.00117292, -0.00039496, -0.00147459, -0.00249901, -0.00325534", \
            "0.0270123, 0.0248005, 0.0210628, 0.0159782, 0.0109225, 0.00694193, 0.0030759", \
            "0.0757792, 0.0726521, 0.0668088, 0.057419, 0.0460607, 0.0347332, 0.0244689", \
            "0.168754, 0.164825, 0.157126, 0.143574, 0.124692, 0.102612, 0.0786151" \
          );
        }
      }
    }
  }
  cell (yq_hv_nand3_1) {
    area : 16.9344;
    cell_leakage_power : 0.262862;
    leakage_power () {
      value : 0.0392486;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0650328;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0630056;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.268994;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0627752;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.267891;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.353823;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.982126;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00348549;
      rise_capacitance : 0.00349587;
      rise_capacitance_range (0.00347876, 0.00353879);
      fall_capacitance : 0.0034751;
      fall_capacitance_range (0.00344882, 0.00349673);
    }
    pin (B) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00386503;
      rise_capacitance : 0.00387055;
      rise_capacitance_range (0.00385548, 0.00391624);
      fall_capacitance : 0.00385952;
      fall_capacitance_range (0.00383412, 0.00389315);
    }
    pin (C) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00381303;
      rise_capacitance : 0.0038123;
      rise_capacitance_range (0.00379979, 0.003839);
      fall_capacitance : 0.00381376;
      fall_capacitance_range (0.00379136, 0.00384115);
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0954307, 0.112772, 0.151951, 0.239109, 0.411052, 0.731847, 1.37237", \
            "0.10333, 0.120716, 0.159979, 0.247345, 0.419474, 0.74038, 1.38097", \
            "0.127903, 0.144788, 0.183361, 0.26994, 0.441675, 0.762368, 1.40286", \
            "0.195086, 0.213633, 0.252704, 0.336314, 0.504887, 0.823027, 1.46189", \
            "0.319086, 0.342085, 0.390936, 0.489679, 0.65875, 0.969266, 1.6011", \
            "0.536524, 0.566209, 0.627981, 0.748424, 0.954852, 1.28323, 1.8997", \
            "0.90572, 0.944519, 1.02473, 1.17775, 1.42761, 1.82268, 2.49221" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.095143, 0.118544, 0.172254, 0.293884, 0.536293, 0.990306, 1.898", \
            "0.095109, 0.118576, 0.172355, 0.29394, 0.536323, 0.990317, 1.89801", \
            "0.0973254, 0.119581, 0.172235, 0.294018, 0.536476, 0.990389, 1.89801", \
            "0.124208, 0.14347, 0.189788, 0.301055, 0.53754, 0.990512, 1.89815", \
            "0.176665, 0.201002, 0.252646, 0.355856, 0.568545, 0.996718, 1.89968", \
            "0.261889, 0.29218, 0.353872, 0.47675, 0.690199, 1.08002, 1.92102", \
            "0.392631, 0.433227, 0.512962, 0.660336, 0.908849, 1.31832, 2.08517" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.054631, 0.0664011, 0.0928541, 0.152258, 0.270326, 0.49132, 0.933097", \
            "0.0565398, 0.0685769, 0.0953677, 0.155086, 0.273369, 0.494473, 0.936314", \
            "0.0558639, 0.069576, 0.0982564, 0.158485, 0.276629, 0.497711, 0.939544", \
            "0.0417751, 0.059958, 0.0955537, 0.163615, 0.284369, 0.504458, 0.945214", \
            "-0.0085897, 0.0165233, 0.0654474, 0.153257, 0.294048, 0.524669, 0.9625", \
            "-0.129272, -0.0963046, -0.0308713, 0.0871331, 0.268043, 0.538559, 1.0054", \
            "-0.381634, -0.339046, -0.253518, -0.0978514, 0.140148, 0.482944, 1.02808" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0387961, 0.0541104, 0.0900695, 0.172496, 0.337359, 0.646433, 1.26456", \
            "0.0401555, 0.0548358, 0.0903541, 0.17255, 0.337404, 0.646443, 1.26457", \
            "0.0508362, 0.0636615, 0.0953885, 0.174495, 0.337437, 0.646541, 1.26464", \
            "0.0833736, 0.0949719, 0.124006, 0.194243, 0.346229, 0.64752, 1.26495", \
            "0.151496, 0.164188, 0.194055, 0.261829, 0.401806, 0.680531, 1.27117", \
            "0.259203, 0.276931, 0.31559, 0.394499, 0.535543, 0.797969, 1.35144", \
            "0.420527, 0.446079, 0.500516, 0.605018, 0.77548, 1.05146, 1.57796" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0808936, 0.0982432, 0.137302, 0.224153, 0.395751, 0.716277, 1.35662", \
            "0.0877576, 0.105064, 0.144395, 0.231947, 0.404217, 0.725196, 1.36581", \
            "0.111789, 0.128224, 0.166432, 0.253261, 0.425499, 0.746718, 1.38759", \
            "0.170676, 0.190952, 0.233334, 0.317723, 0.486867, 0.806094, 1.44578", \
            "0.278994, 0.305146, 0.358771, 0.463686, 0.638188, 0.95016, 1.58304", \
            "0.466105, 0.501382, 0.572178, 0.704212, 0.921244, 1.2595, 1.87812", \
            "0.780117, 0.827399, 0.921802, 1.09471, 1.36547, 1.77809, 2.46318" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.070574, 0.0934402, 0.146536, 0.267641, 0.509713, 0.963524, 1.87109", \
            "0.0705729, 0.0934724, 0.146648, 0.267675, 0.509737, 0.963539, 1.87109", \
            "0.0755055, 0.0961684, 0.146767, 0.268015, 0.509773, 0.963563, 1.87113", \
            "0.104631, 0.12529, 0.168832, 0.276643, 0.510241, 0.964146, 1.87141", \
            "0.154233, 0.17946, 0.232571, 0.337457, 0.545484, 0.9702, 1.87207", \
            "0.235172, 0.268569, 0.333904, 0.458994, 0.674971, 1.05678, 1.89669", \
            "0.357965, 0.404282, 0.492191, 0.647321, 0.898469, 1.30909, 2.07077" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0493879, 0.0613529, 0.0880212, 0.147566, 0.265701, 0.486727, 0.92852", \
            "0.0520952, 0.0642844, 0.0912922, 0.151113, 0.269472, 0.490635, 0.932504", \
            "0.0533201, 0.0684569, 0.0991716, 0.159567, 0.277711, 0.49879, 0.94062", \
            "0.0466688, 0.067128, 0.106588, 0.179085, 0.301867, 0.521557, 0.962466", \
            "0.0130117, 0.0411792, 0.0957802, 0.192693, 0.34283, 0.578093, 1.01609", \
            "-0.0787812, -0.0409158, 0.0329875, 0.164827, 0.363961, 0.652838, 1.13071", \
            "-0.279944, -0.230241, -0.132462, 0.0426979, 0.307911, 0.685364, 1.26685" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0386988, 0.0540258, 0.0900406, 0.172488, 0.33736, 0.646431, 1.26456", \
            "0.0415373, 0.0553805, 0.090335, 0.172575, 0.337376, 0.646459, 1.26458", \
            "0.0571435, 0.0698982, 0.0991023, 0.175645, 0.33748, 0.646524, 1.26464", \
            "0.0907089, 0.103847, 0.134262, 0.203613, 0.351193, 0.647947, 1.26484", \
            "0.155333, 0.172141, 0.207361, 0.27904, 0.4201, 0.689925, 1.27348", \
            "0.256939, 0.281292, 0.330043, 0.420329, 0.569746, 0.830696, 1.36225", \
            "0.411866, 0.446979, 0.516368, 0.640046, 0.827419, 1.11159, 1.64064" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0543608, 0.0730693, 0.113914, 0.202247, 0.374596, 0.695457, 1.33596", \
            "0.0629166, 0.0806541, 0.120956, 0.20992, 0.383265, 0.704846, 1.3458", \
            "0.0866021, 0.104768, 0.143145, 0.230738, 0.404089, 0.726161, 1.36761", \
            "0.133982, 0.158236, 0.206006, 0.294421, 0.464377, 0.784598, 1.42517", \
            "0.222263, 0.255621, 0.318345, 0.431984, 0.613716, 0.927214, 1.56131", \
            "0.3739, 0.420191, 0.505962, 0.654241, 0.88402, 1.23252, 1.8531", \
            "0.628601, 0.691485, 0.807647, 1.00596, 1.30058, 1.73135, 2.43128" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.044125, 0.0667717, 0.119679, 0.240656, 0.482638, 0.93638, 1.84387", \
            "0.0440638, 0.0667734, 0.119768, 0.240681, 0.482667, 0.936393, 1.84387", \
            "0.0540664, 0.0728086, 0.12105, 0.240858, 0.48282, 0.936466, 1.84389", \
            "0.0807888, 0.103219, 0.147871, 0.251828, 0.483684, 0.936833, 1.84405", \
            "0.128147, 0.155794, 0.210591, 0.318425, 0.522726, 0.942494, 1.84506", \
            "0.203793, 0.242292, 0.31303, 0.44059, 0.659528, 1.03519, 1.87142", \
            "0.318832, 0.372285, 0.469646, 0.633664, 0.886991, 1.29534, 2.05438" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0357504, 0.0475469, 0.0741628, 0.13372, 0.251873, 0.472911, 0.91471", \
            "0.0418711, 0.0531397, 0.0795462, 0.139146, 0.257371, 0.478453, 0.920287", \
            "0.0467951, 0.0630101, 0.0941613, 0.153405, 0.271081, 0.491901, 0.933572", \
            "0.0451099, 0.0680716, 0.111342, 0.188194, 0.309946, 0.528878, 0.9692", \
            "0.0201855, 0.0526068, 0.113456, 0.219542, 0.380356, 0.617508, 1.05409", \
            "-0.054316, -0.00992696, 0.0734271, 0.218336, 0.434926, 0.745801, 1.23356", \
            "-0.220826, -0.161884, -0.0509055, 0.142097, 0.430329, 0.83875, 1.46409" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0378246, 0.0536089, 0.0899446, 0.17249, 0.337358, 0.646431, 1.26456", \
            "0.0408595, 0.0547937, 0.0897612, 0.172545, 0.337402, 0.646448, 1.26457", \
            "0.054779, 0.071155, 0.0998649, 0.174799, 0.337593, 0.646589, 1.2646", \
            "0.0825762, 0.10058, 0.137035, 0.208718, 0.35229, 0.647343, 1.26498", \
            "0.138582, 0.163423, 0.20906, 0.291941, 0.435306, 0.692666, 1.27164", \
            "0.229952, 0.266245, 0.330707, 0.438134, 0.601667, 0.87447, 1.38898", \
            "0.373401, 0.425562, 0.51777, 0.666584, 0.879246, 1.18789, 1.72149" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0655984, 0.0645848, 0.0663991, 0.0667443, 0.0671197, 0.0674179, 0.0664624", \
            "0.0646555, 0.0647999, 0.0651069, 0.0654173, 0.0657241, 0.0660436, 0.0664421", \
            "0.0659512, 0.0657789, 0.0655781, 0.0654856, 0.0654853, 0.0655485, 0.0656341", \
            "0.074692, 0.0738593, 0.0723875, 0.0704603, 0.0685207, 0.0672822, 0.0664478", \
            "0.0995512, 0.0979736, 0.0948821, 0.0897306, 0.0833753, 0.0773462, 0.0727791", \
            "0.15382, 0.151519, 0.146751, 0.138046, 0.125677, 0.111212, 0.0960341", \
            "0.259068, 0.256145, 0.249914, 0.237743, 0.218722, 0.193826, 0.162552" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00171679, -0.00150199, -0.000908634, -0.000635034, -0.000449525, -0.000339768, -0.00039688", \
            "-0.00264929, -0.00216349, -0.00159973, -0.00106406, -0.000749978, -0.000584732, -0.00048272", \
            "-0.00202443, -0.00185502, -0.00153946, -0.00105561, -0.000755692, -0.000586963, -0.000494237", \
            "0.00557092, 0.00491604, 0.00398177, 0.00298779, 0.00228547, 0.00142549, 0.000730182", \
            "0.0300691, 0.028224, 0.0250583, 0.0206483, 0.0160326, 0.0122768, 0.00831237", \
            "0.0850321, 0.0820703, 0.0764356, 0.067297, 0.056096, 0.0445857, 0.0337415", \
            "0.191196, 0.187375, 0.179674, 0.165865, 0.14647, 0.123611, 0.0981626" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0506184, 0.0499324, 0.0524334, 0.0532476, 0.0538769, 0.0542721, 0.0533134", \
            "0.0490663, 0.0495955, 0.0505668, 0.0516106, 0.0524473, 0.0530645, 0.0536204", \
            "0.0500207, 0.0500422, 0.0502823, 0.050937, 0.0516956, 0.0523094, 0.0527455", \
            "0.0585025, 0.0577146, 0.0564027, 0.0548872, 0.0537196, 0.0532718, 0.0530845", \
            "0.0824747, 0.0808692, 0.0778141, 0.0729678, 0.0672211, 0.0620589, 0.0584522", \
            "0.134005, 0.131713, 0.127022, 0.118608, 0.107044, 0.0937058, 0.0799246", \
            "0.233053, 0.230167, 0.224107, 0.21248, 0.194528, 0.171452, 0.142593" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00192525, -0.00270057, -0.000827994, -0.000477352, -0.000254702, -0.000133443, -0.000117099", \
            "-0.00281688, -0.00230247, -0.00154267, -0.000918782, -0.000537419, -0.000333778, -0.000210716", \
            "-0.00147315, -0.00138693, -0.00113158, -0.000697578, -0.000427708, -0.000272367, -0.000188221", \
            "0.00709226, 0.0062136, 0.00496491, 0.00360508, 0.00266436, 0.00172542, 0.00100413", \
            "0.0313257, 0.0292987, 0.0257842, 0.0208766, 0.0158706, 0.0118131, 0.0078529", \
            "0.0831904, 0.0802032, 0.074478, 0.0650941, 0.053559, 0.0418612, 0.0310176", \
            "0.18258, 0.178775, 0.171132, 0.157411, 0.138032, 0.115121, 0.0899276" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0312659, 0.0312377, 0.035201, 0.0369539, 0.0380518, 0.0386307, 0.0377162", \
            "0.0306044, 0.0315085, 0.0332111, 0.0351626, 0.0366553, 0.0376324, 0.0383734", \
            "0.0323984, 0.0324789, 0.0329855, 0.0342233, 0.0356504, 0.0367586, 0.0375045", \
            "0.0413239, 0.0404118, 0.0390672, 0.0377968, 0.0370982, 0.0372301, 0.0375403", \
            "0.0651387, 0.0632003, 0.0598618, 0.0550771, 0.0496816, 0.045174, 0.0422265", \
            "0.115518, 0.112687, 0.107305, 0.0985971, 0.0875193, 0.0750057, 0.0623236", \
            "0.211808, 0.20821, 0.201056, 0.188284, 0.170359, 0.148655, 0.121792" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00181992, -0.00143769, -0.000944525, -0.000526553, -0.000293185, -0.000174444, -0.000144528", \
            "-0.00192292, -0.00160788, -0.00108978, -0.000673862, -0.000421908, -0.000285844, -0.000200462", \
            "0.000405613, 0.000187541, 1.81342e-05, -5.65731e-06, -3.29122e-05, -5.61719e-05, -8.21513e-05", \
            "0.00977532, 0.00862157, 0.00690808, 0.00500203, 0.00351051, 0.00222172, 0.00126856", \
            "0.0338283, 0.0316893, 0.0279202, 0.0225385, 0.0169755, 0.0124434, 0.00811369", \
            "0.0843011, 0.0812859, 0.0755271, 0.0659965, 0.0540982, 0.0419641, 0.030659", \
            "0.180667, 0.17687, 0.169314, 0.155757, 0.136448, 0.113386, 0.0878758" \
          );
        }
      }
    }
  }
  cell (yq_hv_tiehi_1) {
    area : 7.2576;
    cell_leakage_power : -9.66025e-06;
    pin (L_HI) {
      direction : output;
      function : "1";
      max_capacitance : 0.12;
    }
  }
  cell (yq_hv_tielo_1) {
    area : 7.2576;
    cell_leakage_power : -6.26126e-06;
    pin (L_LO) {
      direction : output;
      function : "0";
      max_capacitance : 0.12;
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
