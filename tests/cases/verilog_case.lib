library (verilog_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.09");
    index_2 ("0.002, 0.018");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.09");
    index_2 ("0.01, 0.09");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.09");
  }
  cell (nand_case) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.010, 0.050", "0.030, 0.070");
        }
        cell_fall (delay_template) {
          values ("0.020, 0.060", "0.040, 0.080");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.011, 0.051", "0.031, 0.071");
        }
        cell_fall (delay_template) {
          values ("0.021, 0.061", "0.041, 0.081");
        }
      }
    }
  }
  cell (buf_case) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.012, 0.052", "0.032, 0.072");
        }
        cell_fall (delay_template) {
          values ("0.022, 0.062", "0.042, 0.082");
        }
      }
    }
  }
  cell (fill_case) {
    area : 1;
  }
  cell (tie_case) {
    area : 3;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (flop_case) {
    area : 6;
    pin (D) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ("0.010, 0.030", "0.050, 0.070");
        }
        fall_constraint (constraint_template) {
          values ("0.020, 0.040", "0.060, 0.080");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ("0.005, 0.015", "0.025, 0.035");
        }
        fall_constraint (constraint_template) {
          values ("-0.040, -0.030", "-0.020, -0.010");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.100, 0.200");
        }
        fall_constraint (pulse_template) {
          values ("0.080, 0.160");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("0.100, 0.140", "0.120, 0.160");
        }
        cell_fall (delay_template) {
          values ("0.200, 0.240", "0.220, 0.260");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
  }
  cell (flop2_case) {
    area : 10;
    pin (D0) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
        fall_constraint (constraint_template) {
          values ("0.011, 0.011", "0.011, 0.011");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ("0.012, 0.012", "0.012, 0.012");
        }
        fall_constraint (constraint_template) {
          values ("0.013, 0.013", "0.013, 0.013");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ("0.020, 0.020", "0.020, 0.020");
        }
        fall_constraint (constraint_template) {
          values ("0.021, 0.021", "0.021, 0.021");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ("0.022, 0.022", "0.022, 0.022");
        }
        fall_constraint (constraint_template) {
          values ("0.023, 0.023", "0.023, 0.023");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.100, 0.200");
        }
        fall_constraint (pulse_template) {
          values ("0.080, 0.160");
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("0.100, 0.100", "0.100, 0.100");
        }
        cell_fall (delay_template) {
          values ("0.200, 0.200", "0.200, 0.200");
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQN1";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("0.300, 0.300", "0.300, 0.300");
        }
        cell_fall (delay_template) {
          values ("0.400, 0.400", "0.400, 0.400");
        }
      }
    }
    ff (IQ0, IQN0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CK";
      next_state : "D1";
    }
  }
}
