/* Two-by-two tables for the comparison tests, unequal at every corner */
library (comparison_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (load_first_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.1, 0.3");
  }
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.1, 0.3", "0.2, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.12, 0.28", "0.25, 0.5");
        }
      }
    }
  }
  cell (load_first_buf) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (load_first_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.3");
          values ("0.1, 0.2", "0.3, 0.6");
        }
        cell_fall (load_first_2x2) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.3");
          values ("0.12, 0.25", "0.28, 0.5");
        }
      }
    }
  }
}
