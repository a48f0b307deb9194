/* Test case of tests/test_kitcheck.py, our side: each value is the kit side's value times one plus the error that the test names. Written for the test, not taken from the kit. */
library (ovtri_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (ovtri_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    leakage_power () {
      value : 110;
      when : "!A&!B";
    }
    leakage_power () {
      value : 55;
      when : "!A&B";
    }
    leakage_power () {
      value : 76;
      when : "A&!B";
    }
    leakage_power () {
      value : 45;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      rise_capacitance : 0.00315;
      fall_capacitance : 0.00305;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0019;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ovtri_delay_3x3) {
          values ( \
            "0.0182, 0.052505, 0.31503", \
            "0.0404, 0.084008, 0.371", \
            "0.102, 0.162, 0.52505" \
          );
        }
        rise_transition (ovtri_delay_3x3) {
          values ( \
            "0.0108, 0.057006, 0.38004", \
            "0.0495, 0.085509, 0.4635", \
            "0.188, 0.2275, 0.57006" \
          );
        }
        cell_fall (ovtri_delay_3x3) {
          values ( \
            "0.018998, 0.0515, 0.28125", \
            "0.037996, 0.4375, 0.332465", \
            "0.094, 0.142485, 0.5" \
          );
        }
        fall_transition (ovtri_delay_3x3) {
          values ( \
            "0.01, 0.21875, 0.404", \
            "0.0495, 0.0918, 0.5625", \
            "0.196, 0.25, 0.6" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ovtri_delay_3x3) {
          values ( \
            "0.02, 0.05, 0.3", \
            "0.04, 0.08, 0.35", \
            "0.1, 0.15, 0.5" \
          );
        }
        rise_transition (ovtri_delay_3x3) {
          values ( \
            "0.01, 0.06, 0.4", \
            "0.05, 0.09, 0.45", \
            "0.2, 0.25, 0.6" \
          );
        }
        cell_fall (ovtri_delay_3x3) {
          values ( \
            "0.02, 0.05, 0.25", \
            "0.04, 0.5, 0.35", \
            "0.1, 0.15, 0.5" \
          );
        }
        fall_transition (ovtri_delay_3x3) {
          values ( \
            "0.01, 0.25, 0.4", \
            "0.05, 0.09, 0.5", \
            "0.2, 0.25, 0.6" \
          );
        }
      }
    }
  }
}
