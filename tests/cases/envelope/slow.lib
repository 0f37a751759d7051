/* A small two-cell library for tests/envelope.test: the slow corner, 3 x 3 tables whose four
   corners all differ. Written for the tests, not by udlibtk. */
library (envelope_slow) {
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("1, 4, 16");
  }
  cell (INV) {
    area : 0.04;
    pin (A) {
      direction : input;
      capacitance : 0.50;
      rise_capacitance : 0.50;
      fall_capacitance : 0.48;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("10, 20, 50", "14, 25, 57", "30, 44, 80");
        }
        rise_transition (delay_3x3) {
          values ("8, 20, 70", "12, 24, 74", "40, 52, 98");
        }
        cell_fall (delay_3x3) {
          values ("9, 18, 45", "13, 22, 51", "27, 40, 72");
        }
        fall_transition (delay_3x3) {
          values ("7, 17, 60", "11, 21, 64", "35, 45, 85");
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
          values ("20, 30, 60", "24, 35, 67", "40, 54, 90");
        }
        rise_transition (delay_3x3) {
          values ("8, 20, 70", "12, 24, 74", "40, 52, 98");
        }
        cell_fall (delay_3x3) {
          values ("19, 28, 55", "23, 32, 61", "37, 50, 82");
        }
        fall_transition (delay_3x3) {
          values ("7, 17, 60", "11, 21, 64", "35, 45, 85");
        }
      }
    }
  }
}
