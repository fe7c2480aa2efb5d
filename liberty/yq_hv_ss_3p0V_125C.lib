/* written by char/characterise.py on the extracted netlists; do not edit */
library (yq_hv_ss_3p0V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (yq_hv_ss_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : yq_hv_ss_3p0V_125C;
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
    cell_leakage_power : 29.3766;
    leakage_power () {
      value : 13.554;
      when : "!A";
    }
    leakage_power () {
      value : 45.1992;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.0022596;
      rise_capacitance : 0.00225856;
      rise_capacitance_range (0.00224787, 0.00226797);
      fall_capacitance : 0.00226063;
      fall_capacitance_range (0.00225803, 0.00227081);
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
            "0.0528113, 0.0797284, 0.140158, 0.276219, 0.547269, 1.05503, 2.07033", \
            "0.061255, 0.0880069, 0.148728, 0.28521, 0.556535, 1.06444, 2.07982", \
            "0.0821121, 0.110866, 0.170875, 0.307104, 0.578546, 1.08655, 2.10201", \
            "0.115914, 0.156889, 0.231253, 0.36725, 0.63725, 1.14459, 2.15966", \
            "0.16849, 0.225064, 0.326186, 0.500732, 0.774216, 1.27806, 2.29032", \
            "0.244249, 0.321992, 0.458969, 0.690096, 1.03951, 1.55464, 2.55944", \
            "0.35284, 0.457104, 0.640544, 0.945849, 1.39741, 2.04972, 3.08125" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0488981, 0.0852333, 0.170001, 0.363827, 0.751499, 1.47839, 2.93217", \
            "0.0488167, 0.0852499, 0.170031, 0.363863, 0.751513, 1.4784, 2.93218", \
            "0.0634961, 0.0922651, 0.170274, 0.364039, 0.751562, 1.47841, 2.93219", \
            "0.0954819, 0.130416, 0.197246, 0.369057, 0.752004, 1.47869, 2.93227", \
            "0.150263, 0.194114, 0.277939, 0.434903, 0.772104, 1.48035, 2.93321", \
            "0.238954, 0.298927, 0.404796, 0.595793, 0.90992, 1.53342, 2.93432", \
            "0.37574, 0.45903, 0.601442, 0.838146, 1.21328, 1.79971, 3.0461" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0471967, 0.0698381, 0.120726, 0.235162, 0.463011, 0.88978, 1.74309", \
            "0.0546624, 0.0772339, 0.128342, 0.243142, 0.471222, 0.898118, 1.7515", \
            "0.0714295, 0.0976454, 0.1482, 0.262698, 0.490751, 0.917704, 1.77112", \
            "0.0926322, 0.131037, 0.199201, 0.316838, 0.543375, 0.969341, 1.82223", \
            "0.11436, 0.168745, 0.265012, 0.426948, 0.667206, 1.08908, 1.9389", \
            "0.128223, 0.203345, 0.335665, 0.556651, 0.882181, 1.34048, 2.18192", \
            "0.121224, 0.222128, 0.399915, 0.695327, 1.12712, 1.73514, 2.65531" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0372553, 0.0662276, 0.133827, 0.288459, 0.597754, 1.1777, 2.33761", \
            "0.0377313, 0.0662005, 0.133913, 0.2885, 0.597779, 1.17771, 2.33761", \
            "0.0532312, 0.0749572, 0.135388, 0.288777, 0.597908, 1.17777, 2.33765", \
            "0.0873017, 0.11637, 0.169473, 0.299403, 0.598192, 1.17803, 2.33785", \
            "0.145285, 0.186403, 0.258637, 0.38384, 0.635378, 1.1817, 2.33849", \
            "0.237339, 0.296582, 0.396319, 0.561328, 0.813299, 1.27501, 2.35057", \
            "0.37927, 0.463557, 0.603383, 0.824622, 1.14683, 1.61859, 2.54078" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0161004, 0.0154525, 0.0172422, 0.0174758, 0.0176251, 0.0177132, 0.0171928", \
            "0.0157176, 0.0160899, 0.0165552, 0.0168881, 0.0170981, 0.017254, 0.0174129", \
            "0.0162268, 0.0162368, 0.0164084, 0.016672, 0.0168704, 0.0169857, 0.0170515", \
            "0.0192141, 0.0185948, 0.0179191, 0.0174836, 0.0171295, 0.0170484, 0.0170122", \
            "0.0274997, 0.0260699, 0.0240678, 0.0218567, 0.0199673, 0.0185741, 0.0178105", \
            "0.045518, 0.0432269, 0.0395172, 0.034656, 0.0296845, 0.0254007, 0.0215485", \
            "0.0804725, 0.0773549, 0.0718505, 0.0635414, 0.0539878, 0.0444507, 0.0353077" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00374334, -0.00338066, -0.00299798, -0.0027803, -0.00266563, -0.00260997, -0.00259481", \
            "-0.00414194, -0.00376048, -0.00328632, -0.00295864, -0.00278305, -0.00269588, -0.00264282", \
            "-0.00369154, -0.00360216, -0.00335635, -0.00303376, -0.00283904, -0.00272969, -0.00266757", \
            "-0.000612002, -0.00113606, -0.00170333, -0.00209293, -0.00227432, -0.00241402, -0.00250129", \
            "0.0079588, 0.00675731, 0.00492796, 0.00279649, 0.00103136, -0.000148062, -0.0011571", \
            "0.0263234, 0.0245052, 0.0213415, 0.0167571, 0.011897, 0.00766441, 0.00431916", \
            "0.0616355, 0.0592631, 0.0548474, 0.0476123, 0.0384857, 0.028998, 0.0198694" \
          );
        }
      }
    }
  }
  cell (yq_hv_buf_1) {
    area : 12.096;
    cell_leakage_power : 58.7532;
    leakage_power () {
      value : 58.7532;
      when : "!A";
    }
    leakage_power () {
      value : 58.7532;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00258165;
      rise_capacitance : 0.00258012;
      rise_capacitance_range (0.00250846, 0.00263969);
      fall_capacitance : 0.00258318;
      fall_capacitance_range (0.00248933, 0.00262338);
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
            "0.132336, 0.161163, 0.222908, 0.359564, 0.630834, 1.13869, 2.15403", \
            "0.139177, 0.167949, 0.229677, 0.366383, 0.637688, 1.14554, 2.16089", \
            "0.158842, 0.187309, 0.248991, 0.385826, 0.657265, 1.1652, 2.18058", \
            "0.197029, 0.226314, 0.288539, 0.42568, 0.697917, 1.20581, 2.22116", \
            "0.243063, 0.274638, 0.338026, 0.475721, 0.74864, 1.25949, 2.27402", \
            "0.290102, 0.325641, 0.393501, 0.533699, 0.807864, 1.31894, 2.33295", \
            "0.325976, 0.366586, 0.442169, 0.58917, 0.870865, 1.38727, 2.40998" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0556047, 0.0896168, 0.172297, 0.365326, 0.752943, 1.47983, 2.93364", \
            "0.0556324, 0.0896682, 0.172342, 0.365364, 0.752969, 1.47985, 2.93362", \
            "0.0559828, 0.0898999, 0.172472, 0.365515, 0.753024, 1.47988, 2.93365", \
            "0.0616201, 0.0943086, 0.174468, 0.365983, 0.753256, 1.48025, 2.93382", \
            "0.0716979, 0.103056, 0.180117, 0.368978, 0.755345, 1.48208, 2.9346", \
            "0.0867314, 0.119044, 0.19325, 0.377173, 0.759367, 1.48366, 2.93506", \
            "0.108051, 0.142245, 0.216751, 0.397406, 0.777363, 1.49596, 2.94098" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.143027, 0.16942, 0.223341, 0.338953, 0.567124, 0.994028, 1.84741", \
            "0.150589, 0.176932, 0.230833, 0.346455, 0.574647, 1.00156, 1.85495", \
            "0.172616, 0.198785, 0.252732, 0.368449, 0.596751, 1.02373, 1.87715", \
            "0.221281, 0.248447, 0.3032, 0.419296, 0.647836, 1.07458, 1.92799", \
            "0.294433, 0.323368, 0.379486, 0.49686, 0.727032, 1.15557, 2.00833", \
            "0.399703, 0.432559, 0.493279, 0.613273, 0.844046, 1.27421, 2.13219", \
            "0.545556, 0.583657, 0.652569, 0.780516, 1.01891, 1.45403, 2.31347" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0489051, 0.075875, 0.139944, 0.29155, 0.599937, 1.17982, 2.33972", \
            "0.0489529, 0.0759854, 0.140076, 0.291591, 0.599943, 1.17983, 2.33972", \
            "0.04926, 0.0761981, 0.140357, 0.291708, 0.600035, 1.17987, 2.33976", \
            "0.054988, 0.0812768, 0.143144, 0.29281, 0.600388, 1.17999, 2.33993", \
            "0.0643987, 0.0898167, 0.14967, 0.297674, 0.603746, 1.18108, 2.34086", \
            "0.0806813, 0.107, 0.164648, 0.306146, 0.608288, 1.18558, 2.34714", \
            "0.103941, 0.132963, 0.191526, 0.330033, 0.628787, 1.19852, 2.34975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.010657, 0.00961809, 0.0122005, 0.0133431, 0.016006, 0.0221395, 0.0123399", \
            "0.010047, 0.0104184, 0.0107879, 0.0110191, 0.0109702, 0.0105304, 0.0090064", \
            "0.0101491, 0.0104128, 0.0108096, 0.0110896, 0.0112523, 0.0113385, 0.0113722", \
            "0.0131466, 0.01318, 0.0133767, 0.0137253, 0.0143002, 0.0144081, 0.0144672", \
            "0.0222258, 0.0219714, 0.0218321, 0.0219016, 0.0217897, 0.0208897, 0.0208872", \
            "0.0419901, 0.0413744, 0.0407684, 0.0403704, 0.0403222, 0.0395329, 0.0394132", \
            "0.0800023, 0.07888, 0.0776634, 0.0765793, 0.0759771, 0.0761627, 0.0787254" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0355825, 0.0347076, 0.0368129, 0.0375514, 0.0392633, 0.0430951, 0.0370978", \
            "0.0349349, 0.0352502, 0.0356457, 0.0361825, 0.0365571, 0.036966, 0.0379225", \
            "0.0349357, 0.0351662, 0.0355586, 0.0358915, 0.0360606, 0.0361755, 0.0362161", \
            "0.0377608, 0.0377674, 0.0379612, 0.0383667, 0.0389412, 0.0390164, 0.0390602", \
            "0.0463491, 0.0460722, 0.0459126, 0.0460274, 0.0462739, 0.0455478, 0.0457222", \
            "0.0656049, 0.0649676, 0.0643169, 0.0639114, 0.0638348, 0.0634336, 0.0657291", \
            "0.103165, 0.102088, 0.100799, 0.0996303, 0.0988959, 0.0984548, 0.0999231" \
          );
        }
      }
    }
  }
  cell (yq_hv_nand2_1) {
    area : 14.5152;
    cell_leakage_power : 31.4707;
    leakage_power () {
      value : 4.52316;
      when : "!A&!B";
    }
    leakage_power () {
      value : 17.5149;
      when : "!A&B";
    }
    leakage_power () {
      value : 14.2058;
      when : "A&!B";
    }
    leakage_power () {
      value : 89.6391;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00292136;
      rise_capacitance : 0.00292061;
      rise_capacitance_range (0.00291091, 0.00293693);
      fall_capacitance : 0.00292211;
      fall_capacitance_range (0.00290991, 0.00293699);
    }
    pin (B) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00280601;
      rise_capacitance : 0.00280924;
      rise_capacitance_range (0.00279913, 0.00284047);
      fall_capacitance : 0.00280278;
      fall_capacitance_range (0.00278927, 0.00281334);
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
            "0.0643357, 0.0929534, 0.155184, 0.292428, 0.564029, 1.07204, 2.08747", \
            "0.0715316, 0.0996125, 0.16234, 0.30069, 0.573091, 1.08155, 2.09722", \
            "0.0943002, 0.121424, 0.182901, 0.321202, 0.594211, 1.10322, 2.11925", \
            "0.135461, 0.173451, 0.244616, 0.380435, 0.651981, 1.16049, 2.17643", \
            "0.206174, 0.257604, 0.352026, 0.519652, 0.790463, 1.29473, 2.30755", \
            "0.318882, 0.389377, 0.51588, 0.733192, 1.06957, 1.57849, 2.58098", \
            "0.495983, 0.591032, 0.760515, 1.04538, 1.47181, 2.10055, 3.11808" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0545033, 0.0907969, 0.175563, 0.369379, 0.757045, 1.48393, 2.93771", \
            "0.0544758, 0.0908343, 0.175596, 0.369388, 0.757053, 1.48394, 2.93772", \
            "0.0639916, 0.0946764, 0.175677, 0.369501, 0.757131, 1.48395, 2.93774", \
            "0.0952986, 0.129663, 0.197374, 0.37292, 0.757589, 1.48431, 2.93791", \
            "0.146553, 0.188832, 0.272199, 0.430955, 0.773934, 1.48531, 2.9387", \
            "0.229643, 0.286521, 0.389347, 0.579565, 0.898721, 1.53396, 2.93914", \
            "0.355652, 0.434302, 0.571476, 0.80317, 1.1782, 1.7763, 3.0386" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0499121, 0.0702622, 0.115872, 0.218194, 0.421746, 0.802916, 1.56501", \
            "0.0561437, 0.0764753, 0.122317, 0.224996, 0.428777, 0.810079, 1.57225", \
            "0.0693922, 0.0938873, 0.139795, 0.242211, 0.445935, 0.82725, 1.58944", \
            "0.0827516, 0.11767, 0.181024, 0.290403, 0.492769, 0.87296, 1.63458", \
            "0.0880724, 0.137347, 0.226106, 0.377088, 0.603335, 0.979894, 1.73845", \
            "0.0693177, 0.137258, 0.259157, 0.464671, 0.768886, 1.20355, 1.95611", \
            "0.00128011, 0.0923832, 0.255948, 0.530851, 0.934206, 1.50331, 2.37565" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0430279, 0.069531, 0.131225, 0.272184, 0.554063, 1.08256, 2.13956", \
            "0.0435375, 0.0695694, 0.131304, 0.272192, 0.55409, 1.08258, 2.13957", \
            "0.0600308, 0.0795486, 0.133877, 0.272513, 0.554235, 1.08264, 2.13958", \
            "0.0897554, 0.117382, 0.170726, 0.287275, 0.555174, 1.0829, 2.13978", \
            "0.146889, 0.183915, 0.251006, 0.3749, 0.602533, 1.091, 2.14098", \
            "0.239082, 0.292188, 0.383328, 0.536132, 0.78241, 1.20424, 2.16962", \
            "0.381023, 0.456993, 0.585153, 0.78918, 1.08901, 1.5464, 2.38952" \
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
            "0.0854722, 0.112192, 0.172756, 0.309073, 0.580316, 1.08819, 2.10355", \
            "0.0928421, 0.119776, 0.180737, 0.317532, 0.589079, 1.09712, 2.11258", \
            "0.115884, 0.142151, 0.202611, 0.339242, 0.610853, 1.11903, 2.13457", \
            "0.169867, 0.202378, 0.266152, 0.400436, 0.670175, 1.17735, 2.19238", \
            "0.260532, 0.302884, 0.387082, 0.544544, 0.811439, 1.31346, 2.32483", \
            "0.409493, 0.46555, 0.574441, 0.774768, 1.09794, 1.60083, 2.60088", \
            "0.649881, 0.723907, 0.866345, 1.12156, 1.52332, 2.13446, 3.1429" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0796554, 0.116148, 0.201079, 0.395007, 0.782769, 1.50976, 2.96365", \
            "0.0796498, 0.116193, 0.201156, 0.395029, 0.782781, 1.50976, 2.96366", \
            "0.0845527, 0.117871, 0.20123, 0.395252, 0.782845, 1.5098, 2.96368", \
            "0.117129, 0.14788, 0.218565, 0.397755, 0.783397, 1.51002, 2.9637", \
            "0.170542, 0.210587, 0.29147, 0.450947, 0.798113, 1.51087, 2.96426", \
            "0.256959, 0.308517, 0.407421, 0.596121, 0.916873, 1.55763, 2.96664", \
            "0.389464, 0.459373, 0.587136, 0.813377, 1.1884, 1.7906, 3.06325" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0589997, 0.0792361, 0.124638, 0.226814, 0.430291, 0.811425, 1.5735", \
            "0.063535, 0.0839976, 0.129932, 0.232596, 0.436346, 0.817626, 1.57978", \
            "0.0713156, 0.0945095, 0.141007, 0.243854, 0.447755, 0.829156, 1.59139", \
            "0.0766067, 0.107537, 0.165764, 0.274892, 0.478006, 0.858828, 1.62057", \
            "0.0673844, 0.110467, 0.1894, 0.327299, 0.550019, 0.929509, 1.68818", \
            "0.0223947, 0.0812023, 0.188874, 0.372731, 0.650564, 1.07342, 1.83211", \
            "-0.0942644, -0.015739, 0.128574, 0.3741, 0.736573, 1.25676, 2.10412" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.043079, 0.0695448, 0.131232, 0.272184, 0.554063, 1.08256, 2.13956", \
            "0.0434872, 0.0696098, 0.131282, 0.272208, 0.554087, 1.08258, 2.13957", \
            "0.0557771, 0.0770413, 0.133741, 0.27254, 0.554241, 1.08265, 2.13959", \
            "0.0884904, 0.110931, 0.162304, 0.284829, 0.555905, 1.08294, 2.1397", \
            "0.151059, 0.178179, 0.234327, 0.353378, 0.593681, 1.0935, 2.14094", \
            "0.249295, 0.287317, 0.360136, 0.494858, 0.734141, 1.18017, 2.16592", \
            "0.397187, 0.451265, 0.552287, 0.726204, 0.997991, 1.45058, 2.33932" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0208915, 0.0207413, 0.0229949, 0.0235483, 0.0238527, 0.0240167, 0.0235406", \
            "0.0201334, 0.0208866, 0.0219277, 0.0227756, 0.0232846, 0.0235943, 0.0238307", \
            "0.0204511, 0.0206969, 0.0213011, 0.0221454, 0.0228017, 0.0231956, 0.0234264", \
            "0.0237662, 0.0232832, 0.0227925, 0.0226863, 0.0227635, 0.0230393, 0.0232581", \
            "0.0333062, 0.032042, 0.0301476, 0.0279231, 0.0260408, 0.0247598, 0.0241373", \
            "0.0540383, 0.0520046, 0.048533, 0.043636, 0.0382408, 0.0334016, 0.0290708", \
            "0.0941207, 0.0913888, 0.086354, 0.0783187, 0.0683878, 0.0577166, 0.0469483" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00440322, -0.00410607, -0.00360169, -0.00336433, -0.00323441, -0.00317155, -0.00315207", \
            "-0.00486092, -0.00444741, -0.00393164, -0.00356379, -0.00336352, -0.00326314, -0.00320337", \
            "-0.00435805, -0.0042401, -0.00396694, -0.0036219, -0.00341055, -0.00329268, -0.00322589", \
            "-0.000897693, -0.00142285, -0.00201135, -0.00244873, -0.00267739, -0.00287022, -0.00299681", \
            "0.00883001, 0.00757286, 0.00562149, 0.00329532, 0.00130387, -7.27503e-05, -0.00130073", \
            "0.0297513, 0.0278291, 0.0244295, 0.019428, 0.01404, 0.00925048, 0.00537269", \
            "0.0700286, 0.0675118, 0.0627666, 0.0548847, 0.0448231, 0.0342361, 0.0238811" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0293321, 0.0285566, 0.0300683, 0.0302536, 0.0304135, 0.0305309, 0.0300559", \
            "0.0286541, 0.0289078, 0.0292731, 0.0295675, 0.0297824, 0.0299573, 0.0301425", \
            "0.0288559, 0.0288971, 0.0290473, 0.0292894, 0.0294952, 0.0296355, 0.0297317", \
            "0.0320523, 0.0315692, 0.0309221, 0.0303904, 0.0299365, 0.0297936, 0.029731", \
            "0.0417458, 0.0406222, 0.0387312, 0.0362567, 0.0339011, 0.0320731, 0.0309903", \
            "0.0632082, 0.0614665, 0.0581976, 0.0530953, 0.0471511, 0.0416311, 0.0365888", \
            "0.104986, 0.102691, 0.0981554, 0.0902247, 0.0795608, 0.0677718, 0.055797" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.0042158, -0.00346195, -0.00349298, -0.00331573, -0.00321193, -0.00315925, -0.0031535", \
            "-0.00490043, -0.00440772, -0.00394315, -0.00356146, -0.00336311, -0.00326581, -0.00320767", \
            "-0.00485854, -0.00460136, -0.00417862, -0.00372753, -0.00346857, -0.00332634, -0.00324665", \
            "-0.00186792, -0.00221019, -0.0025512, -0.00274982, -0.00282589, -0.00294864, -0.00303801", \
            "0.00789221, 0.00672602, 0.00496581, 0.0029197, 0.0011642, -4.13271e-05, -0.00123757", \
            "0.0296387, 0.0277158, 0.0243395, 0.0194613, 0.0142775, 0.00966564, 0.00590321", \
            "0.0717374, 0.069175, 0.0643335, 0.0563478, 0.0462763, 0.0357748, 0.025492" \
          );
        }
      }
    }
  }
  cell (yq_hv_nand3_1) {
    area : 16.9344;
    cell_leakage_power : 27.5423;
    leakage_power () {
      value : 3.80661;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 6.14709;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 6.3627;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 19.4267;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 6.33024;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 19.4951;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 23.9313;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 134.838;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00332254;
      rise_capacitance : 0.00332958;
      rise_capacitance_range (0.00332023, 0.00337903);
      fall_capacitance : 0.00331549;
      fall_capacitance_range (0.00329075, 0.00333115);
    }
    pin (B) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00370491;
      rise_capacitance : 0.00371002;
      rise_capacitance_range (0.00369447, 0.00374887);
      fall_capacitance : 0.0036998;
      fall_capacitance_range (0.00367557, 0.0037259);
    }
    pin (C) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00365526;
      rise_capacitance : 0.00365512;
      rise_capacitance_range (0.00364757, 0.00367683);
      fall_capacitance : 0.0036554;
      fall_capacitance_range (0.0036329, 0.00367487);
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
            "0.146193, 0.173655, 0.235753, 0.374012, 0.646817, 1.15569, 2.17168", \
            "0.152862, 0.180529, 0.24288, 0.38146, 0.654465, 1.16346, 2.17954", \
            "0.174253, 0.201754, 0.263993, 0.402511, 0.675639, 1.18475, 2.2009", \
            "0.240546, 0.266872, 0.32731, 0.463774, 0.735054, 1.24308, 2.25855", \
            "0.365728, 0.399742, 0.471743, 0.612969, 0.878652, 1.38092, 2.39183", \
            "0.573709, 0.616204, 0.705322, 0.882144, 1.18125, 1.67479, 2.67358", \
            "0.915255, 0.969537, 1.0821, 1.29943, 1.66363, 2.23968, 3.23032" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.146262, 0.183633, 0.269568, 0.464331, 0.852606, 1.5799, 3.03404", \
            "0.146257, 0.183634, 0.269631, 0.464367, 0.852613, 1.57991, 3.03405", \
            "0.145702, 0.183537, 0.26961, 0.464527, 0.852652, 1.57993, 3.03406", \
            "0.164678, 0.197715, 0.276343, 0.464622, 0.853276, 1.58008, 3.0341", \
            "0.226169, 0.262085, 0.336168, 0.502974, 0.861885, 1.58081, 3.03496", \
            "0.31984, 0.363454, 0.454317, 0.635282, 0.961033, 1.61661, 3.03861", \
            "0.463143, 0.518553, 0.629615, 0.843351, 1.21138, 1.82212, 3.12063" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.08309, 0.101599, 0.143658, 0.238524, 0.42742, 0.781164, 1.48842", \
            "0.0876206, 0.10649, 0.148996, 0.244228, 0.433353, 0.787211, 1.49453", \
            "0.0935003, 0.113436, 0.156412, 0.252091, 0.441529, 0.795565, 1.50299", \
            "0.0929316, 0.117389, 0.167216, 0.26754, 0.45687, 0.810345, 1.5174", \
            "0.0662136, 0.100129, 0.165486, 0.285942, 0.49079, 0.844761, 1.54899", \
            "-0.0156643, 0.0303059, 0.119091, 0.276811, 0.523462, 0.912613, 1.62117", \
            "-0.198997, -0.138935, -0.021719, 0.186844, 0.503524, 0.969382, 1.7497" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0623355, 0.0870495, 0.144954, 0.27734, 0.541993, 1.03814, 2.03037", \
            "0.0625893, 0.0871847, 0.145032, 0.277372, 0.542016, 1.03815, 2.03038", \
            "0.0685179, 0.0909899, 0.146482, 0.277585, 0.542107, 1.0382, 2.03042", \
            "0.0970552, 0.117525, 0.16738, 0.287444, 0.544014, 1.03874, 2.03052", \
            "0.164604, 0.184534, 0.232239, 0.344084, 0.577214, 1.05034, 2.03195", \
            "0.282897, 0.306494, 0.359704, 0.474742, 0.69887, 1.13125, 2.06484", \
            "0.457515, 0.490526, 0.56102, 0.699827, 0.940279, 1.36406, 2.22821" \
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
            "0.125059, 0.152129, 0.213349, 0.350361, 0.622063, 1.1302, 2.1457", \
            "0.130298, 0.157821, 0.21993, 0.358075, 0.630584, 1.13918, 2.15497", \
            "0.150436, 0.177426, 0.239298, 0.377876, 0.651186, 1.16047, 2.17669", \
            "0.211779, 0.240794, 0.30078, 0.43684, 0.708739, 1.21753, 2.23373", \
            "0.319435, 0.356693, 0.434166, 0.583425, 0.849405, 1.35281, 2.36559", \
            "0.499018, 0.547515, 0.645908, 0.8342, 1.1454, 1.64368, 2.64434", \
            "0.789617, 0.853633, 0.981947, 1.21995, 1.60366, 2.19672, 3.19613" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.110538, 0.14714, 0.232177, 0.426199, 0.814026, 1.54107, 2.99502", \
            "0.110539, 0.147168, 0.232202, 0.426216, 0.814028, 1.54107, 2.99502", \
            "0.110712, 0.147152, 0.232326, 0.426391, 0.814069, 1.54109, 2.99505", \
            "0.137808, 0.168045, 0.242676, 0.426852, 0.814499, 1.54138, 2.99514", \
            "0.195444, 0.23268, 0.310113, 0.471177, 0.825215, 1.54316, 2.99597", \
            "0.285021, 0.330998, 0.424519, 0.608876, 0.932284, 1.57999, 2.99954", \
            "0.421574, 0.482482, 0.600356, 0.818792, 1.18979, 1.79587, 3.0863" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0766079, 0.0954434, 0.137746, 0.232761, 0.421724, 0.775503, 1.48277", \
            "0.0807434, 0.0998744, 0.142735, 0.238235, 0.427511, 0.781449, 1.4888", \
            "0.0882814, 0.109759, 0.153014, 0.248828, 0.438415, 0.792518, 1.5", \
            "0.0933501, 0.120937, 0.175036, 0.278497, 0.467459, 0.820989, 1.5281", \
            "0.0828505, 0.121049, 0.194039, 0.324363, 0.535583, 0.889193, 1.59376", \
            "0.0314651, 0.0831759, 0.182543, 0.357506, 0.623313, 1.02484, 1.73456", \
            "-0.102103, -0.0334942, 0.0989459, 0.332517, 0.682925, 1.18408, 1.98881" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0622052, 0.0869994, 0.144937, 0.277338, 0.541993, 1.03814, 2.03037", \
            "0.0626323, 0.0871868, 0.14497, 0.277392, 0.542015, 1.03816, 2.03038", \
            "0.0739779, 0.0947836, 0.147834, 0.277456, 0.542052, 1.03822, 2.03041", \
            "0.108729, 0.129933, 0.178497, 0.292627, 0.544211, 1.03863, 2.03056", \
            "0.177282, 0.200522, 0.251619, 0.364011, 0.587377, 1.05176, 2.03101", \
            "0.288579, 0.320006, 0.383796, 0.507674, 0.7334, 1.14984, 2.06624", \
            "0.455002, 0.499581, 0.587759, 0.746838, 1.00119, 1.42364, 2.2607" \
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
            "0.0839958, 0.113312, 0.176931, 0.315496, 0.587835, 1.09622, 2.11184", \
            "0.0906272, 0.119351, 0.183476, 0.323601, 0.597299, 1.10648, 2.12256", \
            "0.113224, 0.140275, 0.202858, 0.343002, 0.617789, 1.12799, 2.14479", \
            "0.163691, 0.19807, 0.264402, 0.401066, 0.674143, 1.18435, 2.20154", \
            "0.250742, 0.296013, 0.383482, 0.544196, 0.81348, 1.31829, 2.3324", \
            "0.394769, 0.45622, 0.571578, 0.776739, 1.10221, 1.6066, 2.60879", \
            "0.62664, 0.70949, 0.863583, 1.1302, 1.53734, 2.14841, 3.15657" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0722189, 0.108519, 0.193267, 0.387081, 0.774743, 1.50163, 2.9554", \
            "0.0722124, 0.10855, 0.193308, 0.387093, 0.774757, 1.50163, 2.95542", \
            "0.0763741, 0.109313, 0.193415, 0.387266, 0.774858, 1.50168, 2.95543", \
            "0.108373, 0.139153, 0.209105, 0.388773, 0.775198, 1.50196, 2.95556", \
            "0.160002, 0.199251, 0.28029, 0.439655, 0.787795, 1.50291, 2.95585", \
            "0.24591, 0.296443, 0.393377, 0.580911, 0.902502, 1.54587, 2.95865", \
            "0.375505, 0.444403, 0.571111, 0.794368, 1.1667, 1.76891, 3.05002" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0557033, 0.0744041, 0.116763, 0.211856, 0.400868, 0.754668, 1.46195", \
            "0.061412, 0.0800895, 0.122652, 0.218045, 0.40727, 0.761189, 1.46854", \
            "0.0748819, 0.0964717, 0.138581, 0.233692, 0.422845, 0.776748, 1.4841", \
            "0.0872733, 0.117568, 0.175037, 0.277797, 0.465509, 0.818315, 1.52495", \
            "0.0867303, 0.129488, 0.209851, 0.350556, 0.566212, 0.916598, 1.61964", \
            "0.0520843, 0.110928, 0.221343, 0.412993, 0.700671, 1.11638, 1.8184", \
            "-0.0502981, 0.0285179, 0.176414, 0.432672, 0.814525, 1.35614, 2.19325" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0614965, 0.0866695, 0.144884, 0.277339, 0.541991, 1.03814, 2.03037", \
            "0.0607309, 0.0861692, 0.144882, 0.277346, 0.542022, 1.03815, 2.03038", \
            "0.0744131, 0.0945598, 0.146842, 0.277515, 0.542131, 1.03818, 2.03043", \
            "0.103362, 0.129801, 0.182774, 0.293551, 0.542894, 1.03867, 2.03051", \
            "0.1629, 0.195317, 0.257779, 0.379047, 0.596235, 1.05226, 2.03182", \
            "0.262256, 0.307631, 0.389871, 0.533314, 0.770535, 1.17725, 2.07084", \
            "0.415303, 0.479992, 0.594936, 0.784427, 1.06736, 1.5084, 2.31297" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0523324, 0.0517511, 0.0527557, 0.0529235, 0.0531266, 0.0533048, 0.0529392", \
            "0.05147, 0.0515941, 0.0518197, 0.0520383, 0.0522478, 0.0524535, 0.0526895", \
            "0.0511989, 0.0512554, 0.0513806, 0.0515865, 0.0517941, 0.0519626, 0.0521053", \
            "0.0538708, 0.0535679, 0.0531134, 0.0526828, 0.0522517, 0.0521072, 0.0520648", \
            "0.0638292, 0.0629938, 0.0614511, 0.0592019, 0.0568259, 0.054863, 0.0536224", \
            "0.0872761, 0.0858736, 0.0830851, 0.0783474, 0.0722924, 0.0662668, 0.0605823", \
            "0.134155, 0.132226, 0.128216, 0.120761, 0.110045, 0.0973357, 0.0837636" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00033634, -0.00134409, 0.000377953, 0.000507153, 0.000648448, 0.000762772, 0.000398172", \
            "-0.000994578, -0.00065285, -0.000283217, 2.45344e-05, 0.000196066, 0.000284084, 0.000338963", \
            "-0.00151483, -0.00121048, -0.000745268, -0.000291455, 1.01064e-05, 0.000180216, 0.000276371", \
            "0.000392923, 0.000314084, 0.000285085, 0.000355788, 0.000495215, 0.000469772, 0.000438931", \
            "0.00956919, 0.00877744, 0.00753733, 0.00601256, 0.0046324, 0.00363925, 0.00247242", \
            "0.03313, 0.0314362, 0.028434, 0.024036, 0.0192182, 0.0147445, 0.0109542", \
            "0.0807682, 0.0783141, 0.0735665, 0.06565, 0.055593, 0.0448967, 0.0341" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.04103, 0.0405722, 0.042, 0.0423566, 0.0426323, 0.0428254, 0.0424144", \
            "0.0397299, 0.0401781, 0.0408651, 0.0415075, 0.0419671, 0.0422903, 0.0425646", \
            "0.0390612, 0.0393468, 0.0399009, 0.0406803, 0.041346, 0.0417901, 0.0420814", \
            "0.0415805, 0.0413478, 0.0410948, 0.0411064, 0.0412447, 0.0415758, 0.0418646", \
            "0.0513481, 0.0504994, 0.0490015, 0.0469692, 0.0450458, 0.0436638, 0.0429616", \
            "0.0739619, 0.0725295, 0.0697302, 0.0651426, 0.0594966, 0.0540923, 0.0491414", \
            "0.118535, 0.116605, 0.11264, 0.105405, 0.0952326, 0.0834137, 0.0709361" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.000417405, -0.000282639, 0.000296732, 0.000453222, 0.00056851, 0.000631236, 0.000628843", \
            "-0.00121292, -0.000748594, -0.000260324, 0.000152168, 0.000380847, 0.000496892, 0.000566253", \
            "-0.00151828, -0.00119064, -0.000690535, -0.000130916, 0.000205109, 0.000396637, 0.00050574", \
            "0.00110657, 0.000917109, 0.000754222, 0.000721934, 0.000767706, 0.00072683, 0.000687869", \
            "0.0109467, 0.00995668, 0.00840937, 0.00654801, 0.00489898, 0.00374604, 0.00257424", \
            "0.0338626, 0.0320683, 0.0288356, 0.0240568, 0.0188652, 0.0141623, 0.0102374", \
            "0.0787861, 0.0763257, 0.071552, 0.0635083, 0.0532068, 0.0423212, 0.0315107" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0259081, 0.0261261, 0.0285601, 0.0294735, 0.029982, 0.0302497, 0.0298402", \
            "0.0249837, 0.0259128, 0.0273403, 0.0286816, 0.0295456, 0.0300529, 0.0303997", \
            "0.0249989, 0.0254414, 0.0263744, 0.0277281, 0.0288787, 0.0296125, 0.0300532", \
            "0.0280997, 0.0278285, 0.0276255, 0.0279127, 0.0284805, 0.0291952, 0.0297499", \
            "0.0381287, 0.0371054, 0.0354797, 0.0334889, 0.0318358, 0.0308567, 0.0305424", \
            "0.0605777, 0.0588095, 0.0556649, 0.0509927, 0.0455787, 0.0405955, 0.0361722", \
            "0.104345, 0.10192, 0.0972781, 0.0895897, 0.0796617, 0.0685074, 0.0568863" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.000494991, -0.000307931, 0.00015002, 0.00038037, 0.000515005, 0.000581923, 0.00060309", \
            "-0.000954953, -0.000620713, -0.000163722, 0.000180806, 0.000381758, 0.000486377, 0.00054946", \
            "-0.000540171, -0.000412849, -0.000161398, 0.000156506, 0.000356969, 0.000469474, 0.000533647", \
            "0.00293897, 0.00250009, 0.00196536, 0.00151142, 0.00123774, 0.000993316, 0.00082478", \
            "0.0132618, 0.0120953, 0.0102123, 0.00786244, 0.00574783, 0.00422065, 0.00282169", \
            "0.0359083, 0.0340522, 0.0306738, 0.0255638, 0.019911, 0.0147546, 0.0104365", \
            "0.0798262, 0.077352, 0.0725681, 0.0644475, 0.0538932, 0.0426029, 0.0313483" \
          );
        }
      }
    }
  }
  cell (yq_hv_tiehi_1) {
    area : 7.2576;
    cell_leakage_power : -7.80627e-06;
    pin (L_HI) {
      direction : output;
      function : "1";
      max_capacitance : 0.12;
    }
  }
  cell (yq_hv_tielo_1) {
    area : 7.2576;
    cell_leakage_power : -3.95193e-05;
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
      capacitance : 0.000720795;
      rise_capacitance : 0.000720795;
      rise_capacitance_range (0.000391868, 0.00116426);
      fall_capacitance : 0.000720795;
      fall_capacitance_range (0.000391868, 0.00116426);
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
