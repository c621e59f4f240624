library (kit_typ_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2");
  }
  power_lut_template (energy_template) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("2, 12");
    index_2 ("40, 80");
  }
  cell (kit_inv) {
    area : 5.4432;
    cell_leakage_power : 0.063;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("30, 70", "50, 110");
        }
        rise_transition (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("20, 40", "40, 60");
        }
        cell_fall (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("10, 50", "30, 50");
        }
        fall_transition (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("10, 20", "30, 40");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ("2, 3", "4, 5");
        }
        fall_power (energy_template) {
          values ("1, 2", "1, 2");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 2.8;
    }
  }
  cell (kit_tiehi) {
    area : 5.4432;
    cell_leakage_power : 0.02;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (kit_tielo) {
    area : 5.4432;
    cell_leakage_power : 0.03;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (kit_dff) {
    area : 52.6176;
    cell_leakage_power : 0.5;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : "input";
      capacitance : 1.5;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 1.8;
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 2.5;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("200, 300", "240, 340");
        }
        cell_fall (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("150, 250", "190, 290");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template) {
          index_1 ("40, 80");
          index_2 ("2, 12");
          values ("1, 1", "1, 1");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
  }
}
