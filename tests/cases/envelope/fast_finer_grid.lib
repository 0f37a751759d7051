/* A small two-cell library for tests/envelope.test: the fast corner on a finer grid (index_1 5, 10, 20, 40, 80): at 40 ps
   its cell_rise lies above what the slow grid's points give there. Written for the tests, not by udlibtk. */
library (envelope_fast_finer_grid) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80");
    index_2 ("1, 4, 16");
  }
  cell (INV) {
    area : 0.04;
    pin (A) {
      direction : input;
      capacitance : 0.55;
      rise_capacitance : 0.55;
      fall_capacitance : 0.45;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("9, 15, 40", "10, 16.5, 42.5", "13, 18, 45", "25, 30, 60", "29, 33, 79");
        }
        rise_transition (delay_3x3) {
          values ("8, 20, 70", "10, 22, 72", "12, 24, 74", "21.3333, 33.3333, 82", "40, 52, 98");
        }
        cell_fall (delay_3x3) {
          values ("6, 12, 35", "7.5, 14, 37.5", "9, 16, 40", "12.6667, 20.6667, 51.1667", "20, 30, 73.5");
        }
        fall_transition (delay_3x3) {
          values ("7, 17, 60", "9, 19, 62", "11, 21, 64", "19, 29, 71", "35, 45, 85");
        }
      }
    }
  }
  cell (BUF) {
    area : 0.06;
    pin (A) {
      direction : input;
      capacitance : 0.40;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("20, 30, 60", "22, 32.5, 63.5", "24, 35, 67", "29.3333, 41.3333, 74.6667", "40, 54, 90");
        }
        rise_transition (delay_3x3) {
          values ("8, 20, 70", "10, 22, 72", "12, 24, 74", "21.3333, 33.3333, 82", "40, 52, 98");
        }
        cell_fall (delay_3x3) {
          values ("19, 28, 55", "21, 30, 58", "23, 32, 61", "27.6667, 38, 68", "37, 50, 82");
        }
        fall_transition (delay_3x3) {
          values ("7, 17, 60", "9, 19, 62", "11, 21, 64", "19, 29, 71", "35, 45, 85");
        }
      }
    }
  }
}
