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
      capacitance : 0.00345907;
      rise_capacitance : 0.00345941;
      fall_capacitance : 0.00345874;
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
            "0.0165408, 0.0224112, 0.033653, 0.0556325, 0.0963951, 0.177592, 0.339893", \
            "0.0248391, 0.0305436, 0.041772, 0.0638804, 0.104802, 0.186116, 0.348514", \
            "0.0360236, 0.0453702, 0.0588887, 0.0808731, 0.121845, 0.203292, 0.365781", \
            "0.0493263, 0.063921, 0.0851401, 0.114806, 0.156452, 0.237868, 0.400425", \
            "0.0644677, 0.0854291, 0.116827, 0.16141, 0.219111, 0.303282, 0.465779", \
            "0.0828784, 0.112076, 0.1569, 0.222458, 0.309015, 0.427613, 0.597026", \
            "0.104077, 0.14412, 0.206457, 0.299542, 0.426352, 0.603985, 0.844512" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0119772, 0.0198723, 0.0356274, 0.0671895, 0.126038, 0.243806, 0.479412", \
            "0.0142913, 0.020685, 0.035669, 0.0671766, 0.126117, 0.243767, 0.479409", \
            "0.0242239, 0.0299671, 0.0407586, 0.0681937, 0.126002, 0.24382, 0.479411", \
            "0.0386008, 0.0476844, 0.0607911, 0.0816529, 0.130149, 0.243803, 0.479383", \
            "0.0588005, 0.0723187, 0.0920265, 0.119478, 0.158762, 0.253712, 0.479399", \
            "0.0895425, 0.109335, 0.138852, 0.180256, 0.233362, 0.312523, 0.500867", \
            "0.139301, 0.167098, 0.20964, 0.271175, 0.351709, 0.461086, 0.620453" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0139525, 0.0181891, 0.0262929, 0.0421705, 0.0716692, 0.130467, 0.248041", \
            "0.0222171, 0.0268556, 0.0350142, 0.0509637, 0.0805558, 0.139452, 0.257058", \
            "0.032982, 0.0409445, 0.0523608, 0.068933, 0.0985072, 0.157469, 0.275124", \
            "0.0462847, 0.0589171, 0.0771806, 0.102307, 0.134904, 0.193777, 0.311458", \
            "0.0618449, 0.0805551, 0.108037, 0.146555, 0.195724, 0.262599, 0.380123", \
            "0.0811445, 0.108066, 0.148529, 0.206306, 0.281231, 0.382372, 0.517891", \
            "0.104194, 0.141902, 0.199573, 0.283915, 0.396113, 0.5502, 0.755497" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00810462, 0.0134352, 0.0240838, 0.0453848, 0.0853331, 0.164783, 0.3238", \
            "0.0109855, 0.014802, 0.0242557, 0.0454063, 0.0852607, 0.164792, 0.323796", \
            "0.0197875, 0.0240745, 0.0308138, 0.0475631, 0.0852888, 0.164779, 0.323803", \
            "0.0332472, 0.0400258, 0.0497825, 0.0637245, 0.0929807, 0.165148, 0.32379", \
            "0.0528119, 0.0635421, 0.0785612, 0.0990077, 0.125716, 0.181643, 0.324856", \
            "0.0837481, 0.100015, 0.123266, 0.154898, 0.194584, 0.249355, 0.359486", \
            "0.133913, 0.158012, 0.193387, 0.242376, 0.304053, 0.385744, 0.496599" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.00427066, 0.00439482, 0.00450164, 0.00457041, 0.00463131, 0.00466276, 0.00467923", \
            "0.00410934, 0.00419514, 0.00431218, 0.00442713, 0.0045405, 0.0046097, 0.00464927", \
            "0.00411391, 0.00413582, 0.00418887, 0.00428277, 0.00441643, 0.00452402, 0.00459613", \
            "0.00430027, 0.00426596, 0.00424679, 0.00423657, 0.00432021, 0.00442528, 0.00451965", \
            "0.00480051, 0.00468618, 0.00456544, 0.00447049, 0.00439689, 0.00441265, 0.00447811", \
            "0.00598963, 0.00575637, 0.0054719, 0.00518079, 0.00492002, 0.00470138, 0.00459921", \
            "0.0086223, 0.00822379, 0.00769322, 0.00706475, 0.00643164, 0.00581571, 0.00530037" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.00048462, -0.000365281, -0.000272147, -0.00021371, -0.000182369, -0.000165332, -0.000156264", \
            "-0.000675899, -0.000565062, -0.000432558, -0.000318314, -0.000243518, -0.000198619, -0.000173463", \
            "-0.000712971, -0.000663135, -0.00056992, -0.000444091, -0.000334044, -0.000253515, -0.000203981", \
            "-0.000551007, -0.000573452, -0.000568204, -0.000511211, -0.000418165, -0.000320671, -0.000246534", \
            "-6.85423e-05, -0.000178025, -0.000288287, -0.0003651, -0.000379911, -0.000337743, -0.000273899", \
            "0.00110748, 0.000869412, 0.000583268, 0.000290211, 5.18138e-05, -0.000106757, -0.000170976", \
            "0.00373277, 0.00332459, 0.00277128, 0.00211983, 0.00148293, 0.000897678, 0.000448249" \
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
