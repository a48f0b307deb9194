/* Test case of tests/test_kitcheck.py, kit side. Written for the test, not taken from the kit. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 80;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 50;
      when : "B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.05, 0.3", \
            "0.04, 0.08, 0.35", \
            "0.1, 0.15, 0.5" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.01, 0.06, 0.4", \
            "0.05, 0.09, 0.45", \
            "0.2, 0.25, 0.6" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.05, 0.25", \
            "0.04, 0.5, 0.35", \
            "0.1, 0.15, 0.5" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.01, 0.25, 0.4", \
            "0.05, 0.09, 0.5", \
            "0.2, 0.25, 0.6" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.05, 0.3", \
            "0.04, 0.08, 0.35", \
            "0.1, 0.15, 0.5" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.01, 0.06, 0.4", \
            "0.05, 0.09, 0.45", \
            "0.2, 0.25, 0.6" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.05, 0.25", \
            "0.04, 0.5, 0.35", \
            "0.1, 0.15, 0.5" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.01, 0.25, 0.4", \
            "0.05, 0.09, 0.5", \
            "0.2, 0.25, 0.6" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.0026, 0.0033);
      fall_capacitance : 0.0029;
      fall_capacitance_range (0.0025, 0.003);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
  }
}
