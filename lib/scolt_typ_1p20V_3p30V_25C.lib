library (scolt_typ_1p20V_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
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
    cell_leakage_power : 161.283;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 188.23;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 134.337;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00225637;
      rise_capacitance : 0.00225615;
      fall_capacitance : 0.00225659;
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
            "0.0487791, 0.0530667, 0.0601811, 0.0724005, 0.0935792, 0.134661, 0.21605", \
            "0.0575451, 0.0618248, 0.0689063, 0.0810947, 0.102251, 0.143344, 0.224801", \
            "0.0755389, 0.0797734, 0.0868016, 0.0989189, 0.120062, 0.161199, 0.242718", \
            "0.107099, 0.111804, 0.119246, 0.131541, 0.152518, 0.193586, 0.275053", \
            "0.148008, 0.153832, 0.162736, 0.176314, 0.197771, 0.238614, 0.319683", \
            "0.203022, 0.210194, 0.221375, 0.237752, 0.260982, 0.301805, 0.382422", \
            "0.276075, 0.284561, 0.29837, 0.319127, 0.346938, 0.389888, 0.469705" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0154698, 0.0189557, 0.0259447, 0.0405095, 0.0691556, 0.127539, 0.245077", \
            "0.0154436, 0.0189635, 0.0259457, 0.0405173, 0.0691184, 0.127509, 0.245098", \
            "0.0155771, 0.0190829, 0.0260818, 0.0405773, 0.0690704, 0.127528, 0.24509", \
            "0.019721, 0.0227309, 0.0287272, 0.0420367, 0.0696264, 0.127594, 0.245046", \
            "0.0277026, 0.0308439, 0.0363854, 0.047985, 0.0730212, 0.128886, 0.245392", \
            "0.040005, 0.043533, 0.0495318, 0.0600729, 0.0815279, 0.133034, 0.247223", \
            "0.0585335, 0.0623401, 0.0692498, 0.080702, 0.0994748, 0.143927, 0.251739" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.054981, 0.059234, 0.0660057, 0.0767744, 0.0936987, 0.124451, 0.183869", \
            "0.0632323, 0.0674708, 0.0742158, 0.0849733, 0.101905, 0.132685, 0.19209", \
            "0.0804567, 0.0846554, 0.0913604, 0.102094, 0.119052, 0.149859, 0.209323", \
            "0.111494, 0.116006, 0.123069, 0.13404, 0.151111, 0.181941, 0.241424", \
            "0.151042, 0.156453, 0.164812, 0.177234, 0.195495, 0.226919, 0.286317", \
            "0.201802, 0.208312, 0.218579, 0.23355, 0.254114, 0.286986, 0.34657", \
            "0.264904, 0.272578, 0.285083, 0.303783, 0.32872, 0.36526, 0.425996" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0166507, 0.019465, 0.0247068, 0.0347221, 0.0534226, 0.0918605, 0.170313", \
            "0.0166637, 0.0194728, 0.0246989, 0.0347423, 0.0534388, 0.0918904, 0.170371", \
            "0.0167212, 0.0195658, 0.0247942, 0.0348174, 0.0534862, 0.0918633, 0.170384", \
            "0.020388, 0.022864, 0.0273982, 0.036539, 0.0543577, 0.0920907, 0.170381", \
            "0.0287002, 0.031133, 0.0355432, 0.0437344, 0.0599632, 0.0953103, 0.171541", \
            "0.0416625, 0.0442688, 0.0488888, 0.0567168, 0.07091, 0.102996, 0.175746", \
            "0.0610256, 0.0638613, 0.0690508, 0.0773431, 0.0905233, 0.117959, 0.184393" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00632353, 0.00643827, 0.00662808, 0.00684534, 0.00704515, 0.0072415, 0.00733967", \
            "0.00622772, 0.00633691, 0.00651071, 0.00671281, 0.00690929, 0.00711736, 0.00723091", \
            "0.0061268, 0.00620631, 0.00633395, 0.00649717, 0.00668623, 0.00692563, 0.0070812", \
            "0.00617602, 0.00620053, 0.00625739, 0.0063769, 0.00652505, 0.00677761, 0.00697141", \
            "0.0065249, 0.00647548, 0.00646984, 0.00653448, 0.00663182, 0.00681289, 0.00702543", \
            "0.0075061, 0.00730397, 0.00716731, 0.00710416, 0.00712294, 0.00726562, 0.00742757", \
            "0.00975532, 0.00931416, 0.00891376, 0.00865914, 0.00854361, 0.00856221, 0.00864075" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0100121, 0.0101335, 0.0103422, 0.0105859, 0.010774, 0.0108966, 0.0109625", \
            "0.00990643, 0.0100208, 0.0102135, 0.0104457, 0.0106374, 0.0107712, 0.0108436", \
            "0.00981526, 0.00989881, 0.0100508, 0.0102548, 0.010457, 0.0106226, 0.0107278", \
            "0.00989662, 0.00991697, 0.00999915, 0.0101515, 0.0103419, 0.0105344, 0.0106791", \
            "0.0103318, 0.0102425, 0.0102243, 0.010292, 0.0104282, 0.010606, 0.0107755", \
            "0.0114465, 0.0111782, 0.0109737, 0.0109011, 0.0109404, 0.0110608, 0.0112186", \
            "0.0138287, 0.0133451, 0.0128267, 0.0124817, 0.0123472, 0.0123509, 0.0124469" \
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
    cell_leakage_power : 173.728;
    leakage_power () {
      when : "!D&!CK&!Q";
      related_pg_pin : VDD;
      value : 178.038;
    }
    leakage_power () {
      when : "!D&!CK&Q";
      related_pg_pin : VDD;
      value : 158.222;
    }
    leakage_power () {
      when : "!D&CK&!Q";
      related_pg_pin : VDD;
      value : 183.117;
    }
    leakage_power () {
      when : "!D&CK&Q";
      related_pg_pin : VDD;
      value : 164.277;
    }
    leakage_power () {
      when : "D&!CK&!Q";
      related_pg_pin : VDD;
      value : 210.686;
    }
    leakage_power () {
      when : "D&!CK&Q";
      related_pg_pin : VDD;
      value : 147.965;
    }
    leakage_power () {
      when : "D&CK&!Q";
      related_pg_pin : VDD;
      value : 204.631;
    }
    leakage_power () {
      when : "D&CK&Q";
      related_pg_pin : VDD;
      value : 142.886;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00406082;
      rise_capacitance : 0.00406118;
      fall_capacitance : 0.00406046;
      max_transition : 1.2;
      nextstate_type : data;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0, -0.053125, -0.217188", \
            "0.0619792, 0, -0.159375", \
            "0.361979, 0.278906, 0.134375" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0364583, -0.00885417, -0.0723958", \
            "0.0973958, 0.05, 0", \
            "0.434375, 0.358594, 0.335938" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.046875, 0.10625, 0.289583", \
            "0.0442708, 0.0875, 0.239062", \
            "0.325781, 0.239062, 0.134375" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0, 0.0354167, 0.108594", \
            "-0.0265625, -0.0125, 0.0796875", \
            "-0.0361979, -0.0398437, -0.0671875" \
          );
        }
      }
      internal_power () {
        when : "!CK";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "-5.18902e-05, -0.000126768, -0.000194675, -0.000179609, -4.00526e-05, 0.00032547, 0.00116687" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00551526, 0.00544505, 0.00539097, 0.00540303, 0.00552295, 0.0058439, 0.00661411" \
          );
        }
      }
      internal_power () {
        when : "CK";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "-0.000733065, -0.000733263, -0.000733838, -0.000733979, -0.000734116, -0.00073393, -0.000733787" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.000733359, 0.000733756, 0.000733856, 0.000734212, 0.000734166, 0.00073396, 0.000734336" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00152234;
      rise_capacitance : 0.001522;
      fall_capacitance : 0.00152267;
      max_transition : 1.2;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.141667, 0.25, 2" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.126042, 0.25, 2" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "0.00373767, 0.0036821, 0.00359453, 0.0035187, 0.00353132, 0.00370104, 0.00420767" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00794604, 0.00786543, 0.00778721, 0.00773467, 0.00776318, 0.00794819, 0.00846295" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        related_pg_pin : VDD;
        rise_power (passive_energy_template) {
          values ( \
            "0.00363714, 0.00358331, 0.00349851, 0.00342617, 0.00345157, 0.00364243, 0.00417622" \
          );
        }
        fall_power (passive_energy_template) {
          values ( \
            "0.00768096, 0.00759884, 0.00751445, 0.0074388, 0.00744194, 0.00760749, 0.00811085" \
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
            "0.171293, 0.182198, 0.199631, 0.228539, 0.27531, 0.358863, 0.521707", \
            "0.179977, 0.190885, 0.208326, 0.237228, 0.283996, 0.367551, 0.53039", \
            "0.19764, 0.208539, 0.225981, 0.254878, 0.301666, 0.385215, 0.548067", \
            "0.230937, 0.241848, 0.25929, 0.288164, 0.334937, 0.41849, 0.581333", \
            "0.278158, 0.289072, 0.306513, 0.335429, 0.382178, 0.465736, 0.628579", \
            "0.342636, 0.353547, 0.371009, 0.399916, 0.446681, 0.530193, 0.693055", \
            "0.425039, 0.435963, 0.453414, 0.482343, 0.529103, 0.612642, 0.775479" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0304212, 0.0392118, 0.0555587, 0.0866833, 0.141401, 0.252897, 0.484802", \
            "0.0304338, 0.0392009, 0.0555782, 0.0866755, 0.141419, 0.252907, 0.484806", \
            "0.0304381, 0.0392077, 0.0555605, 0.0866753, 0.14138, 0.25288, 0.484802", \
            "0.0304328, 0.0392404, 0.0555744, 0.0866849, 0.141471, 0.252901, 0.484801", \
            "0.0304073, 0.0392247, 0.055561, 0.0866408, 0.141495, 0.252886, 0.484807", \
            "0.030437, 0.0392292, 0.0555769, 0.0867008, 0.141348, 0.252909, 0.484775", \
            "0.0305068, 0.0392905, 0.0556556, 0.0867503, 0.141519, 0.252932, 0.484784" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.166478, 0.179766, 0.200703, 0.233148, 0.276712, 0.343992, 0.464971", \
            "0.175159, 0.188435, 0.209378, 0.241822, 0.285384, 0.352662, 0.473647", \
            "0.192675, 0.205952, 0.226886, 0.259329, 0.302889, 0.370172, 0.491152", \
            "0.22557, 0.238845, 0.259766, 0.292197, 0.335759, 0.403042, 0.524024", \
            "0.272966, 0.28623, 0.307134, 0.339536, 0.383096, 0.450381, 0.571386", \
            "0.338556, 0.351794, 0.372674, 0.405062, 0.44863, 0.515928, 0.636967", \
            "0.425017, 0.438388, 0.45936, 0.491755, 0.535304, 0.602626, 0.723657" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0404568, 0.0502842, 0.0667371, 0.0906953, 0.124808, 0.192058, 0.341321", \
            "0.0404643, 0.0502683, 0.0667206, 0.0906937, 0.124773, 0.192057, 0.341271", \
            "0.0404622, 0.0502929, 0.0667085, 0.0906983, 0.124808, 0.192057, 0.34127", \
            "0.0404513, 0.0502543, 0.0667052, 0.0907031, 0.124795, 0.19206, 0.341282", \
            "0.0405301, 0.050338, 0.0667386, 0.0907186, 0.124804, 0.192054, 0.341319", \
            "0.0408301, 0.0506111, 0.0669592, 0.0908904, 0.1248, 0.192115, 0.34133", \
            "0.0421514, 0.051727, 0.0678683, 0.0913556, 0.125095, 0.192177, 0.341355" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.011754, 0.0117632, 0.0117801, 0.0118321, 0.0119407, 0.0120484, 0.0121343", \
            "0.0116954, 0.0117042, 0.011722, 0.011774, 0.0118831, 0.01199, 0.0120759", \
            "0.0116071, 0.0116151, 0.0116335, 0.0116856, 0.0117949, 0.0119023, 0.0119886", \
            "0.011561, 0.0115712, 0.0115905, 0.0116417, 0.011751, 0.0118559, 0.0119409", \
            "0.0116424, 0.0116531, 0.0116719, 0.0117255, 0.0118328, 0.0119365, 0.0120212", \
            "0.0119138, 0.0119241, 0.0119459, 0.0120092, 0.0120966, 0.0122008, 0.0122849", \
            "0.0125592, 0.0125685, 0.0125872, 0.0126416, 0.0127419, 0.0128414, 0.0129235" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0121071, 0.0120571, 0.012079, 0.0121571, 0.0122436, 0.0123109, 0.0123572", \
            "0.0120486, 0.0119989, 0.012021, 0.0120987, 0.0121852, 0.0122524, 0.0122986", \
            "0.0119425, 0.0118917, 0.0119132, 0.0119909, 0.0120771, 0.0121451, 0.0121916", \
            "0.0118311, 0.0117805, 0.0118004, 0.011876, 0.0119619, 0.0120313, 0.0120791", \
            "0.0118137, 0.01176, 0.0117743, 0.0118448, 0.0119303, 0.0120028, 0.012054", \
            "0.0119682, 0.0119049, 0.0119074, 0.0119658, 0.0120489, 0.0121269, 0.012185", \
            "0.0125007, 0.0124216, 0.0124003, 0.0124384, 0.0125127, 0.0125931, 0.0126591" \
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
    cell_leakage_power : 61.5751;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 40.5497;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 82.6006;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00338903;
      rise_capacitance : 0.00338936;
      fall_capacitance : 0.00338869;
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
            "0.0164509, 0.022303, 0.0335301, 0.0554945, 0.0962545, 0.177446, 0.339746", \
            "0.0247454, 0.0304501, 0.041659, 0.0637677, 0.104656, 0.185988, 0.348364", \
            "0.0359385, 0.0452777, 0.0587953, 0.080757, 0.12173, 0.203155, 0.36564", \
            "0.0492793, 0.0638418, 0.0850527, 0.114708, 0.156353, 0.237746, 0.400293", \
            "0.0644899, 0.0853626, 0.116762, 0.16129, 0.219005, 0.303178, 0.465656", \
            "0.0828895, 0.112076, 0.156891, 0.222397, 0.308923, 0.427514, 0.596909", \
            "0.104143, 0.144143, 0.206443, 0.299499, 0.42628, 0.603891, 0.844412" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0120153, 0.0198959, 0.0356862, 0.067206, 0.126163, 0.243853, 0.479442", \
            "0.0143792, 0.0207149, 0.0356959, 0.0672608, 0.12605, 0.243834, 0.47945", \
            "0.0242985, 0.0300068, 0.0408382, 0.0683225, 0.126161, 0.243836, 0.479445", \
            "0.0387637, 0.0476635, 0.0607888, 0.0818363, 0.130241, 0.243806, 0.479443", \
            "0.0587187, 0.0724328, 0.0920025, 0.119462, 0.158723, 0.253768, 0.479433", \
            "0.0895393, 0.10944, 0.138855, 0.180271, 0.233398, 0.312603, 0.500955", \
            "0.139409, 0.167234, 0.20971, 0.271325, 0.351781, 0.461139, 0.620516" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0138844, 0.0181105, 0.0261959, 0.0420631, 0.0715629, 0.130359, 0.247932", \
            "0.0221389, 0.0267863, 0.034923, 0.0508844, 0.0804498, 0.139345, 0.256952", \
            "0.0329243, 0.0408681, 0.0522766, 0.0688693, 0.0984303, 0.157371, 0.27502", \
            "0.0462821, 0.0588424, 0.0770855, 0.102218, 0.134826, 0.193698, 0.311357", \
            "0.0618162, 0.0804949, 0.107997, 0.146483, 0.195645, 0.262515, 0.380028", \
            "0.0811552, 0.108052, 0.148486, 0.206248, 0.281158, 0.382291, 0.51781", \
            "0.104265, 0.141933, 0.199567, 0.283879, 0.396056, 0.550126, 0.755415" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00812759, 0.0134503, 0.0240971, 0.0453994, 0.0853304, 0.164819, 0.323825", \
            "0.0110072, 0.0148018, 0.0242922, 0.0454107, 0.0852948, 0.164811, 0.323824", \
            "0.0198214, 0.0240961, 0.0309027, 0.0476182, 0.0853828, 0.164816, 0.323818", \
            "0.0333176, 0.0401104, 0.0498613, 0.0637952, 0.0929287, 0.165237, 0.32382", \
            "0.0528425, 0.0635134, 0.0786519, 0.0990708, 0.125782, 0.181693, 0.3249", \
            "0.0838346, 0.100098, 0.123337, 0.154969, 0.194646, 0.249414, 0.359539", \
            "0.134032, 0.158114, 0.193471, 0.242447, 0.304123, 0.385809, 0.49666" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00421717, 0.00433532, 0.00443794, 0.00450158, 0.00456258, 0.00459302, 0.00460907", \
            "0.00405983, 0.00414191, 0.00425433, 0.00436611, 0.00447478, 0.00454193, 0.00458015", \
            "0.0040659, 0.0040868, 0.00413789, 0.0042269, 0.00435437, 0.00445896, 0.00452825", \
            "0.00425205, 0.00421727, 0.00419634, 0.00418455, 0.00426336, 0.00436411, 0.00445493", \
            "0.00475309, 0.00464027, 0.00451692, 0.00442151, 0.00434341, 0.00435573, 0.00441661", \
            "0.00594155, 0.00570752, 0.00542584, 0.00513211, 0.00486974, 0.00464831, 0.00454222", \
            "0.00857402, 0.00817544, 0.00764549, 0.00701672, 0.00638286, 0.00576533, 0.00524735" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000436988, -0.000323308, -0.000234105, -0.000178054, -0.000147863, -0.000131383, -0.000122602", \
            "-0.000623158, -0.000516282, -0.000388911, -0.000279121, -0.000206936, -0.000163559, -0.000139227", \
            "-0.000657732, -0.000609699, -0.000520724, -0.000399906, -0.00029399, -0.000216435, -0.000168651", \
            "-0.00049515, -0.000518449, -0.000515225, -0.000462075, -0.000373434, -0.000280335, -0.000209232", \
            "-1.2011e-05, -0.000122259, -0.000233462, -0.000312469, -0.000330791, -0.000293175, -0.00023355", \
            "0.00116353, 0.000925589, 0.000639049, 0.000344919, 0.00010446, -5.76501e-05, -0.000126406", \
            "0.00378839, 0.00338056, 0.00282735, 0.00217557, 0.00153763, 0.000950304, 0.000497355" \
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
    cell_leakage_power : 246.3;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 162.198;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 330.402;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0125666;
      rise_capacitance : 0.0125661;
      fall_capacitance : 0.0125671;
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
            "0.0119896, 0.0135374, 0.0165543, 0.0223411, 0.0328453, 0.0534116, 0.0941259", \
            "0.0191236, 0.0212894, 0.0248713, 0.0305428, 0.0410196, 0.0617495, 0.102573", \
            "0.0268734, 0.0304399, 0.0363502, 0.0454917, 0.05816, 0.0787634, 0.119667", \
            "0.0357455, 0.0410979, 0.0501057, 0.0643601, 0.0842046, 0.112409, 0.154307", \
            "0.0456377, 0.0530475, 0.065795, 0.0863391, 0.115703, 0.158083, 0.216686", \
            "0.0570967, 0.0672861, 0.0848883, 0.113588, 0.155483, 0.217701, 0.305572", \
            "0.0695033, 0.0831994, 0.107055, 0.146405, 0.204629, 0.292956, 0.421483" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.00668345, 0.00867273, 0.0126157, 0.0205362, 0.035354, 0.0648894, 0.123797", \
            "0.0112589, 0.0123109, 0.0149039, 0.0213521, 0.0353493, 0.0650513, 0.123763", \
            "0.019054, 0.021206, 0.0248077, 0.0304443, 0.0406266, 0.0662451, 0.123802", \
            "0.0303761, 0.033875, 0.0394959, 0.048371, 0.0605623, 0.0804526, 0.128255", \
            "0.0465241, 0.0515329, 0.0601129, 0.0732417, 0.0917061, 0.117901, 0.157303", \
            "0.0722062, 0.0792112, 0.0914422, 0.110722, 0.13834, 0.177765, 0.231757", \
            "0.115449, 0.12499, 0.141852, 0.169215, 0.208769, 0.267332, 0.349158" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0105589, 0.0117053, 0.0138964, 0.0180879, 0.0256449, 0.0405295, 0.0699488", \
            "0.0173825, 0.0192114, 0.0222279, 0.026801, 0.0344064, 0.0493171, 0.0789033", \
            "0.0250767, 0.0281619, 0.0332227, 0.0410257, 0.051706, 0.0673455, 0.0969017", \
            "0.0342459, 0.039002, 0.0468874, 0.05927, 0.0763313, 0.100264, 0.133304", \
            "0.0446209, 0.0514834, 0.0629557, 0.0812584, 0.106957, 0.143664, 0.193628", \
            "0.0570665, 0.0666119, 0.0830234, 0.109344, 0.147157, 0.202094, 0.278271", \
            "0.0711138, 0.0842344, 0.106921, 0.143916, 0.197827, 0.277966, 0.391811" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00453258, 0.00586014, 0.00851586, 0.0138518, 0.023848, 0.043823, 0.0837714", \
            "0.00883005, 0.00983173, 0.0114092, 0.0152779, 0.0240944, 0.0438423, 0.0837165", \
            "0.0159612, 0.0176458, 0.0203576, 0.024603, 0.030879, 0.0463292, 0.0837555", \
            "0.0269553, 0.0296198, 0.0340722, 0.0407085, 0.0498771, 0.0630942, 0.0916989", \
            "0.0428721, 0.0471686, 0.0540116, 0.0644366, 0.078414, 0.0979072, 0.125141", \
            "0.0689176, 0.0750888, 0.0853134, 0.10131, 0.123039, 0.153158, 0.193462", \
            "0.112527, 0.121402, 0.136319, 0.159806, 0.192911, 0.239479, 0.302256" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.0137793, 0.0139999, 0.0143383, 0.0147399, 0.0150965, 0.0153651, 0.01551", \
            "0.0134968, 0.0135816, 0.013747, 0.0140385, 0.0144227, 0.0148524, 0.0151871", \
            "0.0137531, 0.0137524, 0.0137795, 0.0138498, 0.0140044, 0.014337, 0.0147531", \
            "0.0147478, 0.0146447, 0.014508, 0.0143703, 0.0142912, 0.0142299, 0.014451", \
            "0.0170678, 0.016835, 0.0164938, 0.016048, 0.0155854, 0.015223, 0.0148304", \
            "0.0222613, 0.0218606, 0.0212192, 0.0203102, 0.0192507, 0.0181022, 0.0169961", \
            "0.0333295, 0.0327222, 0.0317018, 0.0301449, 0.0281563, 0.0257334, 0.0231156" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.0035136, -0.00325699, -0.00290229, -0.00252264, -0.00223106, -0.0020347, -0.00192018", \
            "-0.00395404, -0.00382294, -0.00358571, -0.00321207, -0.0027881, -0.00240416, -0.00213568", \
            "-0.0037885, -0.00376932, -0.00370744, -0.0035464, -0.00324917, -0.00283842, -0.00244764", \
            "-0.00285008, -0.00294018, -0.00305529, -0.00315941, -0.0031739, -0.00301699, -0.00271109", \
            "-0.000571165, -0.000800438, -0.00114114, -0.00157587, -0.00200601, -0.00234638, -0.00247636", \
            "0.00459264, 0.0041854, 0.00352873, 0.00259737, 0.00151643, 0.000362815, -0.000666475", \
            "0.0156416, 0.0150236, 0.0139813, 0.0123812, 0.0103094, 0.00778985, 0.00514611" \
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
    cell_leakage_power : 63.4538;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 40.5497;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.97823;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 82.6007;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.77898;
    }
    pin (A) {
      direction : input;
      level_shifter_data_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0136267;
      rise_capacitance : 0.0136255;
      fall_capacitance : 0.013628;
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
            "0.113424, 0.133956, 0.168446, 0.23426, 0.355712, 0.59528, 1.07125", \
            "0.123652, 0.144183, 0.178677, 0.244493, 0.365941, 0.60552, 1.08149", \
            "0.144387, 0.164898, 0.199358, 0.265162, 0.386629, 0.626218, 1.1022", \
            "0.187348, 0.207756, 0.242052, 0.307716, 0.429199, 0.668847, 1.14488", \
            "0.270144, 0.290276, 0.324003, 0.388941, 0.510013, 0.749546, 1.22558", \
            "0.418125, 0.441514, 0.477715, 0.541695, 0.661366, 0.899992, 1.37557", \
            "0.672806, 0.701019, 0.743647, 0.810763, 0.928713, 1.16519, 1.63921" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0376718, 0.0571047, 0.0982481, 0.186781, 0.355414, 0.691629, 1.36512", \
            "0.0376059, 0.0571122, 0.0980827, 0.186777, 0.355437, 0.691628, 1.36511", \
            "0.0376671, 0.0571131, 0.0981454, 0.186777, 0.35542, 0.691623, 1.36511", \
            "0.0376282, 0.0571236, 0.09814, 0.186854, 0.355412, 0.691618, 1.36511", \
            "0.039205, 0.0583861, 0.0989372, 0.186948, 0.355458, 0.691627, 1.36513", \
            "0.0500949, 0.0699657, 0.106555, 0.189244, 0.355635, 0.691721, 1.36515", \
            "0.0673793, 0.0895522, 0.126272, 0.20087, 0.358512, 0.692257, 1.36517" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.67605, 0.710848, 0.763967, 0.84705, 0.973548, 1.18707, 1.5768", \
            "0.678247, 0.712919, 0.766088, 0.849249, 0.975752, 1.18927, 1.57898", \
            "0.687596, 0.722218, 0.775393, 0.858553, 0.98502, 1.19852, 1.58822", \
            "0.712166, 0.746922, 0.800031, 0.883148, 1.00961, 1.22308, 1.61278", \
            "0.752149, 0.78682, 0.839996, 0.923103, 1.04956, 1.26301, 1.65271", \
            "0.804608, 0.839375, 0.892462, 0.975568, 1.102, 1.31547, 1.70516", \
            "0.876848, 0.911845, 0.965292, 1.04886, 1.17555, 1.38912, 1.77881" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0926123, 0.120021, 0.161503, 0.230126, 0.346524, 0.574927, 1.05303", \
            "0.0927643, 0.120143, 0.161665, 0.230258, 0.346517, 0.574937, 1.05302", \
            "0.0927577, 0.120184, 0.161657, 0.230267, 0.346566, 0.574944, 1.05303", \
            "0.0925646, 0.120018, 0.161528, 0.230184, 0.346536, 0.574949, 1.05304", \
            "0.0926361, 0.120182, 0.161661, 0.230134, 0.346546, 0.574954, 1.05304", \
            "0.0926159, 0.120064, 0.161533, 0.23021, 0.346561, 0.574962, 1.05305", \
            "0.0938162, 0.121505, 0.163104, 0.231864, 0.347781, 0.575621, 1.05328" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "-0.000369065, -0.000369023, -0.000369036, -0.000368882, -0.000368878, -0.00036888, -0.00036888", \
            "-0.0005047, -0.000504855, -0.000504594, -0.000504693, -0.000504694, -0.000504473, -0.000504534", \
            "-0.000632401, -0.000632295, -0.000632399, -0.000632108, -0.000632093, -0.000632109, -0.000632238", \
            "-0.000659799, -0.000659848, -0.000659764, -0.000659958, -0.000659674, -0.000659702, -0.000659717", \
            "-0.000437869, -0.000437746, -0.000437959, -0.000437645, -0.000437841, -0.000437831, -0.000437875", \
            "0.00034472, 0.000344713, 0.00034485, 0.000344818, 0.000344675, 0.000344633, 0.000344831", \
            "0.00240718, 0.00240697, 0.00240696, 0.00240715, 0.00240695, 0.0024071, 0.00240696" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0182161, 0.0182162, 0.018217, 0.0182161, 0.0182163, 0.0182162, 0.0182162", \
            "0.0180262, 0.0180271, 0.0180264, 0.0180262, 0.0180269, 0.0180273, 0.0180272", \
            "0.0179357, 0.0179354, 0.0179355, 0.0179352, 0.0179347, 0.017935, 0.017935", \
            "0.0180265, 0.0180266, 0.0180262, 0.0180258, 0.0180261, 0.0180262, 0.0180262", \
            "0.0183861, 0.0183838, 0.0183857, 0.0183851, 0.0183852, 0.018384, 0.0183853", \
            "0.0193538, 0.0193536, 0.0193536, 0.0193539, 0.0193536, 0.0193543, 0.0193536", \
            "0.0216467, 0.0216466, 0.0216464, 0.0216465, 0.0216463, 0.0216464, 0.0216468" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          values ( \
            "0.112272, 0.111799, 0.111756, 0.112132, 0.112492, 0.112769, 0.112921", \
            "0.112215, 0.11174, 0.111696, 0.112075, 0.112437, 0.112715, 0.112865", \
            "0.112256, 0.111772, 0.111703, 0.112076, 0.11245, 0.112741, 0.112899", \
            "0.113402, 0.112857, 0.112673, 0.11296, 0.113341, 0.113677, 0.113878", \
            "0.119389, 0.118462, 0.11773, 0.117506, 0.117606, 0.117859, 0.118061", \
            "0.134603, 0.13287, 0.1311, 0.129718, 0.128847, 0.128471, 0.128375", \
            "0.161854, 0.158992, 0.155849, 0.152767, 0.150103, 0.148127, 0.146961" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.161949, 0.158467, 0.153898, 0.149021, 0.144964, 0.141576, 0.138887", \
            "0.160262, 0.15678, 0.152216, 0.14735, 0.143292, 0.139893, 0.137198", \
            "0.158092, 0.154601, 0.150034, 0.145164, 0.141095, 0.137683, 0.134984", \
            "0.156125, 0.152633, 0.148061, 0.143184, 0.139105, 0.135679, 0.132975", \
            "0.155065, 0.151573, 0.147004, 0.142124, 0.138036, 0.134598, 0.131892", \
            "0.15322, 0.149726, 0.14515, 0.140267, 0.136162, 0.132716, 0.130011", \
            "0.152665, 0.149132, 0.144483, 0.139489, 0.135261, 0.13169, 0.128892" \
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
    cell_leakage_power : 63.3536;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 40.5497;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.87808;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 82.6007;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.6787;
    }
    pin (A) {
      direction : input;
      level_shifter_data_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0144863;
      rise_capacitance : 0.0144834;
      fall_capacitance : 0.0144892;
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
            "0.147131, 0.169973, 0.206967, 0.273301, 0.39523, 0.635132, 1.11153", \
            "0.15728, 0.180125, 0.217119, 0.283449, 0.405383, 0.645291, 1.12168", \
            "0.177572, 0.200406, 0.237384, 0.303702, 0.425623, 0.66553, 1.14193", \
            "0.219463, 0.242264, 0.279153, 0.34539, 0.467278, 0.707205, 1.18364", \
            "0.302344, 0.324901, 0.361406, 0.427173, 0.54876, 0.788589, 1.26504", \
            "0.465914, 0.49014, 0.527488, 0.592062, 0.712065, 0.950815, 1.42672", \
            "0.751465, 0.780705, 0.824652, 0.893166, 1.01094, 1.24685, 1.72077" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0445154, 0.0653172, 0.104671, 0.19013, 0.357434, 0.693193, 1.36612", \
            "0.0445018, 0.0653573, 0.104536, 0.190157, 0.357448, 0.693203, 1.36611", \
            "0.0444732, 0.0653399, 0.104589, 0.19007, 0.357417, 0.693177, 1.3661", \
            "0.0443551, 0.0652931, 0.104574, 0.190032, 0.357356, 0.693153, 1.3661", \
            "0.0444754, 0.0654597, 0.104717, 0.190156, 0.357323, 0.693123, 1.36609", \
            "0.0532259, 0.0734169, 0.110128, 0.191801, 0.35734, 0.693106, 1.36609", \
            "0.0723117, 0.0947766, 0.132038, 0.205235, 0.36055, 0.693282, 1.36609" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.716681, 0.754891, 0.815665, 0.914645, 1.05806, 1.28639, 1.68542", \
            "0.716706, 0.754939, 0.815705, 0.914751, 1.05816, 1.2865, 1.68553", \
            "0.724246, 0.762431, 0.823207, 0.922242, 1.06566, 1.29398, 1.69302", \
            "0.748243, 0.786409, 0.847148, 0.946155, 1.08956, 1.31788, 1.71691", \
            "0.790671, 0.82886, 0.889581, 0.988566, 1.13196, 1.36025, 1.75929", \
            "0.853054, 0.891189, 0.951904, 1.05075, 1.19385, 1.42201, 1.821", \
            "0.935488, 0.973516, 1.03423, 1.13317, 1.2765, 1.50476, 1.90379" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.102223, 0.135466, 0.188589, 0.269342, 0.388475, 0.60833, 1.07293", \
            "0.10226, 0.135501, 0.188593, 0.269369, 0.38855, 0.608379, 1.07294", \
            "0.102456, 0.135595, 0.188574, 0.269389, 0.38858, 0.608411, 1.07295", \
            "0.102448, 0.135599, 0.188572, 0.269439, 0.388631, 0.608445, 1.07297", \
            "0.102464, 0.135547, 0.188623, 0.269445, 0.388662, 0.608457, 1.07298", \
            "0.102354, 0.135551, 0.188476, 0.269022, 0.388122, 0.608135, 1.07286", \
            "0.102154, 0.135465, 0.188743, 0.269637, 0.388749, 0.608554, 1.07301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "-0.000403401, -0.000403282, -0.000403266, -0.000403293, -0.000403268, -0.000403253, -0.000403245", \
            "-0.000544167, -0.000544116, -0.00054409, -0.000544084, -0.000544052, -0.000544084, -0.000543988", \
            "-0.000672985, -0.00067278, -0.000672972, -0.000672958, -0.000672962, -0.000672933, -0.000672918", \
            "-0.000697312, -0.000697328, -0.000697311, -0.000697305, -0.000697275, -0.000697258, -0.000697219", \
            "-0.000470499, -0.000470514, -0.000470816, -0.000470499, -0.000470806, -0.000470658, -0.000470582", \
            "0.000318577, 0.000318617, 0.000318589, 0.000318528, 0.000318536, 0.000318605, 0.000318739", \
            "0.00238963, 0.00238959, 0.00238967, 0.00238985, 0.00238982, 0.0023896, 0.00238973" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.0195467, 0.019547, 0.0195464, 0.0195464, 0.0195472, 0.0195471, 0.0195465", \
            "0.0193532, 0.0193525, 0.0193525, 0.019353, 0.0193524, 0.0193529, 0.0193529", \
            "0.0192558, 0.0192561, 0.0192562, 0.0192564, 0.0192564, 0.0192567, 0.0192564", \
            "0.0193401, 0.01934, 0.0193399, 0.0193399, 0.0193397, 0.0193398, 0.0193398", \
            "0.0196964, 0.0196954, 0.0196958, 0.0196957, 0.0196963, 0.0196949, 0.019695", \
            "0.020649, 0.0206492, 0.020649, 0.0206492, 0.0206494, 0.0206491, 0.0206491", \
            "0.0229161, 0.0229161, 0.0229159, 0.0229158, 0.0229158, 0.0229156, 0.0229165" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template) {
          values ( \
            "0.136155, 0.135092, 0.134406, 0.13429, 0.134371, 0.134528, 0.134627", \
            "0.135987, 0.134925, 0.134241, 0.134126, 0.134213, 0.134368, 0.134465", \
            "0.135581, 0.134527, 0.133837, 0.133722, 0.133818, 0.133982, 0.134083", \
            "0.135599, 0.134547, 0.133824, 0.133663, 0.133763, 0.133961, 0.134094", \
            "0.139075, 0.137903, 0.136912, 0.136434, 0.136338, 0.13649, 0.136648", \
            "0.152968, 0.151053, 0.149111, 0.147455, 0.146319, 0.145751, 0.145549", \
            "0.18169, 0.178569, 0.175117, 0.171586, 0.168427, 0.165958, 0.164416" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.18815, 0.184732, 0.179861, 0.174161, 0.169168, 0.16476, 0.160948", \
            "0.185989, 0.182571, 0.177704, 0.17201, 0.167009, 0.162591, 0.158774", \
            "0.183431, 0.179996, 0.17512, 0.169419, 0.164409, 0.159976, 0.156157", \
            "0.181175, 0.177736, 0.172853, 0.167142, 0.162118, 0.157671, 0.153846", \
            "0.180125, 0.176684, 0.171802, 0.166084, 0.16105, 0.156592, 0.152769", \
            "0.179476, 0.176033, 0.171146, 0.165434, 0.160396, 0.155934, 0.152119", \
            "0.178934, 0.175475, 0.170567, 0.164822, 0.159748, 0.155253, 0.151416" \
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
