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
