/* A small library the reader tests garble one line at a time. Its numbers are made up. */
library (cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  define (drive_class, cell, string);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2, 4");
  }
  cell (INVx1) {
    area : 0.04374;
    leakage_power () {
      when : "A";
      value : 1.5;
    }
    leakage_power () {
      when : "!A";
      value : 2.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.50;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          values ( \
            "10.1, 12.2, 15.3", \
            "11.4, 13.5, 16.6" \
          );
        }
        cell_fall (delay_template_2x3) {
          values ("9.1, 11.2, 14.3", "10.4, 12.5, 15.6");
        }
      }
    }
  }
}
