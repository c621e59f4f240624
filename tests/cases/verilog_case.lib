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
}
