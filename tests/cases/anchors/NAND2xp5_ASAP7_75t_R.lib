/* NAND2xp5 R for tests/anchors.test: A's arc when B and its default group, and B's arc when A
   alone; the tables on the template's index. Written for the tests; the numbers are made up. */
library (anchors_nand2_r) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
"10, 11, 12, 13, 14, 15, 16", \
"20, 21, 22, 23, 24, 25, 26", \
"30, 31, 32, 33, 34, 35, 36", \
"40, 41, 42, 43, 44, 45, 46", \
"50, 51, 52, 53, 54, 55, 56", \
"60, 61, 62, 63, 64, 65, 66", \
"70, 71, 72, 73, 74, 75, 76" \
          );
        }
      }
    }
  }
}
