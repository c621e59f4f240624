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
