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
  cell (buf_x2) {
    area : 26.208;
    cell_footprint : "buf";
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
    cell_leakage_power : 829.968;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1044.86;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 615.078;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00217676;
      rise_capacitance : 0.00217637;
      fall_capacitance : 0.00217715;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      function : "A";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0777506, 0.0844696, 0.0956072, 0.114698, 0.147764, 0.212071, 0.339635", \
            "0.0866825, 0.0933916, 0.104516, 0.123605, 0.156709, 0.221017, 0.348601", \
            "0.105089, 0.111794, 0.122833, 0.141867, 0.174927, 0.239333, 0.366975", \
            "0.142327, 0.148973, 0.159965, 0.178871, 0.211944, 0.276349, 0.404094", \
            "0.200466, 0.208317, 0.220481, 0.240091, 0.272969, 0.336991, 0.464558", \
            "0.281479, 0.291576, 0.306782, 0.329238, 0.363426, 0.427194, 0.554018", \
            "0.390685, 0.403573, 0.423374, 0.451778, 0.490455, 0.555074, 0.680851" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247093, 0.0300449, 0.0408201, 0.0633085, 0.107289, 0.197495, 0.379391", \
            "0.024709, 0.0300498, 0.040827, 0.0632265, 0.107372, 0.197478, 0.379386", \
            "0.0246922, 0.0300673, 0.0408709, 0.0633193, 0.107277, 0.197504, 0.379363", \
            "0.0254789, 0.0306501, 0.0412393, 0.063527, 0.107443, 0.197501, 0.379389", \
            "0.0345256, 0.0388987, 0.0478163, 0.0674763, 0.108928, 0.197829, 0.37938", \
            "0.0505693, 0.0552208, 0.0633333, 0.0801551, 0.116901, 0.201325, 0.380453", \
            "0.0755553, 0.0810695, 0.0902173, 0.105568, 0.136081, 0.211534, 0.384819" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.084263, 0.0909759, 0.101723, 0.118996, 0.146547, 0.197343, 0.296323", \
            "0.0928528, 0.0995444, 0.11029, 0.127555, 0.155125, 0.205913, 0.304915", \
            "0.110712, 0.117367, 0.128063, 0.145299, 0.172881, 0.223734, 0.322751", \
            "0.146901, 0.153488, 0.164111, 0.181344, 0.208971, 0.259902, 0.358983", \
            "0.20362, 0.211158, 0.22282, 0.240976, 0.269062, 0.319915, 0.418874", \
            "0.280258, 0.28964, 0.303918, 0.324867, 0.355284, 0.407314, 0.506216", \
            "0.377914, 0.38968, 0.407847, 0.434015, 0.469249, 0.524236, 0.623218" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0262258, 0.0307471, 0.0392522, 0.0556853, 0.0867165, 0.150469, 0.280973", \
            "0.0262367, 0.0307578, 0.0392367, 0.0556747, 0.0867234, 0.150427, 0.280974", \
            "0.0262418, 0.030791, 0.0392934, 0.055746, 0.0867135, 0.150489, 0.280974", \
            "0.0267709, 0.0312642, 0.0396986, 0.0560234, 0.086896, 0.15051, 0.280979", \
            "0.0354922, 0.0393203, 0.0465341, 0.0608566, 0.0896191, 0.151423, 0.281098", \
            "0.0519871, 0.0558386, 0.062597, 0.0753042, 0.1009, 0.158444, 0.283828", \
            "0.0779493, 0.0822407, 0.0894179, 0.101267, 0.12303, 0.17352, 0.292142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00508717, 0.00518412, 0.00533666, 0.00551412, 0.00569025, 0.00580621, 0.00586851", \
            "0.0050282, 0.00512311, 0.00527238, 0.00544549, 0.00562361, 0.00574597, 0.00581135", \
            "0.00495483, 0.00504138, 0.00516973, 0.00531988, 0.00549489, 0.00563434, 0.00571958", \
            "0.00488019, 0.0049399, 0.00503516, 0.00515753, 0.00532561, 0.00548397, 0.00560314", \
            "0.00493254, 0.00495465, 0.00500807, 0.00508776, 0.00524302, 0.00540129, 0.0055412", \
            "0.00522426, 0.00518761, 0.00518059, 0.00522391, 0.00534865, 0.00546389, 0.00560724", \
            "0.00603363, 0.00588333, 0.00577539, 0.00573628, 0.00576411, 0.00584281, 0.00596184" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00798341, 0.00808885, 0.00825609, 0.00844273, 0.00858243, 0.00867034, 0.00871997", \
            "0.00791935, 0.00802343, 0.00818606, 0.00837079, 0.0085131, 0.00860336, 0.00865387", \
            "0.00784487, 0.00793649, 0.00807929, 0.00824931, 0.008398, 0.00850408, 0.00856697", \
            "0.0077778, 0.00783936, 0.00794779, 0.00809565, 0.00824908, 0.00838385, 0.00847698", \
            "0.00785089, 0.00786677, 0.00792601, 0.00803497, 0.00817471, 0.00832254, 0.00844494", \
            "0.00818807, 0.00812842, 0.00811016, 0.00815156, 0.00824681, 0.00837811, 0.00851442", \
            "0.00906318, 0.00887444, 0.00871757, 0.00864459, 0.00865723, 0.00873698, 0.00885735" \
          );
        }
      }
    }
  }
  cell (dff_x1) {
    area : 94.3488;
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
    cell_leakage_power : 891.34;
    leakage_power () {
      when : "!D&!CK&!Q";
      related_pg_pin : VDD;
      value : 932.11;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      related_pg_pin : VDD;
      value : 784.914;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      related_pg_pin : VDD;
      value : 996.879;
    }
    leakage_power () {
      when : "!D&CK&Q";
      related_pg_pin : VDD;
      value : 815.659;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      related_pg_pin : VDD;
      value : 1110.63;
    }
    leakage_power () {
      when : "D&!CK&Q";
      related_pg_pin : VDD;
      value : 737.708;
    }
    leakage_power () {
      when : "D&CK&!Q";
      related_pg_pin : VDD;
      value : 1079.88;
    }
    leakage_power () {
      when : "D&CK&Q";
      related_pg_pin : VDD;
      value : 672.94;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0040367;
      rise_capacitance : 0.0040372;
      fall_capacitance : 0.0040362;
      max_transition : 1.2;
      nextstate_type : data;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0, -0.0619792, -0.325781", \
            "0.0619792, 0, -0.278906", \
            "0.470573, 0.398437, 0.134375" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0572917, 0.00885417, -0.108594", \
            "0.123958, 0.0625, -0.0398437", \
            "0.542969, 0.478125, 0.335938" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.078125, 0.141667, 0.434375", \
            "0.0708333, 0.1125, 0.358594", \
            "0.398177, 0.358594, 0.26875" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0, 0.0442708, 0.18099", \
            "-0.0442708, 0, 0.119531", \
            "-0.108594, -0.0796875, -0.0671875" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "-1.2875e-07, -3.73306e-05, -9.90697e-05, -0.000142324, -0.00012735, -1.90864e-05, 0.000261856" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00449072, 0.00444756, 0.00439354, 0.00436007, 0.00437116, 0.00446476, 0.00470954" \
          );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "-0.000609891, -0.000609829, -0.000610229, -0.000610413, -0.000610281, -0.000610171, -0.000610082" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.000609666, 0.000610062, 0.00061027, 0.000610362, 0.000610251, 0.000610241, 0.000610562" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00148182;
      rise_capacitance : 0.00148122;
      fall_capacitance : 0.00148243;
      max_transition : 1.2;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.235417, 0.265625, 2" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.204167, 0.265625, 2" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "0.00301623, 0.00298927, 0.002939, 0.00286698, 0.00281816, 0.00282777, 0.00295496" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00638333, 0.00633789, 0.00628184, 0.00622369, 0.00618462, 0.00620118, 0.00632727" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "0.00292137, 0.00289428, 0.00284706, 0.00277667, 0.00273105, 0.00275358, 0.00290169" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00618139, 0.00613664, 0.00607868, 0.00601179, 0.00595285, 0.00594899, 0.00605947" \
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
            "0.284718, 0.302148, 0.330012, 0.376143, 0.450337, 0.581565, 0.836835", \
            "0.293766, 0.311255, 0.339087, 0.385194, 0.459393, 0.590615, 0.845873", \
            "0.312125, 0.32962, 0.357459, 0.40358, 0.477771, 0.608997, 0.864256", \
            "0.349475, 0.366959, 0.394806, 0.440929, 0.515128, 0.646346, 0.901603", \
            "0.414433, 0.431922, 0.459768, 0.505903, 0.580098, 0.711307, 0.966578", \
            "0.512859, 0.530323, 0.558169, 0.604268, 0.678456, 0.809656, 1.06492", \
            "0.649991, 0.667486, 0.695359, 0.741494, 0.815674, 0.946872, 1.20212" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0496859, 0.0634141, 0.089086, 0.137643, 0.221987, 0.39325, 0.750947", \
            "0.0496899, 0.0633846, 0.089115, 0.137741, 0.221991, 0.393273, 0.750943", \
            "0.0496867, 0.0633837, 0.0891292, 0.137749, 0.221991, 0.393237, 0.750946", \
            "0.0496959, 0.0633878, 0.0890941, 0.137708, 0.221987, 0.393239, 0.750946", \
            "0.0496887, 0.0633779, 0.0891269, 0.137721, 0.221923, 0.393279, 0.750956", \
            "0.0496106, 0.0632874, 0.0890703, 0.13777, 0.222008, 0.393262, 0.750948", \
            "0.0497325, 0.0633721, 0.0891683, 0.137656, 0.222011, 0.393273, 0.750935" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.269678, 0.29087, 0.324176, 0.376135, 0.447241, 0.557426, 0.758013", \
            "0.278782, 0.299965, 0.333228, 0.385206, 0.456305, 0.566519, 0.7671", \
            "0.297085, 0.318299, 0.351585, 0.403534, 0.474614, 0.584819, 0.785381", \
            "0.334233, 0.355417, 0.388707, 0.440637, 0.511764, 0.621942, 0.82254", \
            "0.398546, 0.419721, 0.452995, 0.504911, 0.576015, 0.686204, 0.886805", \
            "0.497126, 0.51829, 0.551566, 0.603458, 0.674565, 0.784767, 0.98538", \
            "0.636455, 0.657693, 0.690943, 0.742809, 0.813903, 0.924149, 1.12482" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0652994, 0.0808096, 0.106904, 0.146533, 0.202493, 0.313984, 0.562342", \
            "0.0653004, 0.0808031, 0.106903, 0.146528, 0.202482, 0.313987, 0.562326", \
            "0.0653019, 0.0807419, 0.106938, 0.146544, 0.202502, 0.313984, 0.562329", \
            "0.065327, 0.0808105, 0.106926, 0.146606, 0.202512, 0.314016, 0.562339", \
            "0.065324, 0.0807655, 0.107003, 0.146601, 0.202551, 0.314029, 0.562327", \
            "0.0655154, 0.0809653, 0.10713, 0.146733, 0.202577, 0.314001, 0.562337", \
            "0.0664165, 0.0817365, 0.107713, 0.147018, 0.202712, 0.314092, 0.562395" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00940334, 0.00942012, 0.00944877, 0.00951067, 0.00958534, 0.00966212, 0.00972786", \
            "0.00937397, 0.00939184, 0.00941962, 0.00948111, 0.00955585, 0.00963234, 0.00969791", \
            "0.00932177, 0.0093397, 0.00936777, 0.00942995, 0.00950423, 0.00958119, 0.0096461", \
            "0.00925307, 0.00927092, 0.00929955, 0.00936167, 0.00943735, 0.00951348, 0.00957815", \
            "0.00923393, 0.00925207, 0.00928123, 0.00934445, 0.00941924, 0.00949427, 0.00955925", \
            "0.00930785, 0.00932614, 0.00935474, 0.0094141, 0.0094884, 0.00956195, 0.0096268", \
            "0.00953246, 0.00955076, 0.00958109, 0.00964363, 0.00971673, 0.00978655, 0.00985052" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.00966652, 0.00966012, 0.00969498, 0.00976379, 0.00983509, 0.00989233, 0.00993181", \
            "0.00963983, 0.00963259, 0.00966729, 0.00973626, 0.00980757, 0.00986541, 0.00990484", \
            "0.00958491, 0.00957769, 0.00961257, 0.00968105, 0.0097521, 0.00980962, 0.00984853", \
            "0.00949371, 0.00948675, 0.00952106, 0.00958898, 0.00966097, 0.00971836, 0.00975874", \
            "0.00941934, 0.00941107, 0.00944378, 0.00950986, 0.00958071, 0.00964016, 0.00968165", \
            "0.00940295, 0.00939125, 0.00941827, 0.00947886, 0.00954948, 0.00961202, 0.00965777", \
            "0.00951529, 0.00949656, 0.0095125, 0.00956382, 0.00963185, 0.00969833, 0.00974996" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
  }
  cell (fill_1) {
    area : 5.2416;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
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
  cell (fill_4) {
    area : 20.9664;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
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
  cell (inv_x4) {
    area : 31.4496;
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
    cell_leakage_power : 1269.32;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 603.459;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 1935.17;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0120643;
      rise_capacitance : 0.0120644;
      fall_capacitance : 0.0120641;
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
            "0.0168108, 0.0192903, 0.0240221, 0.0329883, 0.0493321, 0.0813469, 0.145078", \
            "0.0255144, 0.0278197, 0.032385, 0.0413649, 0.0578475, 0.0900873, 0.15397", \
            "0.0375593, 0.0417776, 0.0486844, 0.0592207, 0.0754925, 0.107834, 0.171892", \
            "0.0519051, 0.0587138, 0.0698623, 0.0869112, 0.110197, 0.144069, 0.208074", \
            "0.068035, 0.0780835, 0.0947609, 0.12092, 0.156861, 0.207078, 0.276654", \
            "0.0871767, 0.101376, 0.125574, 0.164147, 0.218565, 0.295755, 0.400496", \
            "0.108889, 0.128467, 0.16223, 0.217116, 0.296423, 0.412428, 0.57299" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0104699, 0.0134768, 0.0196243, 0.0318376, 0.0547887, 0.100273, 0.191206", \
            "0.0122966, 0.0146295, 0.0198757, 0.0317877, 0.0547314, 0.100244, 0.191214", \
            "0.0220894, 0.0245361, 0.0282377, 0.0366253, 0.0559285, 0.10033, 0.191184", \
            "0.0369273, 0.0406148, 0.0468491, 0.0565803, 0.071054, 0.106217, 0.191227", \
            "0.0580599, 0.064021, 0.0737305, 0.0884691, 0.10846, 0.137761, 0.205594", \
            "0.0902568, 0.0993473, 0.114424, 0.13764, 0.168779, 0.211755, 0.271878", \
            "0.142305, 0.155296, 0.177353, 0.212321, 0.260948, 0.328315, 0.417785" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0147611, 0.0166765, 0.0203191, 0.0272025, 0.0397444, 0.0644391, 0.113581", \
            "0.0233381, 0.0254607, 0.0290224, 0.0359769, 0.0486479, 0.0734501, 0.122712", \
            "0.0347205, 0.0384242, 0.0445179, 0.0537987, 0.0669107, 0.0917824, 0.141107", \
            "0.0488537, 0.0548411, 0.0647435, 0.0798085, 0.100359, 0.129049, 0.178343", \
            "0.065214, 0.0742418, 0.0893111, 0.112571, 0.144534, 0.188989, 0.249044", \
            "0.0851757, 0.0982896, 0.12053, 0.155556, 0.204406, 0.273194, 0.365887", \
            "0.108566, 0.126977, 0.1586, 0.209433, 0.281969, 0.386549, 0.529771" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00755007, 0.00975801, 0.0141573, 0.0229915, 0.0395055, 0.0725975, 0.138389", \
            "0.00990432, 0.011404, 0.0148722, 0.0229706, 0.0395303, 0.0726114, 0.13841", \
            "0.0187794, 0.0206743, 0.0239031, 0.0291201, 0.0419056, 0.0725928, 0.138386", \
            "0.0327872, 0.0358464, 0.0408823, 0.0484795, 0.0592354, 0.0815909, 0.139333", \
            "0.0532728, 0.0584262, 0.0663778, 0.0783084, 0.0942625, 0.116801, 0.159174", \
            "0.0857987, 0.0936854, 0.10647, 0.125716, 0.150986, 0.185114, 0.231594", \
            "0.138086, 0.149949, 0.169698, 0.200003, 0.240663, 0.295501, 0.366759" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.0111498, 0.0113515, 0.0116183, 0.0118852, 0.0120881, 0.0122128, 0.0123046", \
            "0.0107424, 0.010866, 0.0110688, 0.0113603, 0.0116757, 0.0119408, 0.0121435", \
            "0.0106703, 0.0107246, 0.0108143, 0.0109854, 0.0112465, 0.011573, 0.0118882", \
            "0.0109137, 0.0109017, 0.0109074, 0.0109496, 0.0110246, 0.0112407, 0.0115633", \
            "0.011675, 0.0115929, 0.0114755, 0.0113574, 0.0112959, 0.0112504, 0.0113957", \
            "0.0135601, 0.0133674, 0.0130839, 0.0127163, 0.0123494, 0.0120154, 0.0117511", \
            "0.017839, 0.0174907, 0.016941, 0.0161873, 0.0153145, 0.0143623, 0.0134564" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00225812, -0.00205211, -0.00179972, -0.00156531, -0.00140488, -0.00130325, -0.00124709", \
            "-0.0027449, -0.00259353, -0.00235162, -0.00203498, -0.00173744, -0.00150478, -0.00135921", \
            "-0.00287687, -0.00280909, -0.00267598, -0.00244399, -0.00213079, -0.00180141, -0.00154578", \
            "-0.00263233, -0.00263582, -0.00262253, -0.00255294, -0.00238513, -0.00210395, -0.00179258", \
            "-0.00183471, -0.0019139, -0.00202414, -0.00213821, -0.00219657, -0.00214432, -0.00195437", \
            "0.000122908, -5.7102e-05, -0.00033247, -0.000695194, -0.00107817, -0.00142477, -0.00162868", \
            "0.00450628, 0.00419165, 0.00368465, 0.00295505, 0.00207959, 0.00109411, 0.00015223" \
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
