/* thickcell__ss_100C_3v00: written by thickcell.characterise from ngspice runs on the netlists of signoff extract.
   Inputs are straight ramps. Delays are taken at 50 % of the supply, and slews from
   20 % to 80 %, on both edges. */
library ("thickcell__ss_100C_3v00") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 100;
  operating_conditions ("ss_100C_3v00") {
    process : 1;
    voltage : 3;
    temperature : 100;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_3v00";
  voltage_map ("VDD", 3);
  voltage_map ("VSS", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  lu_table_template ("delay_5x5") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
  }
  power_lut_template ("energy_5x5") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
  }
  power_lut_template ("energy_5") {
    variable_1 : "input_transition_time";
    index_1 ("0.03, 0.1, 0.3, 1, 3");
  }
  cell ("INV_1") {
    area : 6.3936;
    cell_leakage_power : 0.0875316;
    leakage_power () {
      when : "!A";
      value : 0.16388;
    }
    leakage_power () {
      when : "A";
      value : 0.0111833;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00366868;
      rise_capacitance : 0.00366853;
      fall_capacitance : 0.00366883;
      max_transition : 3;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0784984, 0.148936, 0.325134, 0.660919, 1.39826", \
                  "0.100853, 0.170232, 0.347356, 0.684076, 1.42214", \
                  "0.154748, 0.241486, 0.416122, 0.752205, 1.4905", \
                  "0.27218, 0.406752, 0.657895, 1.00594, 1.7379", \
                  "0.514773, 0.721924, 1.09392, 1.62418, 2.4806");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0718842, 0.16957, 0.423514, 0.91191, 1.98637", \
                  "0.0754657, 0.169565, 0.423527, 0.911905, 1.98637", \
                  "0.119256, 0.19556, 0.424507, 0.911916, 1.98638", \
                  "0.209658, 0.326281, 0.545732, 0.952402, 1.98638", \
                  "0.412588, 0.577064, 0.889927, 1.35684, 2.21421");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.057874, 0.104387, 0.221745, 0.44608, 0.938983", \
                  "0.0767177, 0.124077, 0.242063, 0.466818, 0.960078", \
                  "0.0994844, 0.173955, 0.302541, 0.526966, 1.02022", \
                  "0.10912, 0.233182, 0.450875, 0.741183, 1.23547", \
                  "0.0370207, 0.234386, 0.582547, 1.04971, 1.78775");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0442619, 0.104561, 0.261537, 0.563479, 1.2278", \
                  "0.0529681, 0.105401, 0.261545, 0.563483, 1.22782", \
                  "0.0957215, 0.149411, 0.273901, 0.563481, 1.22782", \
                  "0.200484, 0.285125, 0.439743, 0.666328, 1.24375", \
                  "0.423943, 0.569773, 0.807223, 1.13193, 1.66777");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0270126, 0.028239, 0.0289041, 0.029152, 0.02948", \
                  "0.0262483, 0.0271432, 0.0281846, 0.0287466, 0.0290187", \
                  "0.0287756, 0.0281423, 0.0281093, 0.0284871, 0.0288486", \
                  "0.0435196, 0.0401253, 0.0360642, 0.0331226, 0.0312093", \
                  "0.0921292, 0.0848582, 0.0739906, 0.0630306, 0.0517194");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("-0.00524617, -0.00429923, -0.00401396, -0.00398067, -0.00409983", \
                  "-0.00622416, -0.0052576, -0.00446465, -0.00408335, -0.00388535", \
                  "-0.0044418, -0.0046909, -0.00443867, -0.00414868, -0.0039341", \
                  "0.0097934, 0.00608367, 0.00228088, -9.10924e-05, -0.00169844", \
                  "0.0584119, 0.0504284, 0.0381518, 0.0267368, 0.0163317");
        }
      }
    }
  }
  cell ("MAJ3_1") {
    area : 34.0992;
    cell_leakage_power : 0.226489;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.107088;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.3096;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.301761;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.187825;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.311751;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.200914;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.207803;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.185172;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00681619;
      rise_capacitance : 0.0068097;
      fall_capacitance : 0.00682268;
      max_transition : 3;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("-0.0279439, -0.0287858, -0.0291951, -0.0294127, -0.0295143");
        }
        fall_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("0.0301933, 0.0301187, 0.0300335, 0.0299915, 0.0299686");
        }
      }
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00661883;
      rise_capacitance : 0.00661932;
      fall_capacitance : 0.00661835;
      max_transition : 3;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("-0.0214965, -0.0218316, -0.0220395, -0.0221764, -0.0222566");
        }
        fall_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("0.0251901, 0.0251482, 0.0251089, 0.0250864, 0.0250635");
        }
      }
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00346542;
      rise_capacitance : 0.0034654;
      fall_capacitance : 0.00346543;
      max_transition : 3;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("-0.00484785, -0.00488321, -0.00487549, -0.00489505, -0.00496669");
        }
        fall_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("0.0154722, 0.0155155, 0.0155035, 0.0154892, 0.0154414");
        }
      }
    }
    pin ("X") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A&B) | (B&C) | (A&C)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.377702, 0.463633, 0.651444, 0.992103, 1.73246", \
                  "0.388662, 0.474477, 0.662112, 1.00251, 1.74287", \
                  "0.420347, 0.50586, 0.693166, 1.03353, 1.77393", \
                  "0.505788, 0.594717, 0.784425, 1.12545, 1.86586", \
                  "0.582552, 0.682292, 0.88427, 1.23021, 1.97291");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.122922, 0.214266, 0.453747, 0.933879, 2.00569", \
                  "0.122695, 0.213953, 0.453278, 0.933341, 2.00515", \
                  "0.122651, 0.213967, 0.453261, 0.93322, 2.00494", \
                  "0.134613, 0.225921, 0.460935, 0.936344, 2.00542", \
                  "0.169432, 0.266121, 0.493575, 0.954251, 2.015");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.494576, 0.57436, 0.728525, 0.972498, 1.47256", \
                  "0.509903, 0.589668, 0.743828, 0.987838, 1.48784", \
                  "0.551344, 0.629721, 0.783172, 1.02758, 1.52756", \
                  "0.682639, 0.765599, 0.923772, 1.16945, 1.6697", \
                  "1.02046, 1.11311, 1.28527, 1.54362, 2.05132");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.122596, 0.185936, 0.331698, 0.611393, 1.25609", \
                  "0.122548, 0.185868, 0.331611, 0.611265, 1.25595", \
                  "0.12254, 0.185946, 0.331612, 0.611142, 1.25578", \
                  "0.135593, 0.198698, 0.341111, 0.616498, 1.25676", \
                  "0.168748, 0.233833, 0.380532, 0.650184, 1.27678");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.38063, 0.466618, 0.654579, 0.995295, 1.73583", \
                  "0.396394, 0.482272, 0.670106, 1.01072, 1.75122", \
                  "0.446247, 0.531863, 0.719274, 1.05974, 1.80017", \
                  "0.585995, 0.673527, 0.8625, 1.20261, 1.94282", \
                  "0.749581, 0.846265, 1.04165, 1.38302, 2.12522");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.122992, 0.214764, 0.453845, 0.933985, 2.00574", \
                  "0.122808, 0.21475, 0.453477, 0.933622, 2.00549", \
                  "0.122805, 0.215146, 0.453235, 0.933194, 2.00492", \
                  "0.137746, 0.235063, 0.470419, 0.939265, 2.00512", \
                  "0.173944, 0.277079, 0.51271, 0.967371, 2.02002");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.494837, 0.574714, 0.728977, 0.973045, 1.47305", \
                  "0.505316, 0.585158, 0.73946, 0.983573, 1.48367", \
                  "0.554031, 0.633639, 0.787722, 1.03176, 1.53177", \
                  "0.767283, 0.849016, 1.00507, 1.24981, 1.74987", \
                  "1.22011, 1.31038, 1.47631, 1.72942, 2.23648");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.122602, 0.194103, 0.3501, 0.630974, 1.26521", \
                  "0.122621, 0.193982, 0.350056, 0.630945, 1.2652", \
                  "0.122519, 0.193681, 0.349876, 0.630821, 1.26515", \
                  "0.134316, 0.205949, 0.368472, 0.643792, 1.26918", \
                  "0.172257, 0.235945, 0.400806, 0.685841, 1.30894");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.328515, 0.412846, 0.598568, 0.937313, 1.6763", \
                  "0.34602, 0.430331, 0.616071, 0.954913, 1.69401", \
                  "0.398288, 0.482201, 0.667592, 1.00653, 1.74589", \
                  "0.518811, 0.605298, 0.792814, 1.13231, 1.87135", \
                  "0.625642, 0.722662, 0.918512, 1.25938, 1.99975");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.123902, 0.215617, 0.453407, 0.931093, 2.00305", \
                  "0.123937, 0.215632, 0.453406, 0.931091, 2.00305", \
                  "0.12451, 0.216351, 0.453766, 0.931151, 2.00306", \
                  "0.141752, 0.233625, 0.465995, 0.936304, 2.00315", \
                  "0.182093, 0.278401, 0.50142, 0.955201, 2.0128");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.40971, 0.488259, 0.641723, 0.888262, 1.39537", \
                  "0.424163, 0.502663, 0.656151, 0.901757, 1.40898", \
                  "0.479657, 0.557938, 0.711336, 0.958519, 1.4659", \
                  "0.684413, 0.764706, 0.921739, 1.1678, 1.67586", \
                  "1.09268, 1.18263, 1.34873, 1.60455, 2.12302");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.127591, 0.199078, 0.353252, 0.632584, 1.26572", \
                  "0.127582, 0.199095, 0.353248, 0.632583, 1.26572", \
                  "0.127577, 0.199335, 0.353403, 0.632623, 1.26571", \
                  "0.147202, 0.217126, 0.367515, 0.640482, 1.26819", \
                  "0.199694, 0.267113, 0.409016, 0.674844, 1.29267");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0249949, 0.0250913, 0.0256338, 0.0263175, 0.0248522", \
                  "0.023469, 0.0236002, 0.0242576, 0.0252031, 0.0255999", \
                  "0.0223606, 0.0223438, 0.0229685, 0.0236767, 0.0242752", \
                  "0.028284, 0.0275446, 0.0273396, 0.0277223, 0.0282525", \
                  "0.0639556, 0.0618316, 0.0597928, 0.0587691, 0.0585307");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.110177, 0.109507, 0.109759, 0.110089, 0.110834", \
                  "0.109073, 0.108487, 0.108609, 0.108848, 0.109161", \
                  "0.108004, 0.107355, 0.107379, 0.107673, 0.107927", \
                  "0.113472, 0.112069, 0.111497, 0.111529, 0.111792", \
                  "0.149206, 0.146298, 0.144115, 0.1432, 0.14294");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0280668, 0.0283483, 0.0289838, 0.0295224, 0.0299357", \
                  "0.0274761, 0.0271218, 0.0281052, 0.0290757, 0.0295148", \
                  "0.0257596, 0.0258123, 0.0264906, 0.0272096, 0.0277289", \
                  "0.0311522, 0.0304412, 0.0302861, 0.0306792, 0.0311959", \
                  "0.064014, 0.0618512, 0.0598246, 0.0588263, 0.0585812");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.101174, 0.100617, 0.100816, 0.101084, 0.101359", \
                  "0.0998991, 0.0992506, 0.0993986, 0.099558, 0.0994688", \
                  "0.0983268, 0.0977309, 0.0977755, 0.0980207, 0.0979043", \
                  "0.104172, 0.102796, 0.102256, 0.102282, 0.102485", \
                  "0.1377, 0.134702, 0.132445, 0.131469, 0.131134");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0330353, 0.0332801, 0.0339383, 0.0344923, 0.0345711", \
                  "0.0327517, 0.0329764, 0.033728, 0.0343333, 0.034694", \
                  "0.033025, 0.0330231, 0.0336104, 0.0342619, 0.0347252", \
                  "0.0410362, 0.0400503, 0.039557, 0.0397252, 0.0401219", \
                  "0.0744502, 0.0719684, 0.0694758, 0.0680616, 0.0674789");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0788514, 0.0783827, 0.0783995, 0.0785165, 0.0788989", \
                  "0.0778777, 0.0774403, 0.0774383, 0.0774741, 0.0776743", \
                  "0.0777944, 0.0771539, 0.0771762, 0.0773695, 0.0774457", \
                  "0.0867779, 0.0851465, 0.08432, 0.0841728, 0.0842427", \
                  "0.120874, 0.117405, 0.114611, 0.1132, 0.112523");
        }
      }
    }
  }
  cell ("XOR3_1") {
    area : 63.936;
    cell_leakage_power : 0.491501;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.625548;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.62583;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.627216;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.354528;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.630282;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.357594;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.355365;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.355647;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00614795;
      rise_capacitance : 0.00611342;
      fall_capacitance : 0.00618249;
      max_transition : 3;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00674327;
      rise_capacitance : 0.00676564;
      fall_capacitance : 0.00672091;
      max_transition : 3;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00656866;
      rise_capacitance : 0.00659154;
      fall_capacitance : 0.00654578;
      max_transition : 3;
    }
    pin ("X") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A ^ B ^ C";
      max_capacitance : 0.0614808;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B&C | B&!C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.948766, 1.09925, 1.48919, 2.23906, 3.8906", \
                  "0.966066, 1.11656, 1.50656, 2.25645, 3.90813", \
                  "1.00744, 1.15791, 1.54793, 2.29787, 3.94967", \
                  "1.14196, 1.29217, 1.68228, 2.43276, 4.08487", \
                  "1.45987, 1.60956, 1.99846, 2.74932, 4.40227");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.287532, 0.50716, 1.07784, 2.16785, 4.55773", \
                  "0.287523, 0.507146, 1.07785, 2.16786, 4.55774", \
                  "0.287535, 0.507148, 1.07785, 2.16785, 4.55774", \
                  "0.287203, 0.506672, 1.07759, 2.16778, 4.55773", \
                  "0.284546, 0.502543, 1.07396, 2.16607, 4.55736");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.865554, 0.983815, 1.2452, 1.70061, 2.67244", \
                  "0.885071, 1.00334, 1.26478, 1.7202, 2.69221", \
                  "0.930786, 1.04908, 1.31055, 1.76599, 2.73801", \
                  "1.01026, 1.12845, 1.38984, 1.84527, 2.81736", \
                  "1.19559, 1.27712, 1.44331, 1.88123, 2.85228");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.282896, 0.400984, 0.698203, 1.28176, 2.60616", \
                  "0.282889, 0.40097, 0.6982, 1.28176, 2.60616", \
                  "0.282889, 0.400985, 0.698188, 1.28176, 2.60616", \
                  "0.280595, 0.399347, 0.697289, 1.28141, 2.6061", \
                  "0.277427, 0.396247, 0.694669, 1.27894, 2.60499");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B&!C | B&C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("1.0567, 1.20704, 1.59712, 2.34798, 4.00149", \
                  "1.07621, 1.22655, 1.61667, 2.36754, 4.02123", \
                  "1.12191, 1.27223, 1.66236, 2.41324, 4.06692", \
                  "1.20165, 1.35204, 1.74215, 2.49288, 4.14644", \
                  "1.24105, 1.39151, 1.78163, 2.53234, 4.18573");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.287123, 0.506649, 1.07748, 2.1677, 4.55768", \
                  "0.287126, 0.506642, 1.07748, 2.16769, 4.55769", \
                  "0.287132, 0.506624, 1.07748, 2.1677, 4.55769", \
                  "0.288065, 0.506749, 1.07758, 2.16772, 4.5577", \
                  "0.318644, 0.51576, 1.07786, 2.16789, 4.5578");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.994737, 1.07453, 1.23797, 1.59213, 2.56399", \
                  "1.00865, 1.08845, 1.25192, 1.60957, 2.58159", \
                  "1.04647, 1.12626, 1.28973, 1.65102, 2.62316", \
                  "1.19047, 1.27022, 1.43369, 1.7873, 2.75938", \
                  "1.55147, 1.63119, 1.79468, 2.13656, 3.112");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.276226, 0.395184, 0.693894, 1.27917, 2.60486", \
                  "0.276239, 0.395179, 0.693892, 1.27917, 2.60487", \
                  "0.276331, 0.395261, 0.69393, 1.27917, 2.60487", \
                  "0.284521, 0.401327, 0.697206, 1.28044, 2.60508", \
                  "0.323549, 0.440691, 0.73153, 1.30291, 2.61318");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A&C | A&!C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.989381, 1.13968, 1.52966, 2.27974, 3.93151", \
                  "1.00857, 1.15889, 1.54891, 2.29908, 3.95093", \
                  "1.05365, 1.20395, 1.59399, 2.34421, 3.99618", \
                  "1.19348, 1.34357, 1.73366, 2.48431, 4.13655", \
                  "1.58125, 1.73931, 2.1376, 2.89425, 4.55227");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.287105, 0.506624, 1.07749, 2.1677, 4.55769", \
                  "0.287124, 0.50664, 1.07749, 2.16769, 4.55769", \
                  "0.287137, 0.506616, 1.07749, 2.1677, 4.5577", \
                  "0.286936, 0.506311, 1.07731, 2.16765, 4.55769", \
                  "0.284643, 0.502607, 1.07401, 2.1661, 4.5574");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.815642, 0.932974, 1.19314, 1.64771, 2.61909", \
                  "0.834386, 0.95174, 1.21195, 1.66656, 2.63809", \
                  "0.878084, 0.995445, 1.25568, 1.71031, 2.68188", \
                  "0.937542, 1.05488, 1.31513, 1.76978, 2.74135", \
                  "1.04006, 1.12172, 1.28858, 1.74232, 2.71211");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.276599, 0.395769, 0.694493, 1.27948, 2.60493", \
                  "0.276609, 0.395758, 0.694492, 1.27949, 2.60493", \
                  "0.276636, 0.395788, 0.694501, 1.27948, 2.60494", \
                  "0.276079, 0.395424, 0.694323, 1.27942, 2.60493", \
                  "0.275355, 0.394072, 0.692542, 1.27709, 2.60259");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A&!C | A&C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("1.00737, 1.15788, 1.54798, 2.29862, 3.95204", \
                  "1.02613, 1.17663, 1.56677, 2.31746, 3.97103", \
                  "1.06984, 1.22032, 1.61047, 2.36115, 4.01475", \
                  "1.12961, 1.2801, 1.67021, 2.42086, 4.07436", \
                  "1.1048, 1.25533, 1.64549, 2.39617, 4.04962");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.287518, 0.507149, 1.07785, 2.16786, 4.55773", \
                  "0.287525, 0.507153, 1.07785, 2.16786, 4.55773", \
                  "0.287534, 0.507147, 1.07785, 2.16787, 4.55774", \
                  "0.287544, 0.507182, 1.07788, 2.16787, 4.55774", \
                  "0.315826, 0.515572, 1.07806, 2.16805, 4.55786");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.986351, 1.06614, 1.22961, 1.63628, 2.60871", \
                  "0.993674, 1.07347, 1.23692, 1.65563, 2.62814", \
                  "1.05055, 1.13033, 1.29378, 1.70078, 2.67341", \
                  "1.26401, 1.34374, 1.50719, 1.84135, 2.81393", \
                  "1.71569, 1.79539, 1.95885, 2.23113, 3.20085");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.282462, 0.400357, 0.697577, 1.28141, 2.60608", \
                  "0.282488, 0.400381, 0.697578, 1.28141, 2.60609", \
                  "0.282564, 0.400443, 0.697601, 1.28142, 2.60608", \
                  "0.28861, 0.404796, 0.700019, 1.28238, 2.60625", \
                  "0.325983, 0.441626, 0.731224, 1.30234, 2.61345");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A&B | A&!B";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.316046, 0.469371, 0.86313, 1.61707, 3.27362", \
                  "0.335489, 0.490066, 0.885092, 1.63981, 3.29676", \
                  "0.38339, 0.538223, 0.934342, 1.69013, 3.34793", \
                  "0.498612, 0.675535, 1.07758, 1.82998, 3.48607", \
                  "0.788829, 1.00378, 1.47513, 2.27823, 3.90982");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.298628, 0.516991, 1.08293, 2.16929, 4.55779", \
                  "0.298935, 0.517136, 1.083, 2.16933, 4.5578", \
                  "0.30195, 0.517913, 1.08308, 2.16935, 4.55781", \
                  "0.393651, 0.584724, 1.10622, 2.16951, 4.55784", \
                  "0.651381, 0.850878, 1.35902, 2.32107, 4.5868");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.192776, 0.288355, 0.524867, 0.97003, 1.94078", \
                  "0.205512, 0.301601, 0.538603, 0.984016, 1.95511", \
                  "0.240577, 0.336187, 0.57352, 1.01924, 1.9906", \
                  "0.303708, 0.429409, 0.697178, 1.14431, 2.11402", \
                  "0.318535, 0.506983, 0.885909, 1.45164, 2.48592");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.201716, 0.325093, 0.644521, 1.2569, 2.60088", \
                  "0.201091, 0.325126, 0.644659, 1.25699, 2.60089", \
                  "0.213983, 0.329611, 0.64415, 1.25679, 2.60085", \
                  "0.331868, 0.438461, 0.70684, 1.27266, 2.60003", \
                  "0.640921, 0.771711, 1.05549, 1.56787, 2.73093");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A&!B | A&B";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.329668, 0.488912, 0.887948, 1.64399, 3.30128", \
                  "0.348686, 0.507691, 0.907248, 1.66373, 3.32135", \
                  "0.395095, 0.552107, 0.952203, 1.71036, 3.36926", \
                  "0.457303, 0.609766, 1.00622, 1.76427, 3.42472", \
                  "0.430436, 0.578982, 0.960895, 1.71242, 3.37091");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.254618, 0.473784, 1.04009, 2.1259, 4.51376", \
                  "0.254616, 0.473769, 1.04007, 2.12606, 4.51385", \
                  "0.255035, 0.473721, 1.0401, 2.12606, 4.51388", \
                  "0.263638, 0.475899, 1.04124, 2.12641, 4.51389", \
                  "0.285867, 0.480527, 1.03608, 2.12615, 4.51509");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.416755, 0.496622, 0.660048, 0.932333, 1.5049", \
                  "0.426084, 0.506007, 0.669613, 0.942001, 1.51467", \
                  "0.485192, 0.564874, 0.72866, 1.00126, 1.57412", \
                  "0.692226, 0.77533, 0.945102, 1.21982, 1.79284", \
                  "1.12974, 1.21908, 1.39694, 1.68016, 2.26121");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.138465, 0.209954, 0.380615, 0.710439, 1.46344", \
                  "0.138491, 0.210011, 0.380649, 0.71048, 1.46351", \
                  "0.138849, 0.210195, 0.380685, 0.710499, 1.46357", \
                  "0.155746, 0.226516, 0.392757, 0.715586, 1.46451", \
                  "0.194292, 0.259421, 0.420599, 0.739311, 1.48286");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C | B&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.166487, 0.166612, 0.167241, 0.163415, 0.138392", \
                  "0.165506, 0.165865, 0.16617, 0.161997, 0.137868", \
                  "0.164153, 0.164621, 0.164859, 0.161476, 0.137641", \
                  "0.16932, 0.169637, 0.170024, 0.167642, 0.14673", \
                  "0.201843, 0.2022, 0.202692, 0.202063, 0.18833");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0984486, 0.0982275, 0.097888, 0.0974866, 0.0968902", \
                  "0.0973942, 0.0968634, 0.09677, 0.0972493, 0.0962883", \
                  "0.0962105, 0.0958934, 0.0956172, 0.0954077, 0.0953528", \
                  "0.101849, 0.101631, 0.101399, 0.101224, 0.10113", \
                  "0.135513, 0.135281, 0.135141, 0.135009, 0.134936");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C | B&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0995447, 0.100147, 0.100512, 0.0969789, 0.0726692", \
                  "0.0985308, 0.0986415, 0.0992607, 0.0965957, 0.072497", \
                  "0.0972211, 0.0976887, 0.0982119, 0.0952791, 0.0722996", \
                  "0.102565, 0.102881, 0.10334, 0.101406, 0.0814163", \
                  "0.135024, 0.135018, 0.135157, 0.134684, 0.122865");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.165604, 0.165427, 0.165523, 0.16533, 0.165085", \
                  "0.164431, 0.164416, 0.164392, 0.163993, 0.16417", \
                  "0.163263, 0.163183, 0.163045, 0.162947, 0.162564", \
                  "0.16822, 0.168052, 0.167856, 0.167735, 0.167686", \
                  "0.20069, 0.20013, 0.199569, 0.199243, 0.199067");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C | A&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.162868, 0.163721, 0.163724, 0.159995, 0.135809", \
                  "0.161609, 0.162033, 0.162319, 0.158563, 0.133962", \
                  "0.161069, 0.161517, 0.161836, 0.158456, 0.134546", \
                  "0.166843, 0.16737, 0.167773, 0.165345, 0.144", \
                  "0.198586, 0.198961, 0.199494, 0.198823, 0.184402");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0969331, 0.0963828, 0.0963627, 0.0961012, 0.0957681", \
                  "0.096209, 0.0958072, 0.0956573, 0.0954993, 0.0952582", \
                  "0.0950915, 0.0949227, 0.0946508, 0.0944155, 0.0943003", \
                  "0.100553, 0.10033, 0.100071, 0.099865, 0.0997138", \
                  "0.132557, 0.132315, 0.132127, 0.131925, 0.131783");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C | A&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0979395, 0.0981933, 0.0987765, 0.0954049, 0.0713199", \
                  "0.0972634, 0.0974755, 0.0980899, 0.0949612, 0.0712358", \
                  "0.0961252, 0.0965892, 0.0970602, 0.0941457, 0.0714049", \
                  "0.101277, 0.101621, 0.102067, 0.100226, 0.0806773", \
                  "0.132246, 0.132294, 0.13247, 0.132072, 0.120935");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.161841, 0.161981, 0.161706, 0.161723, 0.1627", \
                  "0.160635, 0.160414, 0.160258, 0.160158, 0.160041", \
                  "0.160029, 0.159918, 0.159769, 0.159699, 0.159651", \
                  "0.165894, 0.165651, 0.165559, 0.165368, 0.165346", \
                  "0.197367, 0.196787, 0.196217, 0.19591, 0.195798");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B | A&!B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0654535, 0.065609, 0.0657758, 0.0637271, 0.0448348", \
                  "0.0649143, 0.0651822, 0.0654194, 0.0633798, 0.0442263", \
                  "0.0643059, 0.064658, 0.0650597, 0.0634301, 0.0448938", \
                  "0.0678978, 0.0671327, 0.066395, 0.0646397, 0.048158", \
                  "0.0990567, 0.0944115, 0.0872729, 0.080251, 0.0635639");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0089269, 0.00945807, 0.00909723, 0.00900438, 0.00863097", \
                  "0.00727163, 0.00836946, 0.00818467, 0.00856446, 0.00877361", \
                  "0.00753776, 0.00774264, 0.00803874, 0.00828293, 0.00857213", \
                  "0.0130873, 0.011932, 0.0106681, 0.00987167, 0.00936061", \
                  "0.0441811, 0.0394346, 0.0320467, 0.0252365, 0.0192293");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B | A&B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0265163, 0.0278126, 0.0286831, 0.0267964, 0.00737039", \
                  "0.0257073, 0.0269239, 0.027988, 0.0262872, 0.00728892", \
                  "0.0252448, 0.0261321, 0.0273209, 0.0261337, 0.00778647", \
                  "0.0327538, 0.0329246, 0.0335977, 0.033144, 0.0179511", \
                  "0.0670223, 0.0661671, 0.0655499, 0.0652975, 0.0571695");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0878822, 0.0879287, 0.0881042, 0.0880252, 0.0884276", \
                  "0.0861434, 0.0862787, 0.0863862, 0.0862674, 0.0859233", \
                  "0.0863799, 0.0863816, 0.0864773, 0.0864695, 0.0865936", \
                  "0.0958261, 0.0954101, 0.0954125, 0.0953935, 0.0953647", \
                  "0.130097, 0.128523, 0.127625, 0.127351, 0.127159");
        }
      }
    }
  }
}
