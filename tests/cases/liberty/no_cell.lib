/* a cut-down library in the form of the kit's sg13g2 files */
library (small_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.2");
    index_2 ("0.001, 0.02, 0.04");
  }
  cell (small_inv_2) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.021, 0.081, 0.141", \
            "0.041, 0.121, 0.181", \
            "0.051, 0.161, 0.221" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.013, 0.101, 0.163", \
            "0.029, 0.110, 0.168", \
            "0.040, 0.129, 0.183" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.011, 0.041, 0.071", \
            "0.021, 0.061, 0.091", \
            "0.026, 0.081, 0.111" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.010, 0.075, 0.122", \
            "0.025, 0.089, 0.131", \
            "0.036, 0.109, 0.150" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }
  cell (small_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.030, 0.090, 0.150", \
            "0.050, 0.130, 0.190", \
            "0.060, 0.170, 0.230" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.020, 0.060, 0.100", \
            "0.030, 0.080, 0.120", \
            "0.040, 0.100, 0.140" \
          );
        }
      }
    }
  }
}
