library (datasheet_clock_arcs) {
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
  /* the CLK arcs take the linear tables of handinv in datasheet_cases */
  cell (clock_combinational) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
    }
  }
  /* CLK rising makes Y fall, CLK falling makes Y rise */
  cell (clock_edges) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
      }
    }
  }
  cell (clock_edges_reversed) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : negative_unate;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
    }
  }
  /* CLK rising makes Y rise, as handbuf's A */
  cell (clock_edges_positive) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : positive_unate;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
    }
  }
  cell (edge_both) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
      }
    }
  }
  cell (edge_twice) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
    }
  }
  cell (edge_sense) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : positive_unate;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
      }
    }
  }
  cell (edge_and_combinational) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_sense : negative_unate;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (grid_3x3) {
          values ("0.041, 0.073, 0.105", "0.061, 0.093, 0.125", "0.086, 0.118, 0.15");
        }
        rise_transition (grid_3x3) {
          values ("0.0425, 0.0825, 0.1225", "0.0525, 0.0925, 0.1325", "0.065, 0.105, 0.145");
        }
      }
    }
  }
  cell (edge_alone) {
    area : 1;
    cell_leakage_power : 1;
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
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (grid_3x3) {
          values ("0.026, 0.05, 0.074", "0.042, 0.066, 0.09", "0.062, 0.086, 0.11");
        }
        fall_transition (grid_3x3) {
          values ("0.028, 0.06, 0.092", "0.036, 0.068, 0.1", "0.046, 0.078, 0.11");
        }
      }
    }
  }
}
