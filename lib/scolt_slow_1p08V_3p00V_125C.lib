library (scolt_slow_1p08V_3p00V_125C) {
  comment : "written by scolt/characterise.py from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.12");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.12");
  }
  cell (inv_x1) {
    area : 15.7248;
    cell_footprint : "inv";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 317.415;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 151.024;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 483.805;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00326276;
      rise_capacitance : 0.00326293;
      fall_capacitance : 0.00326259;
      max_transition : 1.2;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0242247, 0.0333001, 0.0507414, 0.0849904, 0.148687, 0.275935, 0.530316", \
            "0.0325044, 0.041562, 0.0591837, 0.0936833, 0.157571, 0.284929, 0.53938", \
            "0.04874, 0.0593804, 0.076814, 0.111366, 0.175451, 0.302973, 0.557541", \
            "0.0696274, 0.0869399, 0.111704, 0.147523, 0.211568, 0.339203, 0.593918", \
            "0.0941582, 0.120625, 0.158877, 0.211411, 0.280096, 0.407654, 0.662414", \
            "0.124405, 0.163439, 0.221324, 0.302149, 0.404954, 0.545356, 0.799935", \
            "0.16027, 0.215718, 0.300207, 0.421827, 0.579573, 0.791606, 1.07586" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.019029, 0.0312537, 0.0556463, 0.104306, 0.195224, 0.377279, 0.74154", \
            "0.0192007, 0.0312349, 0.0556483, 0.104351, 0.195255, 0.377267, 0.74153", \
            "0.027634, 0.0359575, 0.0566953, 0.104287, 0.195237, 0.377289, 0.74152", \
            "0.0462311, 0.0559761, 0.0711614, 0.109462, 0.195252, 0.377295, 0.741532", \
            "0.0727848, 0.087633, 0.108948, 0.140062, 0.20881, 0.377568, 0.741539", \
            "0.11305, 0.136368, 0.169642, 0.2146, 0.274028, 0.40809, 0.74242", \
            "0.175409, 0.210831, 0.262534, 0.332942, 0.420781, 0.542204, 0.807059" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0205583, 0.0274973, 0.0408874, 0.0672834, 0.116427, 0.21462, 0.410987", \
            "0.0291988, 0.0361965, 0.0497608, 0.0762987, 0.125536, 0.223823, 0.420223", \
            "0.0446279, 0.0540079, 0.0679898, 0.0945854, 0.143935, 0.242264, 0.438704", \
            "0.0645915, 0.0798938, 0.101715, 0.131787, 0.181101, 0.279507, 0.476032", \
            "0.0888493, 0.112429, 0.146391, 0.192806, 0.251758, 0.349953, 0.546426", \
            "0.119575, 0.154994, 0.206951, 0.278905, 0.369881, 0.491475, 0.68752", \
            "0.156961, 0.208309, 0.28545, 0.39503, 0.535676, 0.723383, 0.970627" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0137707, 0.022577, 0.0402125, 0.0754591, 0.141317, 0.2729, 0.536321", \
            "0.0144028, 0.0225639, 0.0402162, 0.0754869, 0.141287, 0.272933, 0.53632", \
            "0.0233654, 0.0285774, 0.0424132, 0.0755014, 0.141323, 0.272912, 0.536307", \
            "0.0400812, 0.0478749, 0.0592671, 0.0836652, 0.142152, 0.272934, 0.536324", \
            "0.0654362, 0.077538, 0.0945219, 0.118139, 0.161099, 0.275483, 0.536329", \
            "0.105076, 0.124575, 0.15151, 0.187206, 0.232976, 0.316866, 0.542612", \
            "0.167733, 0.198433, 0.241829, 0.299015, 0.368898, 0.462789, 0.628687" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00346486, 0.00354149, 0.00359998, 0.00364202, 0.00366612, 0.0036791, 0.0036854", \
            "0.00331356, 0.00339586, 0.00348672, 0.00356844, 0.00362189, 0.00365388, 0.00367104", \
            "0.00324357, 0.00329383, 0.00336825, 0.00346772, 0.00355226, 0.00361127, 0.00364641", \
            "0.00326464, 0.00327828, 0.00330494, 0.00337288, 0.00346169, 0.00354357, 0.00360226", \
            "0.00340675, 0.00337852, 0.00336226, 0.00335939, 0.00340825, 0.00348189, 0.00355471", \
            "0.00380958, 0.00371743, 0.00362015, 0.00354182, 0.00348507, 0.00348383, 0.00352712", \
            "0.00477755, 0.00458616, 0.00435702, 0.00411391, 0.00389993, 0.00372809, 0.00363359" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000163222, -9.36977e-05, -4.52406e-05, -1.65738e-05, -1.78315e-06, 6.40151e-06, 1.06985e-05", \
            "-0.000316371, -0.000225607, -0.000137158, -7.10642e-05, -3.27445e-05, -1.0031e-05, 2.18767e-06", \
            "-0.00040592, -0.000339729, -0.000246286, -0.000152191, -8.39473e-05, -3.91759e-05, -1.3377e-05", \
            "-0.00039683, -0.000374643, -0.000322536, -0.000238915, -0.000153874, -8.46591e-05, -3.94333e-05", \
            "-0.000248656, -0.000275316, -0.000285533, -0.000262303, -0.000204994, -0.000132918, -7.26099e-05", \
            "0.000174252, 8.40997e-05, -1.42932e-05, -9.71516e-05, -0.000136723, -0.000126756, -8.72386e-05", \
            "0.00118105, 0.000997423, 0.000766912, 0.000516304, 0.000294321, 0.000125593, 3.57824e-05" \
          );
        }
      }
    }
  }
  cell (tap_x1) {
    area : 10.4832;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0;
  }
}
