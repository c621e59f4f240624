library (probe_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.03");
  }
  cell (probe_x1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ("0.0121, 0.0122", "0.0123, 0.0124");
        }
        fall_power (energy_template) {
          values ("-0.00131, -0.00132", "-0.00144, -0.00134");
        }
      }
    }
  }
  cell (shift_x1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ("-0.00051, -0.00052", "-0.00053, -0.00054");
        }
        fall_power (energy_template) {
          values ("0.0191, 0.0192", "0.0193, 0.0194");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          values ("0.131, 0.132", "0.133, 0.134");
        }
        fall_power (energy_template) {
          values ("0.171, 0.172", "0.173, 0.174");
        }
      }
    }
  }
}
