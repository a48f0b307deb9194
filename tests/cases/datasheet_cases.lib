library (datasheet_cases) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (grid_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1");
    index_2 ("0.004, 0.012, 0.02");
  }
  lu_table_template (transposed_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.004, 0.012, 0.02");
    index_2 ("0.01, 0.05, 0.1");
  }
  /* linear tables, so that bilinear interpolation is exact */
  cell (handinv) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (handinv_swapped) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
      }
    }
  }
  cell (handbuf) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (bumpy) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 7, 8", \
            "5, 6, 20" \
          );
        }
      }
    }
  }
  cell (own_index) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          index_2 ("0.01, 0.1, 0.6");
          values ( \
            "1, 2, 4", \
            "3, 7, 8", \
            "5, 6, 20" \
          );
        }
      }
    }
  }
  cell (flat_index) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          index_1 ("0.01, 0.05, 0.05");
          values ( \
            "1, 2, 4", \
            "3, 7, 8", \
            "5, 6, 20" \
          );
        }
      }
    }
  }
  cell (oscillating) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.1, 0.1, 0.1", \
            "0.06, 0.06, 0.06", \
            "0.01, 0.01, 0.01" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.1, 0.1, 0.1", \
            "0.06, 0.06, 0.06", \
            "0.01, 0.01, 0.01" \
          );
        }
      }
    }
  }
  cell (garbled) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 0.0x7, 8", \
            "5, 6, 20" \
          );
        }
      }
    }
  }
  cell (short_row) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 7", \
            "5, 6, 20" \
          );
        }
      }
    }
  }
  cell (two_rows) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 7, 8" \
          );
        }
      }
    }
  }
  cell (transposed) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (transposed_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 7, 8", \
            "5, 6, 20" \
          );
        }
      }
    }
  }
  cell (non_unate) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (handopl) {
    area : 1;
    cell_leakage_power : 1;
    leakage_power () {
      value : 10;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 50;
      when : "!A&CLK";
    }
    leakage_power () {
      value : 30;
      when : "A&!CLK";
    }
    leakage_power () {
      value : 70;
      when : "A&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (handopl_reversed) {
    area : 1;
    cell_leakage_power : 1;
    leakage_power () {
      value : 50;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 10;
      when : "!A&CLK";
    }
    leakage_power () {
      value : 70;
      when : "A&!CLK";
    }
    leakage_power () {
      value : 30;
      when : "A&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (three_states) {
    area : 1;
    cell_leakage_power : 1;
    leakage_power () {
      value : 10;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 50;
      when : "!A&CLK";
    }
    leakage_power () {
      value : 70;
      when : "A&CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (or_state) {
    area : 1;
    cell_leakage_power : 1;
    leakage_power () {
      value : 10;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 50;
      when : "A|CLK";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
  cell (no_clock_state) {
    area : 1;
    cell_leakage_power : 1;
    leakage_power () {
      value : 10;
      when : "!A";
    }
    leakage_power () {
      value : 50;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ( \
            "0.041, 0.073, 0.105", \
            "0.061, 0.093, 0.125", \
            "0.086, 0.118, 0.15" \
          );
        }
        cell_fall (grid_3x3) {
          values ( \
            "0.026, 0.05, 0.074", \
            "0.042, 0.066, 0.09", \
            "0.062, 0.086, 0.11" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.0425, 0.0825, 0.1225", \
            "0.0525, 0.0925, 0.1325", \
            "0.065, 0.105, 0.145" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.028, 0.06, 0.092", \
            "0.036, 0.068, 0.1", \
            "0.046, 0.078, 0.11" \
          );
        }
      }
    }
  }
}
