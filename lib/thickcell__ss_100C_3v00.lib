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
  cell ("BUF_2") {
    area : 19.1808;
    cell_leakage_power : 0.271306;
    leakage_power () {
      when : "!A";
      value : 0.204575;
    }
    leakage_power () {
      when : "A";
      value : 0.338037;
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
      capacitance : 0.00449733;
      rise_capacitance : 0.00449737;
      fall_capacitance : 0.0044973;
      max_transition : 3;
    }
    pin ("X") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.170106, 0.211442, 0.304583, 0.474914, 0.844976", \
                  "0.189452, 0.230538, 0.323481, 0.494021, 0.864414", \
                  "0.24033, 0.281716, 0.373781, 0.544124, 0.914948", \
                  "0.309418, 0.356517, 0.452156, 0.621994, 0.992896", \
                  "0.335717, 0.391745, 0.503114, 0.679553, 1.0521");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0633806, 0.108169, 0.230351, 0.472955, 1.00999", \
                  "0.0634056, 0.108217, 0.230425, 0.472964, 1.01001", \
                  "0.0694523, 0.11235, 0.231501, 0.473071, 1.00997", \
                  "0.0894844, 0.133242, 0.244035, 0.478549, 1.01206", \
                  "0.127498, 0.176929, 0.286265, 0.504969, 1.0249");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.200329, 0.236825, 0.309137, 0.42757, 0.676058", \
                  "0.221591, 0.257899, 0.330158, 0.448703, 0.697325", \
                  "0.292428, 0.328195, 0.400288, 0.51902, 0.767898", \
                  "0.461067, 0.501634, 0.580339, 0.7035, 0.954449", \
                  "0.784465, 0.834096, 0.92611, 1.05998, 1.31557");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0573449, 0.0879936, 0.161314, 0.304712, 0.631772", \
                  "0.0574073, 0.0881313, 0.161373, 0.304751, 0.631766", \
                  "0.05955, 0.0899163, 0.162398, 0.305117, 0.63182", \
                  "0.083082, 0.112564, 0.181648, 0.318074, 0.636938", \
                  "0.125887, 0.157582, 0.224734, 0.350386, 0.654518");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0457719, 0.0471715, 0.0498334, 0.0511654, 0.0524752", \
                  "0.0452239, 0.046006, 0.0483294, 0.0503714, 0.0511219", \
                  "0.0464555, 0.0468438, 0.0483049, 0.0499893, 0.0514383", \
                  "0.0650639, 0.0637786, 0.0631625, 0.0636416, 0.0647536", \
                  "0.131396, 0.127143, 0.123258, 0.120904, 0.119896");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0869721, 0.0868719, 0.0898183, 0.0910769, 0.0928871", \
                  "0.0847108, 0.0865666, 0.0876415, 0.0897505, 0.0899081", \
                  "0.0875292, 0.0877123, 0.0890296, 0.0903239, 0.0916187", \
                  "0.107534, 0.105394, 0.104661, 0.105086, 0.105889", \
                  "0.173835, 0.168132, 0.163437, 0.161295, 0.160525");
        }
      }
    }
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
  cell ("INV_4") {
    area : 19.1808;
    cell_leakage_power : 0.349089;
    leakage_power () {
      when : "!A";
      value : 0.653577;
    }
    leakage_power () {
      when : "A";
      value : 0.044601;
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
      capacitance : 0.0145664;
      rise_capacitance : 0.0145668;
      fall_capacitance : 0.014566;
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
          values ("0.0586176, 0.0776433, 0.124113, 0.209756, 0.395056", \
                  "0.0824648, 0.0999878, 0.145268, 0.231293, 0.417682", \
                  "0.123578, 0.153035, 0.213662, 0.301335, 0.486059", \
                  "0.224132, 0.269142, 0.361974, 0.502594, 0.738717", \
                  "0.439008, 0.509682, 0.653726, 0.863691, 1.21614");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0453407, 0.0697337, 0.133263, 0.255366, 0.523978", \
                  "0.0540172, 0.073527, 0.133219, 0.255343, 0.52401", \
                  "0.0911116, 0.11727, 0.167392, 0.267806, 0.523996", \
                  "0.170223, 0.206697, 0.28617, 0.410602, 0.624222", \
                  "0.35135, 0.407985, 0.522232, 0.691916, 0.997542");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.04486, 0.0573107, 0.0879203, 0.144752, 0.268328", \
                  "0.0600754, 0.075953, 0.107429, 0.164727, 0.288894", \
                  "0.0721652, 0.0977959, 0.149853, 0.223738, 0.349249", \
                  "0.0632302, 0.105998, 0.192508, 0.317052, 0.520332", \
                  "-0.0353896, 0.0318766, 0.169178, 0.368407, 0.69289");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0279077, 0.0429475, 0.082108, 0.157595, 0.323766", \
                  "0.0417346, 0.0520461, 0.0846562, 0.157587, 0.323723", \
                  "0.0762758, 0.0943654, 0.131663, 0.187665, 0.330174", \
                  "0.16774, 0.19819, 0.257389, 0.343409, 0.489991", \
                  "0.366176, 0.419996, 0.523116, 0.662576, 0.881892");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.107436, 0.110756, 0.114864, 0.117523, 0.120225", \
                  "0.106387, 0.107443, 0.110142, 0.113381, 0.116327", \
                  "0.11932, 0.117726, 0.115651, 0.114779, 0.115499", \
                  "0.182556, 0.176961, 0.167074, 0.155764, 0.143256", \
                  "0.381904, 0.371755, 0.351272, 0.323945, 0.28679");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("-0.0213022, -0.0174897, -0.0153954, -0.0142985, -0.0162334", \
                  "-0.0241198, -0.0223189, -0.0192257, -0.0163544, -0.0141715", \
                  "-0.013827, -0.0151221, -0.0160202, -0.0156273, -0.0143797", \
                  "0.0484391, 0.0422358, 0.031262, 0.0198211, 0.00892305", \
                  "0.247938, 0.23714, 0.214749, 0.183947, 0.142522");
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
  cell ("TIEHI") {
    area : 6.3936;
    cell_leakage_power : 1.66534e-07;
    leakage_power () {
      value : 1.66534e-07;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("HI") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "1";
      driver_type : "pull_up";
      pulling_resistance : 9.153;
    }
  }
  cell ("TIELO") {
    area : 6.3936;
    cell_leakage_power : 1.14492e-07;
    leakage_power () {
      value : 1.14492e-07;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("LO") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "0";
      driver_type : "pull_down";
      pulling_resistance : 4.54807;
    }
  }
  cell ("XOR3_1") {
    area : 63.936;
    cell_leakage_power : 0.492009;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.625848;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.625884;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.628374;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.354534;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.632028;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.358185;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.35559;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.355629;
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
      capacitance : 0.00591126;
      rise_capacitance : 0.00587592;
      fall_capacitance : 0.0059466;
      max_transition : 3;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00653182;
      rise_capacitance : 0.00655371;
      fall_capacitance : 0.00650993;
      max_transition : 3;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00653476;
      rise_capacitance : 0.0065555;
      fall_capacitance : 0.00651402;
      max_transition : 3;
    }
    pin ("X") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A ^ B ^ C";
      max_capacitance : 0.061552;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B&C | B&!C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.918574, 1.06918, 1.45905, 2.20874, 3.86011", \
                  "0.937195, 1.08781, 1.47772, 2.22745, 3.87896", \
                  "0.980667, 1.13128, 1.52119, 2.27098, 3.92259", \
                  "1.116, 1.26637, 1.65638, 2.40674, 4.05866", \
                  "1.43298, 1.58296, 1.97181, 2.72262, 4.37542");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.283153, 0.503514, 1.07493, 2.16526, 4.55527", \
                  "0.283164, 0.503522, 1.07494, 2.16526, 4.55528", \
                  "0.283175, 0.503514, 1.07493, 2.16526, 4.55528", \
                  "0.282745, 0.502961, 1.07462, 2.16517, 4.55527", \
                  "0.279488, 0.498351, 1.07075, 2.16343, 4.55494");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.853552, 0.972004, 1.23308, 1.68824, 2.66039", \
                  "0.872589, 0.99106, 1.25218, 1.70737, 2.67968", \
                  "0.918142, 1.03663, 1.29779, 1.75299, 2.72533", \
                  "0.995316, 1.11372, 1.37484, 1.83005, 2.80244", \
                  "1.16616, 1.24819, 1.41446, 1.85768, 2.83023");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.278264, 0.39659, 0.694253, 1.27903, 2.60491", \
                  "0.27828, 0.396591, 0.694255, 1.27903, 2.6049", \
                  "0.2783, 0.396575, 0.694243, 1.27903, 2.60491", \
                  "0.276198, 0.395207, 0.693518, 1.27876, 2.60487", \
                  "0.272796, 0.392135, 0.691374, 1.27761, 2.60533");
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
          values ("1.041, 1.19147, 1.58148, 2.33216, 3.98542", \
                  "1.06004, 1.21051, 1.60055, 2.35127, 4.00468", \
                  "1.10559, 1.25605, 1.64611, 2.39682, 4.05024", \
                  "1.18305, 1.33358, 1.72357, 2.47416, 4.12745", \
                  "1.21332, 1.36394, 1.75397, 2.50448, 4.15757");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.282663, 0.502909, 1.07451, 2.16509, 4.55523", \
                  "0.282659, 0.502913, 1.07451, 2.16509, 4.55523", \
                  "0.282679, 0.502906, 1.07453, 2.16509, 4.55523", \
                  "0.282774, 0.503039, 1.07459, 2.1651, 4.55523", \
                  "0.309807, 0.506449, 1.07485, 2.1652, 4.55526");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.972688, 1.05294, 1.21634, 1.56487, 2.53698", \
                  "0.98611, 1.06637, 1.2298, 1.58362, 2.55589", \
                  "1.02377, 1.10401, 1.26744, 1.62716, 2.59955", \
                  "1.16652, 1.24671, 1.41014, 1.76445, 2.7368", \
                  "1.52314, 1.6033, 1.76675, 2.11173, 3.08669");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.271394, 0.390639, 0.689886, 1.27643, 2.60359", \
                  "0.271399, 0.390641, 0.689887, 1.27644, 2.60359", \
                  "0.271496, 0.390721, 0.689918, 1.27644, 2.60358", \
                  "0.279913, 0.397047, 0.693277, 1.27768, 2.60378", \
                  "0.318988, 0.436299, 0.726933, 1.29877, 2.61088");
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
          values ("0.976631, 1.12707, 1.51699, 2.26693, 3.91851", \
                  "0.99526, 1.14572, 1.53566, 2.28569, 3.93736", \
                  "1.03993, 1.19038, 1.58034, 2.33043, 3.98221", \
                  "1.17916, 1.3294, 1.71941, 2.46997, 4.12205", \
                  "1.55652, 1.71508, 2.11375, 2.87059, 4.52875");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.282641, 0.502905, 1.07453, 2.16509, 4.55523", \
                  "0.28266, 0.502916, 1.07452, 2.16509, 4.55523", \
                  "0.282668, 0.502917, 1.07453, 2.16509, 4.55524", \
                  "0.282414, 0.502543, 1.0743, 2.16503, 4.55522", \
                  "0.279538, 0.498373, 1.07073, 2.16339, 4.55489");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.794726, 0.912204, 1.172, 1.62632, 2.598", \
                  "0.813419, 0.930919, 1.19076, 1.64512, 2.61693", \
                  "0.85566, 0.973162, 1.23303, 1.68741, 2.65928", \
                  "0.911121, 1.02851, 1.28833, 1.74269, 2.71457", \
                  "1.01864, 1.10084, 1.26729, 1.70985, 2.67953");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.271726, 0.391163, 0.690411, 1.27671, 2.60364", \
                  "0.271728, 0.391156, 0.690419, 1.27671, 2.60364", \
                  "0.271753, 0.391183, 0.690433, 1.27672, 2.60363", \
                  "0.270821, 0.390439, 0.690081, 1.27657, 2.60361", \
                  "0.270195, 0.389119, 0.688042, 1.27381, 2.60074");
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
          values ("0.98284, 1.13349, 1.52349, 2.27396, 3.92711", \
                  "1.00155, 1.15219, 1.54222, 2.29272, 3.94604", \
                  "1.04381, 1.19443, 1.58447, 2.33497, 3.98831", \
                  "1.09963, 1.25027, 1.64027, 2.39073, 4.04396", \
                  "1.06981, 1.22046, 1.61052, 2.36102, 4.01423");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.283146, 0.503512, 1.07494, 2.16527, 4.55527", \
                  "0.28316, 0.503519, 1.07492, 2.16527, 4.55528", \
                  "0.28317, 0.503516, 1.07494, 2.16527, 4.55528", \
                  "0.283225, 0.503589, 1.07497, 2.16528, 4.55528", \
                  "0.30731, 0.506723, 1.07523, 2.16549, 4.55543");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.956535, 1.03679, 1.20021, 1.62664, 2.59933", \
                  "0.964395, 1.04465, 1.20807, 1.64543, 2.6182", \
                  "1.02222, 1.10246, 1.26587, 1.69017, 2.66307", \
                  "1.2333, 1.31349, 1.4769, 1.83023, 2.80309", \
                  "1.68177, 1.76191, 1.92533, 2.21168, 3.1873");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.277903, 0.396025, 0.693677, 1.27873, 2.60485", \
                  "0.277921, 0.396038, 0.693677, 1.27873, 2.60485", \
                  "0.277988, 0.39612, 0.693722, 1.27874, 2.60485", \
                  "0.284556, 0.40081, 0.696272, 1.27973, 2.60502", \
                  "0.321796, 0.437671, 0.727338, 1.29962, 2.6123");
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
          values ("0.319096, 0.472938, 0.867168, 1.62128, 3.27789", \
                  "0.338502, 0.493604, 0.88907, 1.64395, 3.30096", \
                  "0.387191, 0.54255, 0.939132, 1.69508, 3.35295", \
                  "0.502637, 0.680001, 1.08248, 1.83536, 3.49174", \
                  "0.790603, 1.00634, 1.47861, 2.28234, 3.91461");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.297171, 0.515251, 1.08075, 2.16684, 4.5553", \
                  "0.297421, 0.515347, 1.08079, 2.16686, 4.55534", \
                  "0.300158, 0.515986, 1.08083, 2.16687, 4.55534", \
                  "0.390649, 0.58166, 1.10332, 2.16706, 4.55538", \
                  "0.648001, 0.847869, 1.3561, 2.31805, 4.58407");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.197593, 0.295147, 0.534078, 0.980619, 1.95194", \
                  "0.210387, 0.30844, 0.547813, 0.99458, 1.96625", \
                  "0.243891, 0.341517, 0.581349, 1.0285, 2.00046", \
                  "0.304664, 0.431725, 0.701588, 1.15109, 2.12188", \
                  "0.317214, 0.507143, 0.887818, 1.45516, 2.4917");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.202178, 0.326521, 0.646199, 1.25752, 2.60042", \
                  "0.201538, 0.326474, 0.646246, 1.25757, 2.60042", \
                  "0.213293, 0.330445, 0.645787, 1.25738, 2.60039", \
                  "0.328983, 0.436636, 0.707047, 1.27369, 2.59999", \
                  "0.638608, 0.769532, 1.05369, 1.5671, 2.73149");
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
          values ("0.320713, 0.480177, 0.879311, 1.63525, 3.29243", \
                  "0.33973, 0.499001, 0.898629, 1.65499, 3.3125", \
                  "0.386573, 0.543496, 0.943526, 1.70159, 3.36038", \
                  "0.448956, 0.601096, 0.997073, 1.75493, 3.4152", \
                  "0.421502, 0.570347, 0.951765, 1.70282, 3.3604");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.245409, 0.465039, 1.03154, 2.11772, 4.50545", \
                  "0.245438, 0.465059, 1.03152, 2.1177, 4.50554", \
                  "0.24574, 0.464915, 1.03155, 2.11773, 4.50557", \
                  "0.254594, 0.466354, 1.03204, 2.11787, 4.50558", \
                  "0.277362, 0.471657, 1.02658, 2.11657, 4.50612");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.415573, 0.496007, 0.659568, 0.931683, 1.5041", \
                  "0.424111, 0.504583, 0.668327, 0.940558, 1.5131", \
                  "0.48247, 0.562686, 0.726621, 0.999067, 1.5718", \
                  "0.688314, 0.772145, 0.942436, 1.21714, 1.79001", \
                  "1.12408, 1.21441, 1.39291, 1.67634, 2.25754");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.134567, 0.206286, 0.377051, 0.706804, 1.45988", \
                  "0.134573, 0.206376, 0.377103, 0.706886, 1.45996", \
                  "0.134972, 0.206618, 0.377145, 0.706907, 1.46003", \
                  "0.152131, 0.223228, 0.389537, 0.712143, 1.46103", \
                  "0.190373, 0.255942, 0.417117, 0.735888, 1.47973");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C | B&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.161929, 0.162664, 0.1628, 0.159109, 0.135307", \
                  "0.160927, 0.161383, 0.161652, 0.157667, 0.133856", \
                  "0.15982, 0.160331, 0.160578, 0.157305, 0.133859", \
                  "0.165078, 0.165649, 0.166078, 0.163745, 0.143115", \
                  "0.198135, 0.198523, 0.199018, 0.198418, 0.18491");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0966753, 0.0968408, 0.0960943, 0.0957197, 0.095407", \
                  "0.0955097, 0.0950798, 0.0947353, 0.0946144, 0.0945275", \
                  "0.0944983, 0.0941977, 0.0939078, 0.0936696, 0.0938178", \
                  "0.100575, 0.10033, 0.100071, 0.0998651, 0.0997493", \
                  "0.13464, 0.134402, 0.134257, 0.134101, 0.134007");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C | B&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0966994, 0.097639, 0.0976762, 0.0943359, 0.0703699", \
                  "0.0953995, 0.0958877, 0.0964282, 0.0932653, 0.0698831", \
                  "0.0944802, 0.0949699, 0.0954914, 0.0926496, 0.0700354", \
                  "0.100159, 0.100493, 0.100942, 0.0991189, 0.0793571", \
                  "0.132908, 0.132927, 0.133089, 0.132658, 0.121054");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.162059, 0.162176, 0.161913, 0.161853, 0.162173", \
                  "0.160857, 0.160979, 0.160882, 0.160354, 0.160438", \
                  "0.159887, 0.159843, 0.159688, 0.159551, 0.159646", \
                  "0.165326, 0.165048, 0.164829, 0.164654, 0.164577", \
                  "0.198001, 0.197407, 0.196804, 0.196442, 0.196255");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C | A&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.160466, 0.161118, 0.161312, 0.157794, 0.133631", \
                  "0.159259, 0.15965, 0.159931, 0.156257, 0.132198", \
                  "0.158756, 0.159173, 0.159515, 0.156239, 0.132599", \
                  "0.164502, 0.165148, 0.165578, 0.163245, 0.142141", \
                  "0.196511, 0.196904, 0.197449, 0.196807, 0.182626");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0942008, 0.0939037, 0.0936089, 0.0933151, 0.0925889", \
                  "0.093468, 0.092988, 0.0928294, 0.0929396, 0.0924265", \
                  "0.0923107, 0.0921048, 0.0918087, 0.0915379, 0.0914526", \
                  "0.0978127, 0.0975918, 0.09731, 0.0970682, 0.0968941", \
                  "0.130091, 0.129841, 0.129645, 0.129415, 0.129245");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C | A&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0941376, 0.0945937, 0.0950427, 0.0917103, 0.0674339", \
                  "0.0932267, 0.0936684, 0.0941613, 0.091417, 0.0677482", \
                  "0.0922842, 0.0927451, 0.0932169, 0.0903903, 0.0680009", \
                  "0.0974572, 0.0978025, 0.0982505, 0.0964761, 0.0771821", \
                  "0.128557, 0.128623, 0.128815, 0.128443, 0.117501");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.160499, 0.16048, 0.160227, 0.160275, 0.160531", \
                  "0.15913, 0.159083, 0.158781, 0.158539, 0.158943", \
                  "0.158706, 0.15855, 0.158397, 0.15829, 0.158586", \
                  "0.164614, 0.164412, 0.164166, 0.164107, 0.163989", \
                  "0.196303, 0.195685, 0.195069, 0.19473, 0.194594");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B | A&!B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0632466, 0.0633857, 0.0635385, 0.0615102, 0.0427423", \
                  "0.0626604, 0.0629366, 0.0631254, 0.0611128, 0.0420778", \
                  "0.0620513, 0.0623939, 0.0627881, 0.0611805, 0.0427238", \
                  "0.0653643, 0.0646462, 0.0639685, 0.0622878, 0.0459095", \
                  "0.0961672, 0.0915532, 0.0845032, 0.0776029, 0.0610959");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0111501, 0.0110033, 0.0113383, 0.0112809, 0.0111121", \
                  "0.0102253, 0.0103607, 0.0106872, 0.0112099, 0.0110385", \
                  "0.00959742, 0.00983671, 0.0101727, 0.0104452, 0.0106542", \
                  "0.0148969, 0.0137977, 0.0126259, 0.0119101, 0.0114618", \
                  "0.0458285, 0.0410933, 0.0337742, 0.0270719, 0.0211829");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B | A&B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0235587, 0.0250135, 0.0257528, 0.0239002, 0.0044713", \
                  "0.0226085, 0.0238932, 0.0249844, 0.0233025, 0.00446419", \
                  "0.022191, 0.0230706, 0.0242447, 0.0231064, 0.00493019", \
                  "0.0297258, 0.0298674, 0.0305128, 0.0300815, 0.0150517", \
                  "0.0640615, 0.0631466, 0.0625122, 0.0622437, 0.0542108");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0886972, 0.0888189, 0.0888379, 0.0886548, 0.0888033", \
                  "0.0869764, 0.0870032, 0.0869673, 0.0870156, 0.0864229", \
                  "0.0870272, 0.0869991, 0.0870403, 0.0869851, 0.0870628", \
                  "0.0964695, 0.0960175, 0.0959728, 0.0959203, 0.0958444", \
                  "0.130806, 0.129155, 0.128215, 0.127904, 0.127677");
        }
      }
    }
  }
}
