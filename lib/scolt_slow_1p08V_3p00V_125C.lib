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
    cell_leakage_power : 317.41;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 151.016;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 483.803;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00333261;
      rise_capacitance : 0.00333257;
      fall_capacitance : 0.00333265;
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
            "0.0243395, 0.0334436, 0.0509179, 0.0851866, 0.148897, 0.27614, 0.530514", \
            "0.0326099, 0.0416763, 0.0593198, 0.0938503, 0.157756, 0.285121, 0.539585", \
            "0.0488412, 0.0594857, 0.0769461, 0.111497, 0.175625, 0.30317, 0.557744", \
            "0.0696905, 0.0870144, 0.111817, 0.147622, 0.211711, 0.33938, 0.594106", \
            "0.0941591, 0.120677, 0.158972, 0.211553, 0.280237, 0.407813, 0.662595", \
            "0.124264, 0.163423, 0.221383, 0.302235, 0.405074, 0.545491, 0.800093", \
            "0.160017, 0.215588, 0.300185, 0.421862, 0.579659, 0.791727, 1.07599" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0189215, 0.0311056, 0.0555481, 0.104225, 0.195159, 0.37718, 0.741413", \
            "0.019089, 0.0311131, 0.0554363, 0.104197, 0.195149, 0.377187, 0.741432", \
            "0.0275134, 0.0358157, 0.0565363, 0.104104, 0.195158, 0.377186, 0.741426", \
            "0.046103, 0.0557225, 0.0709875, 0.109314, 0.195132, 0.377194, 0.741427", \
            "0.072592, 0.0874935, 0.108774, 0.14005, 0.20868, 0.377425, 0.741433", \
            "0.112746, 0.136295, 0.169513, 0.214463, 0.273916, 0.407964, 0.742307", \
            "0.175067, 0.210526, 0.262272, 0.33277, 0.420652, 0.542061, 0.806904" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0206615, 0.0276324, 0.0410436, 0.0674354, 0.116583, 0.21478, 0.411147", \
            "0.0292796, 0.0363066, 0.0498912, 0.0764078, 0.125692, 0.223978, 0.42038", \
            "0.0447064, 0.0541125, 0.0681051, 0.0947294, 0.144061, 0.242418, 0.438857", \
            "0.0646504, 0.0799579, 0.101825, 0.131879, 0.181234, 0.279644, 0.476181", \
            "0.0888065, 0.112454, 0.146459, 0.192901, 0.251866, 0.350083, 0.546566", \
            "0.119453, 0.154945, 0.206969, 0.278976, 0.36998, 0.491582, 0.687648", \
            "0.156695, 0.208148, 0.285391, 0.395044, 0.535735, 0.723479, 0.970738" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.013701, 0.0225156, 0.0401549, 0.0754033, 0.141248, 0.272825, 0.536251", \
            "0.0143025, 0.0225169, 0.0401473, 0.0754315, 0.141197, 0.272864, 0.536246", \
            "0.0232809, 0.0285314, 0.0422786, 0.0753866, 0.14122, 0.27282, 0.536231", \
            "0.0400002, 0.0477248, 0.0591763, 0.0834693, 0.142047, 0.272859, 0.536252", \
            "0.0652181, 0.0773831, 0.0943869, 0.11801, 0.160981, 0.275393, 0.536258", \
            "0.104855, 0.124424, 0.151343, 0.187063, 0.232844, 0.31675, 0.542521", \
            "0.16744, 0.198193, 0.241637, 0.298852, 0.368757, 0.462656, 0.628568" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00350704, 0.00358925, 0.00364912, 0.00369368, 0.0037185, 0.00373204, 0.00373832", \
            "0.00335149, 0.00343777, 0.00353185, 0.00361742, 0.00367265, 0.00370574, 0.00372357", \
            "0.00327911, 0.00333193, 0.0034099, 0.00351337, 0.00360071, 0.00366189, 0.00369841", \
            "0.00329998, 0.00331427, 0.00334252, 0.00341443, 0.00350677, 0.00359204, 0.00365276", \
            "0.00344183, 0.00341346, 0.00339964, 0.00340008, 0.00345003, 0.00352664, 0.00360297", \
            "0.00384443, 0.00375261, 0.00365693, 0.00357867, 0.00352384, 0.00352556, 0.00357231", \
            "0.00481288, 0.00462153, 0.00439237, 0.00414979, 0.00393682, 0.00376692, 0.00367532" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000204232, -0.000130529, -7.96132e-05, -4.96573e-05, -3.43137e-05, -2.58421e-05, -2.14043e-05", \
            "-0.000362488, -0.000267456, -0.000175047, -0.000106199, -6.63337e-05, -4.28362e-05, -3.02e-05", \
            "-0.00045448, -0.000385466, -0.000288439, -0.00019047, -0.000119494, -7.30317e-05, -4.63153e-05", \
            "-0.000446853, -0.000423112, -0.000368397, -0.000281099, -0.000192325, -0.000120388, -7.343e-05", \
            "-0.000299133, -0.000324871, -0.000333625, -0.000307787, -0.000247017, -0.000171391, -0.000108345", \
            "0.00012421, 3.42562e-05, -6.34908e-05, -0.000145034, -0.000182177, -0.00016877, -0.000125698", \
            "0.00113158, 0.000947656, 0.000717185, 0.000467099, 0.000246461, 8.01419e-05, -6.21948e-06" \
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
