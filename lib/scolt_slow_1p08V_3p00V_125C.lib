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
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.15, 1.2");
    index_2 ("0.01, 0.15, 1.2");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.15, 1.2");
  }
  cell (dff_x1) {
    area : 83.8656;
    cell_footprint : "dff";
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
    cell_leakage_power : 891.36;
    leakage_power () {
      when : "!D&!CK&!Q";
      related_pg_pin : VDD;
      value : 932.106;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      related_pg_pin : VDD;
      value : 784.889;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      related_pg_pin : VDD;
      value : 996.875;
    }
    leakage_power () {
      when : "!D&CK&Q";
      related_pg_pin : VDD;
      value : 815.683;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      related_pg_pin : VDD;
      value : 1110.7;
    }
    leakage_power () {
      when : "D&!CK&Q";
      related_pg_pin : VDD;
      value : 737.752;
    }
    leakage_power () {
      when : "D&CK&!Q";
      related_pg_pin : VDD;
      value : 1079.89;
    }
    leakage_power () {
      when : "D&CK&Q";
      related_pg_pin : VDD;
      value : 672.984;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00465386;
      rise_capacitance : 0.00465466;
      fall_capacitance : 0.00465306;
      max_transition : 1.2;
      nextstate_type : data;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.015625, -0.0796875, -0.325781", \
            "0.0265625, -0.0375, -0.31875", \
            "0.434375, 0.358594, 0.0671875" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0520833, 0, -0.144792", \
            "0.115104, 0.0625, -0.0796875", \
            "0.542969, 0.478125, 0.335938" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.09375, 0.159375, 0.470573", \
            "0.0796875, 0.1375, 0.398437", \
            "0.398177, 0.398437, 0.335938" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0, 0.053125, 0.217188", \
            "-0.0442708, 0, 0.159375", \
            "-0.108594, -0.0796875, 0" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "-0.000395439, -0.000411677, -0.000440683, -0.000456884, -0.000430022, -0.000312259, -2.45752e-05" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00452472, 0.00451211, 0.00448912, 0.0044691, 0.00448834, 0.00458169, 0.00482919" \
          );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "-0.000913798, -0.000914512, -0.000915705, -0.000915967, -0.000915934, -0.000915879, -0.000915975" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00091416, 0.000915121, 0.000915841, 0.000916072, 0.000915983, 0.000916031, 0.000916015" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00183138;
      rise_capacitance : 0.00183078;
      fall_capacitance : 0.00183198;
      max_transition : 1.2;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.235417, 0.28125, 2" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.251042, 0.3125, 2" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "0.00552907, 0.00549494, 0.00543453, 0.00533587, 0.00523899, 0.00520299, 0.00528612" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.0073801, 0.0073242, 0.00725231, 0.00717244, 0.00709967, 0.00707038, 0.0071557" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "0.00526699, 0.00523418, 0.00517697, 0.00508279, 0.00498732, 0.00496876, 0.00508452" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00706446, 0.00700796, 0.00693471, 0.00684656, 0.00674714, 0.00668244, 0.00673965" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.355279, 0.373504, 0.401989, 0.448287, 0.521754, 0.652579, 0.907902", \
            "0.364253, 0.382428, 0.410963, 0.457286, 0.530711, 0.661544, 0.916865", \
            "0.382412, 0.400583, 0.429107, 0.475411, 0.54888, 0.679706, 0.93504", \
            "0.419358, 0.43754, 0.466066, 0.512361, 0.585842, 0.716649, 0.971983", \
            "0.487045, 0.50521, 0.533735, 0.580046, 0.653528, 0.78434, 1.03967", \
            "0.597391, 0.615578, 0.644109, 0.690429, 0.763909, 0.894718, 1.15003", \
            "0.755492, 0.773682, 0.802236, 0.848569, 0.922052, 1.05284, 1.30813" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0527611, 0.0662057, 0.0911237, 0.138167, 0.22109, 0.392423, 0.750931", \
            "0.0527349, 0.0661965, 0.0911223, 0.138186, 0.221082, 0.392423, 0.750931", \
            "0.0527303, 0.0662631, 0.0911665, 0.138077, 0.221091, 0.392424, 0.750922", \
            "0.0527077, 0.0662194, 0.0911118, 0.138144, 0.221088, 0.392434, 0.750931", \
            "0.0526854, 0.0662434, 0.0911564, 0.138133, 0.221034, 0.392417, 0.750919", \
            "0.0526854, 0.0662265, 0.0911481, 0.138053, 0.221091, 0.392417, 0.750923", \
            "0.0527469, 0.0662769, 0.0911748, 0.138108, 0.221089, 0.392452, 0.750905" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.289411, 0.310355, 0.343405, 0.3948, 0.464625, 0.574997, 0.776078", \
            "0.298442, 0.319399, 0.352447, 0.403819, 0.473654, 0.584013, 0.785107", \
            "0.316729, 0.337682, 0.37072, 0.422105, 0.49195, 0.602337, 0.803404", \
            "0.353962, 0.3749, 0.407949, 0.459337, 0.529188, 0.639582, 0.840656", \
            "0.42163, 0.442618, 0.475655, 0.527034, 0.596881, 0.70728, 0.908363", \
            "0.531197, 0.552162, 0.585178, 0.636526, 0.706379, 0.816785, 1.01788", \
            "0.688961, 0.710187, 0.743412, 0.794863, 0.864779, 0.975257, 1.17644" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0632339, 0.0789183, 0.105344, 0.144008, 0.20039, 0.313748, 0.562876", \
            "0.0632295, 0.078989, 0.105345, 0.144006, 0.200455, 0.31375, 0.562867", \
            "0.0632325, 0.0789354, 0.105326, 0.14401, 0.200409, 0.313744, 0.562878", \
            "0.0633032, 0.0790431, 0.105379, 0.144044, 0.20041, 0.313757, 0.562877", \
            "0.0633856, 0.0790776, 0.105481, 0.144099, 0.200475, 0.313771, 0.562881", \
            "0.0637728, 0.0794075, 0.105613, 0.144184, 0.200544, 0.313754, 0.56288", \
            "0.0655538, 0.0810379, 0.106964, 0.145072, 0.200984, 0.314047, 0.563017" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.0121972, 0.0122037, 0.0122148, 0.0122643, 0.0123289, 0.012404, 0.0124763", \
            "0.0121623, 0.0121675, 0.0121797, 0.0122304, 0.012294, 0.0123688, 0.0124412", \
            "0.0120994, 0.0121047, 0.012116, 0.0121669, 0.0122314, 0.0123066, 0.0123789", \
            "0.0119969, 0.0120028, 0.0120147, 0.0120649, 0.0121306, 0.0122056, 0.0122776", \
            "0.0119115, 0.0119175, 0.0119292, 0.011981, 0.0120468, 0.0121217, 0.0121923", \
            "0.0119445, 0.0119521, 0.0119647, 0.0120171, 0.0120822, 0.0121559, 0.0122265", \
            "0.0121462, 0.012153, 0.0121661, 0.0122224, 0.012282, 0.0123537, 0.012423" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.011802, 0.0117991, 0.0118361, 0.0119063, 0.0119796, 0.0120378, 0.0120784", \
            "0.0117695, 0.0117663, 0.0118032, 0.0118729, 0.0119464, 0.0120049, 0.0120458", \
            "0.0117077, 0.0117043, 0.0117405, 0.0118107, 0.0118841, 0.011943, 0.0119838", \
            "0.0115947, 0.0115906, 0.0116269, 0.0116963, 0.0117701, 0.0118294, 0.0118704", \
            "0.0114736, 0.0114693, 0.0115034, 0.0115714, 0.011644, 0.0117046, 0.0117466", \
            "0.0114147, 0.0114062, 0.011435, 0.0114972, 0.0115688, 0.0116328, 0.0116794", \
            "0.0114909, 0.0114727, 0.0114895, 0.01154, 0.0116079, 0.011676, 0.011729" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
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
      power_down_function : "!VDD + VSS";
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
  cell (lsdcvs_x1) {
    area : 94.3488;
    cell_footprint : "ls_lh";
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.95, 1.32);
    output_voltage_range (3, 3.6);
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 467.159;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 151.024;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 170.852;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 483.805;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 128.638;
    }
    pin (A) {
      direction : input;
      level_shifter_data_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.013027;
      rise_capacitance : 0.013027;
      fall_capacitance : 0.0130271;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      function : "A";
      power_down_function : "!VDD + !VDDH + VSS";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.230684, 0.268329, 0.328379, 0.433477, 0.625404, 1.00337, 1.75312", \
            "0.241551, 0.279184, 0.339224, 0.444353, 0.636277, 1.01425, 1.76399", \
            "0.263191, 0.300812, 0.360858, 0.465976, 0.65791, 1.03589, 1.78562", \
            "0.307391, 0.344984, 0.404983, 0.510056, 0.701986, 1.07997, 1.82972", \
            "0.393325, 0.430837, 0.490671, 0.595565, 0.787459, 1.16549, 1.91531", \
            "0.572641, 0.609664, 0.668812, 0.772894, 0.964139, 1.34194, 2.09175", \
            "0.920622, 0.961559, 1.02398, 1.12713, 1.3159, 1.69188, 2.44069" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0727021, 0.106861, 0.168875, 0.302852, 0.567864, 1.10136, 2.17044", \
            "0.0726765, 0.106876, 0.168774, 0.302875, 0.567867, 1.10136, 2.17044", \
            "0.0727335, 0.10682, 0.168793, 0.302868, 0.567866, 1.10135, 2.17044", \
            "0.072702, 0.106761, 0.16883, 0.302845, 0.567859, 1.10134, 2.17043", \
            "0.0725327, 0.106743, 0.168846, 0.302812, 0.567819, 1.10131, 2.17042", \
            "0.0731508, 0.107414, 0.169566, 0.303172, 0.567843, 1.1013, 2.17041", \
            "0.0907371, 0.124434, 0.182043, 0.30805, 0.56829, 1.1014, 2.17045" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.17698, 1.23199, 1.3155, 1.44437, 1.63673, 1.95488, 2.52218", \
            "1.17837, 1.2334, 1.31696, 1.44586, 1.63823, 1.95639, 2.5237", \
            "1.18558, 1.24059, 1.32419, 1.45311, 1.6455, 1.96362, 2.53093", \
            "1.20873, 1.26366, 1.34722, 1.47612, 1.66848, 1.98659, 2.55391", \
            "1.25814, 1.31312, 1.39662, 1.52551, 1.71783, 2.03589, 2.60327", \
            "1.34018, 1.39516, 1.47865, 1.60754, 1.79983, 2.11789, 2.68534", \
            "1.45379, 1.50874, 1.59223, 1.72109, 1.91338, 2.23143, 2.79896" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.146579, 0.189414, 0.253802, 0.358391, 0.531781, 0.865671, 1.55849", \
            "0.146655, 0.18932, 0.253781, 0.35846, 0.531802, 0.865685, 1.5585", \
            "0.146627, 0.189426, 0.253773, 0.358462, 0.531775, 0.865693, 1.5585", \
            "0.146596, 0.189469, 0.25377, 0.358426, 0.531809, 0.865703, 1.5585", \
            "0.146552, 0.189375, 0.253757, 0.358451, 0.531787, 0.865701, 1.55849", \
            "0.146493, 0.189344, 0.253799, 0.358434, 0.531797, 0.865714, 1.55848", \
            "0.146533, 0.189414, 0.253813, 0.358408, 0.531859, 0.865737, 1.55848" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "-0.000159389, -0.000159151, -0.00015912, -0.000159168, -0.000159124, -0.000159104, -0.00015913", \
            "-0.000246531, -0.000246458, -0.00024643, -0.000246403, -0.000246369, -0.000246405, -0.000246428", \
            "-0.000348332, -0.000348336, -0.000348313, -0.000348311, -0.000348232, -0.000348227, -0.000348275", \
            "-0.000428644, -0.00042865, -0.00042869, -0.000428678, -0.000428582, -0.000428654, -0.000428541", \
            "-0.000414168, -0.000414183, -0.000414186, -0.000414198, -0.000414204, -0.000414216, -0.000414219", \
            "-0.000179383, -0.000179612, -0.00017944, -0.000179437, -0.000179489, -0.00017936, -0.000179579", \
            "0.000547977, 0.00054809, 0.000547935, 0.000547899, 0.000548079, 0.000548089, 0.000547987" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.014236, 0.0142369, 0.0142361, 0.0142364, 0.0142366, 0.0142364, 0.0142363", \
            "0.014104, 0.0141038, 0.0141038, 0.0141036, 0.0141038, 0.0141041, 0.014104", \
            "0.0139881, 0.0139884, 0.013988, 0.0139884, 0.0139886, 0.0139889, 0.0139888", \
            "0.0139391, 0.0139389, 0.0139386, 0.013939, 0.0139384, 0.0139393, 0.0139385", \
            "0.0140134, 0.014014, 0.0140142, 0.0140141, 0.0140137, 0.0140139, 0.0140138", \
            "0.0143016, 0.0143012, 0.0143011, 0.0143017, 0.0143008, 0.0143012, 0.0143018", \
            "0.015077, 0.0150768, 0.0150768, 0.0150768, 0.0150767, 0.0150768, 0.0150769" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          values ( \
            "0.0978562, 0.097023, 0.0965094, 0.0963513, 0.0964001, 0.0964924, 0.0917393", \
            "0.0978083, 0.0969752, 0.0964616, 0.0963066, 0.0963555, 0.0964471, 0.0917053", \
            "0.0977016, 0.0968626, 0.09635, 0.0961958, 0.096248, 0.0963416, 0.0916259", \
            "0.0976211, 0.0967843, 0.0962617, 0.0960996, 0.0961575, 0.0962608, 0.0916029", \
            "0.0983624, 0.0975195, 0.0969489, 0.0967284, 0.0967761, 0.0969062, 0.0923557", \
            "0.102849, 0.101848, 0.100997, 0.100449, 0.100272, 0.100319, 0.0959032", \
            "0.117103, 0.115455, 0.113788, 0.11225, 0.111161, 0.11054, 0.106064" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.132542, 0.129878, 0.126391, 0.122659, 0.119542, 0.11697, 0.115247", \
            "0.131608, 0.128945, 0.125467, 0.121738, 0.118621, 0.116046, 0.114323", \
            "0.130216, 0.12755, 0.124072, 0.120346, 0.117229, 0.114644, 0.11292", \
            "0.128474, 0.125802, 0.122318, 0.118588, 0.115462, 0.112871, 0.111146", \
            "0.127028, 0.124357, 0.12087, 0.117135, 0.114001, 0.111399, 0.109678", \
            "0.126183, 0.123511, 0.120023, 0.116287, 0.113147, 0.110539, 0.108818", \
            "0.125229, 0.122553, 0.119063, 0.115322, 0.11217, 0.109553, 0.107812" \
          );
        }
      }
    }
  }
  cell (lsup_x1) {
    area : 99.5904;
    cell_footprint : "ls_lh";
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.95, 1.32);
    output_voltage_range (3, 3.6);
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 471.468;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 151.024;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 175.16;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 483.805;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 132.946;
    }
    pin (A) {
      direction : input;
      level_shifter_data_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0138733;
      rise_capacitance : 0.0138737;
      fall_capacitance : 0.013873;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      function : "A";
      power_down_function : "!VDD + !VDDH + VSS";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.309064, 0.351956, 0.419896, 0.530896, 0.723948, 1.10244, 1.85265", \
            "0.319895, 0.362788, 0.430742, 0.541742, 0.734798, 1.11331, 1.86351", \
            "0.341146, 0.384035, 0.451963, 0.562942, 0.755999, 1.13449, 1.88469", \
            "0.384134, 0.426981, 0.494831, 0.605705, 0.798724, 1.17718, 1.92738", \
            "0.467644, 0.510398, 0.57813, 0.688817, 0.881722, 1.26016, 2.0104", \
            "0.643949, 0.686504, 0.75383, 0.86397, 1.05644, 1.43469, 2.18495", \
            "1.01296, 1.05542, 1.12184, 1.23027, 1.42042, 1.79683, 2.54612" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0894265, 0.126622, 0.190679, 0.317472, 0.57416, 1.10471, 2.17238", \
            "0.0894159, 0.126697, 0.190696, 0.31755, 0.574179, 1.10471, 2.17238", \
            "0.0894172, 0.126615, 0.190592, 0.317482, 0.57412, 1.10467, 2.17237", \
            "0.0891886, 0.126387, 0.190393, 0.317263, 0.573972, 1.10458, 2.17234", \
            "0.0889411, 0.126147, 0.190027, 0.316977, 0.573801, 1.10448, 2.17231", \
            "0.088703, 0.125893, 0.19001, 0.316974, 0.573636, 1.10435, 2.17226", \
            "0.0963449, 0.131979, 0.194221, 0.319136, 0.573987, 1.10426, 2.17224" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.26639, 1.3271, 1.42315, 1.57903, 1.80294, 2.14848, 2.73494", \
            "1.26711, 1.32782, 1.4239, 1.57984, 1.80381, 2.14934, 2.73582", \
            "1.27381, 1.33449, 1.43055, 1.58652, 1.81049, 2.15604, 2.74254", \
            "1.29659, 1.35724, 1.45327, 1.6092, 1.83319, 2.17875, 2.76527", \
            "1.34608, 1.40669, 1.50269, 1.65858, 1.88258, 2.22811, 2.81469", \
            "1.43215, 1.49277, 1.58876, 1.74465, 1.96862, 2.31414, 2.90079", \
            "1.55848, 1.61908, 1.71502, 1.8707, 2.09409, 2.43929, 3.02589" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.162386, 0.214449, 0.298508, 0.426561, 0.607377, 0.927647, 1.59822", \
            "0.162354, 0.214443, 0.29851, 0.426558, 0.607412, 0.927669, 1.59823", \
            "0.162325, 0.214438, 0.298524, 0.426617, 0.607454, 0.927701, 1.59824", \
            "0.16237, 0.214475, 0.29859, 0.426627, 0.607514, 0.927765, 1.59827", \
            "0.162316, 0.214466, 0.298628, 0.426669, 0.607558, 0.927818, 1.59828", \
            "0.162332, 0.214475, 0.298608, 0.426675, 0.607586, 0.927836, 1.59827", \
            "0.162231, 0.214398, 0.298369, 0.425941, 0.606591, 0.927176, 1.59799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "-0.000184151, -0.000184009, -0.000184077, -0.000184034, -0.000183968, -0.000183973, -0.000183969", \
            "-0.000274747, -0.000274654, -0.000274666, -0.000274528, -0.000274626, -0.000274641, -0.000274641", \
            "-0.000379976, -0.000380032, -0.000380042, -0.00037998, -0.000379958, -0.000379952, -0.000379922", \
            "-0.00046081, -0.00046083, -0.000460827, -0.000460883, -0.00046085, -0.000460848, -0.000460846", \
            "-0.000444179, -0.000444174, -0.000444181, -0.000444175, -0.000444179, -0.00044418, -0.000444179", \
            "-0.000206081, -0.00020616, -0.000206007, -0.000206249, -0.000206266, -0.000206208, -0.000206142", \
            "0.000525514, 0.000525594, 0.000525591, 0.000525589, 0.000525511, 0.000525378, 0.000525438" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0152938, 0.0152937, 0.015294, 0.0152934, 0.0152939, 0.0152936, 0.0152937", \
            "0.0151603, 0.0151599, 0.0151603, 0.0151601, 0.0151609, 0.0151604, 0.0151609", \
            "0.0150416, 0.0150417, 0.015041, 0.0150419, 0.0150411, 0.0150419, 0.0150422", \
            "0.0149871, 0.0149871, 0.0149874, 0.0149872, 0.0149869, 0.0149872, 0.0149869", \
            "0.0150584, 0.0150584, 0.0150584, 0.0150585, 0.0150585, 0.0150584, 0.0150585", \
            "0.0153441, 0.0153442, 0.015344, 0.0153441, 0.0153442, 0.015344, 0.0153442", \
            "0.0161089, 0.0161088, 0.0161088, 0.0161089, 0.0161089, 0.016109, 0.0161088" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          values ( \
            "0.119815, 0.118342, 0.117067, 0.116231, 0.115816, 0.11563, 0.110193", \
            "0.119748, 0.118276, 0.117001, 0.116164, 0.115754, 0.115567, 0.110143", \
            "0.119448, 0.117976, 0.116704, 0.115872, 0.115467, 0.115283, 0.109892", \
            "0.118822, 0.117361, 0.116096, 0.115269, 0.114874, 0.1147, 0.109376", \
            "0.118591, 0.117144, 0.11588, 0.115034, 0.114634, 0.11448, 0.10928", \
            "0.120897, 0.119437, 0.118093, 0.117096, 0.11657, 0.116376, 0.111356", \
            "0.132637, 0.130815, 0.12888, 0.12706, 0.12571, 0.124877, 0.119785" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.154535, 0.151915, 0.148207, 0.14383, 0.139965, 0.136592, 0.134033", \
            "0.153553, 0.150937, 0.147233, 0.142863, 0.138999, 0.13562, 0.133063", \
            "0.15215, 0.149526, 0.145823, 0.141451, 0.137584, 0.1342, 0.131642", \
            "0.150414, 0.147785, 0.144074, 0.139698, 0.135824, 0.132433, 0.129873", \
            "0.148856, 0.146224, 0.142506, 0.138127, 0.134244, 0.130845, 0.128285", \
            "0.147998, 0.145365, 0.141648, 0.137264, 0.133377, 0.129968, 0.127405", \
            "0.147475, 0.144839, 0.141119, 0.136739, 0.132848, 0.129437, 0.126856" \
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
