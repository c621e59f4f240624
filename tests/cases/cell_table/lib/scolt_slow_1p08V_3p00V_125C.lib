library (scolt_slow_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.08");
    index_2 ("0.002, 0.012");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.08");
    index_2 ("0.002, 0.012");
  }
  cell (inv_case) {
    area : 20.9664;
    cell_leakage_power : 300;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ("0.090, 0.090", "0.090, 0.090");
        }
        rise_transition (delay_template) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
        cell_fall (delay_template) {
          values ("0.080, 0.080", "0.080, 0.080");
        }
        fall_transition (delay_template) {
          values ("0.060, 0.060", "0.060, 0.060");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
        fall_power (energy_template) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
  }
  cell (hv_case) {
    area : 20.9664;
    cell_leakage_power : 300;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ("0.090, 0.090", "0.090, 0.090");
        }
        rise_transition (delay_template) {
          values ("0.070, 0.070", "0.070, 0.070");
        }
        cell_fall (delay_template) {
          values ("0.080, 0.080", "0.080, 0.080");
        }
        fall_transition (delay_template) {
          values ("0.060, 0.060", "0.060, 0.060");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
        fall_power (energy_template) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
  }
  cell (tie_case) {
    area : 15.7248;
    cell_leakage_power : 9.5;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (flop2_case) {
    area : 172.97;
    cell_leakage_power : 300;
    ff (IQ0, IQN0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CK";
      next_state : "D1";
    }
    pin (D0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0015;
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("0.100, 0.200", "0.140, 0.240");
        }
        cell_fall (delay_template) {
          values ("0.050, 0.150", "0.090, 0.190");
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ("0.110, 0.210", "0.150, 0.250");
        }
        cell_fall (delay_template) {
          values ("0.045, 0.145", "0.085, 0.185");
        }
      }
    }
  }
}
