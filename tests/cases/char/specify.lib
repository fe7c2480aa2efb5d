library (case) {
  cell (yq_hv_inv_1) {
    area : 6.6528;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, RISE, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3");
          index_2 ("0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12");
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.02, 0.021, 0.022, 0.023, 0.024, 0.025, 0.026", \
            "0.03, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
            "0.04, 0.041, 0.042, FALL, 0.044, 0.045, 0.046", \
            "0.05, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
            "0.06, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
            "0.07, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076" \
          );
        }
      }
    }
  }
}
