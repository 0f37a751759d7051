/* Library B of the diff tests (tests/report.test), written by hand; its numbers are made up. */
library (report_b) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2");
  }
  cell (INV) {
    pin (A) {
      direction : input;
      capacitance : 0.55;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("101, 102", "103, 130");
        }
        cell_fall (delay_2x2) {
          values ("99, 98", "97, 96");
        }
        rise_transition (delay_2x2) {
          values ("100.4, 100.5", "100.6, 100.7");
        }
        fall_transition (delay_2x2) {
          values ("5, 110", "100, 100");
        }
      }
    }
  }
  cell (NAND2) {
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        when : "(B)";
        cell_rise (delay_2x2) {
          values ("100, 100", "100, 105");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          values ("100, 100", "100, 100");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          values ("100.25, 100.25", "100.25, 100.25");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (delay_2x2) {
          values ("100, 100", "100, 100");
        }
      }
    }
  }
  cell (ONLY_B) {
    pin (A) {
      direction : input;
      capacitance : 1;
    }
  }
}
