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
    area : 6.6528;
    cell_leakage_power : 26.4387;
    leakage_power () {
      value : 13.554;
      when : "!A";
    }
    leakage_power () {
      value : 39.3234;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.00208438;
      rise_capacitance : 0.00208407;
      rise_capacitance_range (0.00207597, 0.00209284);
      fall_capacitance : 0.00208469;
      fall_capacitance_range (0.00208104, 0.00209257);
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
            "0.0591711, 0.0917045, 0.164699, 0.329051, 0.656485, 1.26989, 2.49643", \
            "0.0672631, 0.0996126, 0.173007, 0.337897, 0.66568, 1.27926, 2.5059", \
            "0.0898397, 0.122305, 0.194867, 0.359595, 0.687536, 1.3013, 2.52805", \
            "0.128718, 0.174451, 0.257058, 0.419661, 0.746113, 1.35918, 2.58561", \
            "0.192937, 0.254881, 0.366408, 0.560202, 0.883663, 1.49262, 2.71631", \
            "0.291775, 0.376184, 0.524802, 0.778561, 1.16588, 1.77151, 2.98663", \
            "0.442786, 0.555649, 0.753331, 1.0835, 1.57891, 2.30149, 3.5126" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0556317, 0.0994728, 0.20179, 0.435708, 0.903575, 1.78084, 3.53535", \
            "0.0555471, 0.0994987, 0.20183, 0.435721, 0.903588, 1.78084, 3.53536", \
            "0.0677923, 0.104222, 0.201833, 0.435796, 0.903668, 1.78088, 3.53539", \
            "0.100445, 0.141067, 0.222445, 0.437691, 0.904086, 1.78092, 3.53552", \
            "0.154455, 0.204429, 0.301877, 0.491014, 0.913188, 1.78129, 3.53559", \
            "0.243032, 0.309178, 0.428134, 0.64908, 1.02775, 1.81063, 3.53747", \
            "0.379874, 0.470282, 0.625879, 0.891541, 1.32506, 2.03382, 3.59736" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0447524, 0.0672011, 0.117862, 0.232139, 0.459906, 0.886636, 1.73993", \
            "0.0524789, 0.0748847, 0.125743, 0.240277, 0.468208, 0.895021, 1.74836", \
            "0.0680879, 0.0950509, 0.145711, 0.259984, 0.487844, 0.914668, 1.76801", \
            "0.0851677, 0.125283, 0.195236, 0.313804, 0.540289, 0.966247, 1.8191", \
            "0.0967753, 0.154145, 0.254304, 0.420207, 0.662699, 1.08504, 1.93516", \
            "0.0895616, 0.169076, 0.307752, 0.536801, 0.869744, 1.33271, 2.17567", \
            "0.0424073, 0.149319, 0.336144, 0.64441, 1.09082, 1.71224, 2.64188" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0355935, 0.0645617, 0.132168, 0.286798, 0.596094, 1.17605, 2.33595", \
            "0.0364389, 0.0645588, 0.132265, 0.28684, 0.596101, 1.17606, 2.33596", \
            "0.0527814, 0.0742733, 0.134105, 0.287123, 0.596228, 1.17612, 2.33597", \
            "0.0875671, 0.116931, 0.169864, 0.298611, 0.596712, 1.17644, 2.3362", \
            "0.147217, 0.189163, 0.261669, 0.386389, 0.635137, 1.18013, 2.33671", \
            "0.242077, 0.303231, 0.404421, 0.56947, 0.819886, 1.2776, 2.34952", \
            "0.388583, 0.476321, 0.619549, 0.84286, 1.16467, 1.63277, 2.54615" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.0144366, 0.0140632, 0.01548, 0.0156964, 0.0158267, 0.0159014, 0.0155254", \
            "0.014034, 0.0144183, 0.014884, 0.0152131, 0.0154097, 0.0155457, 0.0156689", \
            "0.014455, 0.0144872, 0.0146909, 0.0149843, 0.0152, 0.0153236, 0.0153955", \
            "0.017107, 0.0165476, 0.0159568, 0.0156082, 0.0153663, 0.0153415, 0.0153382", \
            "0.0244964, 0.0231779, 0.0213717, 0.0193922, 0.0177587, 0.0165861, 0.0159666", \
            "0.0406406, 0.0384677, 0.0350616, 0.0306877, 0.0262342, 0.0224637, 0.0191646", \
            "0.0720386, 0.0690332, 0.063845, 0.0562639, 0.0476878, 0.0391317, 0.0310456" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "-0.00325197, -0.00293234, -0.00265425, -0.00248755, -0.00239944, -0.00235669, -0.00234607", \
            "-0.00356847, -0.00323542, -0.00285027, -0.00260691, -0.00248183, -0.00242257, -0.00238711", \
            "-0.00317168, -0.00308436, -0.00287725, -0.00263685, -0.002504, -0.00243338, -0.00239428", \
            "-0.000461761, -0.000952601, -0.00145507, -0.00180328, -0.00199029, -0.00214052, -0.00223764", \
            "0.00718174, 0.00600647, 0.00428987, 0.00238171, 0.000837857, -0.000199323, -0.00108556", \
            "0.0236514, 0.0218389, 0.0187656, 0.0144846, 0.0101319, 0.00643861, 0.00354818", \
            "0.0553875, 0.0530016, 0.048632, 0.041658, 0.0331827, 0.0246923, 0.016733" \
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
      capacitance : 0.000720993;
      rise_capacitance : 0.000720993;
      rise_capacitance_range (0.000392066, 0.00116446);
      fall_capacitance : 0.000720993;
      fall_capacitance_range (0.000392066, 0.00116446);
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
