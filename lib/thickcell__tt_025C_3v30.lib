/* thickcell__tt_025C_3v30: written by thickcell.characterise from ngspice runs on the netlists of signoff extract.
   Inputs are straight ramps. Delays are taken at 50 % of the supply, and slews from
   20 % to 80 %, on both edges. */
library ("thickcell__tt_025C_3v30") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions ("tt_025C_3v30") {
    process : 1;
    voltage : 3.3;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_3v30";
  voltage_map ("VDD", 3.3);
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
    cell_leakage_power : 0.0506621;
    leakage_power () {
      when : "!A";
      value : 0.0450694;
    }
    leakage_power () {
      when : "A";
      value : 0.0562548;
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
      capacitance : 0.00458556;
      rise_capacitance : 0.00458567;
      fall_capacitance : 0.00458545;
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
          values ("0.124889, 0.154715, 0.223166, 0.349178, 0.622863", \
                  "0.142743, 0.172212, 0.24028, 0.366389, 0.640315", \
                  "0.178482, 0.20892, 0.276739, 0.402154, 0.676155", \
                  "0.208817, 0.243729, 0.314518, 0.438953, 0.712111", \
                  "0.154904, 0.195581, 0.278971, 0.410786, 0.689094");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0448932, 0.0774686, 0.167046, 0.34466, 0.737377", \
                  "0.0449654, 0.0775634, 0.167099, 0.344672, 0.73736", \
                  "0.0520316, 0.0832987, 0.169412, 0.345089, 0.73739", \
                  "0.0683977, 0.10158, 0.181309, 0.350095, 0.739714", \
                  "0.103069, 0.137549, 0.21978, 0.379975, 0.759796");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.146074, 0.172616, 0.225446, 0.312083, 0.494186", \
                  "0.168225, 0.194547, 0.247285, 0.334059, 0.516306", \
                  "0.23578, 0.262558, 0.315642, 0.402506, 0.584748", \
                  "0.394814, 0.425422, 0.483884, 0.574318, 0.758047", \
                  "0.72916, 0.767552, 0.838956, 0.941625, 1.13298");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0409615, 0.062666, 0.114477, 0.216407, 0.449208", \
                  "0.040926, 0.062725, 0.114629, 0.21641, 0.449156", \
                  "0.0467022, 0.067552, 0.117234, 0.217365, 0.449374", \
                  "0.0659862, 0.0867848, 0.134404, 0.228841, 0.454965", \
                  "0.105973, 0.130178, 0.17893, 0.266372, 0.477309");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0543422, 0.0564972, 0.0588237, 0.0609603, 0.0666059", \
                  "0.0535374, 0.0546033, 0.056962, 0.0607397, 0.0614478", \
                  "0.0606489, 0.0602962, 0.0611397, 0.0628612, 0.0647404", \
                  "0.101575, 0.0986848, 0.0962777, 0.0954907, 0.0960029", \
                  "0.234498, 0.226346, 0.218806, 0.21324, 0.209401");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.105851, 0.108834, 0.108713, 0.110037, 0.115999", \
                  "0.107758, 0.105362, 0.106168, 0.108303, 0.109131", \
                  "0.113045, 0.112027, 0.112527, 0.11373, 0.115035", \
                  "0.155455, 0.150784, 0.148003, 0.147346, 0.147653", \
                  "0.288595, 0.27895, 0.268779, 0.26323, 0.260035");
        }
      }
    }
  }
  cell ("INV_1") {
    area : 6.3936;
    cell_leakage_power : 0.0167927;
    leakage_power () {
      when : "!A";
      value : 0.0226718;
    }
    leakage_power () {
      when : "A";
      value : 0.0109137;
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
      capacitance : 0.00374174;
      rise_capacitance : 0.00374182;
      fall_capacitance : 0.00374167;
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
          values ("0.0588731, 0.111221, 0.241925, 0.490302, 1.03525", \
                  "0.0827125, 0.132964, 0.263563, 0.512578, 1.05817", \
                  "0.130132, 0.200614, 0.333078, 0.579869, 1.12471", \
                  "0.251926, 0.357493, 0.555131, 0.836171, 1.37099", \
                  "0.521162, 0.687536, 0.981152, 1.39234, 2.09048");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0516429, 0.12301, 0.308714, 0.665784, 1.45135", \
                  "0.0600332, 0.123339, 0.308715, 0.665791, 1.45137", \
                  "0.0958084, 0.158728, 0.316456, 0.665791, 1.45138", \
                  "0.178478, 0.266592, 0.447594, 0.737135, 1.45655", \
                  "0.365479, 0.49787, 0.735948, 1.10747, 1.76103");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0433695, 0.0776342, 0.163793, 0.3283, 0.689568", \
                  "0.0570736, 0.095687, 0.182038, 0.346784, 0.708316", \
                  "0.0659227, 0.127952, 0.237074, 0.401267, 0.762296", \
                  "0.0429169, 0.144934, 0.3249, 0.570118, 0.958631", \
                  "-0.100058, 0.0598776, 0.344347, 0.72987, 1.34299");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0310609, 0.0739554, 0.185695, 0.400652, 0.873608", \
                  "0.0457244, 0.0789096, 0.185684, 0.400623, 0.873626", \
                  "0.0827112, 0.126576, 0.212484, 0.403579, 0.873613", \
                  "0.179581, 0.250618, 0.374357, 0.552739, 0.927262", \
                  "0.387968, 0.513038, 0.713539, 0.973794, 1.4119");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0319848, 0.0336497, 0.0347576, 0.0352104, 0.0357537", \
                  "0.0321819, 0.0326716, 0.0337843, 0.0345968, 0.0350515", \
                  "0.0389568, 0.0370784, 0.0355722, 0.0351646, 0.03522", \
                  "0.0700726, 0.0642344, 0.0564037, 0.0494144, 0.0435563", \
                  "0.167041, 0.156227, 0.138511, 0.119145, 0.0965048");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("-0.00733362, -0.00630195, -0.00560062, -0.0054478, -0.00526593", \
                  "-0.00785121, -0.00697832, -0.0061017, -0.00561599, -0.00533919", \
                  "-0.00220207, -0.0037952, -0.00464685, -0.00490969, -0.0050039", \
                  "0.0283032, 0.0214665, 0.0130539, 0.00688009, 0.0020874", \
                  "0.125032, 0.112738, 0.0918801, 0.0695904, 0.0471904");
        }
      }
    }
  }
  cell ("INV_4") {
    area : 19.1808;
    cell_leakage_power : 0.0671708;
    leakage_power () {
      when : "!A";
      value : 0.0906873;
    }
    leakage_power () {
      when : "A";
      value : 0.0436544;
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
      capacitance : 0.0148561;
      rise_capacitance : 0.0148573;
      fall_capacitance : 0.0148549;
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
          values ("0.0446299, 0.0584386, 0.0928925, 0.156555, 0.293858", \
                  "0.0664267, 0.0822095, 0.114925, 0.177996, 0.315704", \
                  "0.10632, 0.129034, 0.177663, 0.249768, 0.384371", \
                  "0.213931, 0.249946, 0.3231, 0.431742, 0.621499", \
                  "0.460982, 0.517828, 0.633491, 0.80079, 1.07611");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0324369, 0.0504136, 0.096767, 0.186091, 0.382404", \
                  "0.0463735, 0.0591018, 0.0986828, 0.18609, 0.382505", \
                  "0.0734038, 0.0944282, 0.1391, 0.209008, 0.385569", \
                  "0.147851, 0.176531, 0.236343, 0.334153, 0.507228", \
                  "0.316706, 0.362348, 0.454739, 0.58747, 0.818614");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0340091, 0.0431212, 0.0656379, 0.107436, 0.198065", \
                  "0.0428816, 0.0565166, 0.0836939, 0.125511, 0.21649", \
                  "0.0434936, 0.0647417, 0.107877, 0.170633, 0.271707", \
                  "0.00590675, 0.0408124, 0.11171, 0.214497, 0.382654", \
                  "-0.157628, -0.103464, 0.007507, 0.169417, 0.43543");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0196689, 0.0303588, 0.0582001, 0.111978, 0.230214", \
                  "0.035367, 0.0450834, 0.0656496, 0.113203, 0.230264", \
                  "0.0671509, 0.0817751, 0.11198, 0.157581, 0.249062", \
                  "0.151882, 0.178006, 0.227942, 0.297559, 0.415969", \
                  "0.339554, 0.385189, 0.473469, 0.592497, 0.775033");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.128105, 0.131638, 0.136976, 0.141073, 0.145586", \
                  "0.132323, 0.132204, 0.133498, 0.136332, 0.139925", \
                  "0.163055, 0.159543, 0.153902, 0.14871, 0.145162", \
                  "0.29325, 0.284308, 0.267554, 0.247065, 0.221296", \
                  "0.686718, 0.672524, 0.642555, 0.599724, 0.537516");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("-0.0286952, -0.0264733, -0.022318, -0.0198641, -0.0180756", \
                  "-0.0287714, -0.0278323, -0.0252627, -0.0223304, -0.0196033", \
                  "-0.00121701, -0.00506949, -0.0100774, -0.0133645, -0.0150212", \
                  "0.127624, 0.117397, 0.0977631, 0.0742541, 0.048508", \
                  "0.520624, 0.504744, 0.470738, 0.421119, 0.347311");
        }
      }
    }
  }
  cell ("MAJ3_1") {
    area : 34.0992;
    cell_leakage_power : 0.0573957;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.0376738;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.0781628;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.0703458;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.0445038;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.0555162;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.0603266;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.0681367;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.0444995;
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
      capacitance : 0.00692384;
      rise_capacitance : 0.0069228;
      fall_capacitance : 0.00692488;
      max_transition : 3;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("-0.0345169, -0.0355825, -0.0359671, -0.0361763, -0.0362724");
        }
        fall_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("0.0369835, 0.0368544, 0.036774, 0.0367406, 0.0367229");
        }
      }
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00674047;
      rise_capacitance : 0.00674547;
      fall_capacitance : 0.00673547;
      max_transition : 3;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("-0.0266311, -0.0270656, -0.0272741, -0.027405, -0.0274874");
        }
        fall_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("0.0306765, 0.0306664, 0.0306377, 0.0306169, 0.0305965");
        }
      }
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00352995;
      rise_capacitance : 0.00352998;
      fall_capacitance : 0.00352991;
      max_transition : 3;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("-0.00614638, -0.00619393, -0.00618859, -0.00620511, -0.00626924");
        }
        fall_power ("energy_5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          values ("0.0187065, 0.0187615, 0.0187502, 0.0187358, 0.018691");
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
          values ("0.25665, 0.317833, 0.454601, 0.70566, 1.25267", \
                  "0.264655, 0.325747, 0.462388, 0.713304, 1.26009", \
                  "0.290906, 0.351692, 0.487786, 0.738532, 1.28538", \
                  "0.335862, 0.400162, 0.538293, 0.789451, 1.33654", \
                  "0.309648, 0.382495, 0.53308, 0.792667, 1.34503");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0838694, 0.150774, 0.327117, 0.679435, 1.46352", \
                  "0.0838069, 0.15056, 0.326818, 0.679062, 1.46315", \
                  "0.0850043, 0.151341, 0.327082, 0.679084, 1.46311", \
                  "0.096756, 0.163806, 0.335104, 0.683331, 1.46482", \
                  "0.129753, 0.201457, 0.371959, 0.709315, 1.48008");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.342875, 0.400561, 0.512035, 0.689325, 1.05469", \
                  "0.355706, 0.413348, 0.524755, 0.702042, 1.06742", \
                  "0.395534, 0.451786, 0.562504, 0.740187, 1.1058", \
                  "0.536007, 0.59734, 0.713729, 0.894759, 1.26101", \
                  "0.902163, 0.97297, 1.10282, 1.29535, 1.66797");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.086325, 0.130962, 0.233696, 0.432345, 0.891735", \
                  "0.0862666, 0.130815, 0.233539, 0.432096, 0.891447", \
                  "0.0864307, 0.131149, 0.233735, 0.432137, 0.891378", \
                  "0.100219, 0.145257, 0.246339, 0.441815, 0.894481", \
                  "0.134237, 0.18202, 0.285511, 0.473668, 0.912006");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.260263, 0.321509, 0.458423, 0.709622, 1.25647", \
                  "0.274726, 0.335844, 0.472576, 0.723595, 1.27041", \
                  "0.321833, 0.382313, 0.518286, 0.769077, 1.31599", \
                  "0.408741, 0.471493, 0.608065, 0.859457, 1.40605", \
                  "0.466212, 0.536886, 0.681868, 0.935807, 1.48446");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0840351, 0.150877, 0.327248, 0.679536, 1.46357", \
                  "0.0838128, 0.150846, 0.326865, 0.679143, 1.46325", \
                  "0.0881633, 0.154144, 0.327313, 0.679019, 1.46309", \
                  "0.0998644, 0.171216, 0.342062, 0.686826, 1.46516", \
                  "0.133808, 0.208211, 0.38432, 0.720875, 1.48542");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.345014, 0.402818, 0.514424, 0.691887, 1.05725", \
                  "0.354501, 0.412167, 0.523686, 0.701055, 1.06652", \
                  "0.410124, 0.467571, 0.578872, 0.756196, 1.12162", \
                  "0.61767, 0.677948, 0.793145, 0.973515, 1.33926", \
                  "1.08608, 1.1553, 1.27883, 1.46393, 1.83315");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0864256, 0.134676, 0.245265, 0.445332, 0.897786", \
                  "0.0862623, 0.13455, 0.245249, 0.445307, 0.897793", \
                  "0.0863302, 0.13457, 0.245288, 0.445306, 0.89779", \
                  "0.101714, 0.145167, 0.262149, 0.463476, 0.906598", \
                  "0.136526, 0.182868, 0.298606, 0.501694, 0.937538");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.225355, 0.285582, 0.421077, 0.671009, 1.21697", \
                  "0.241448, 0.301634, 0.437098, 0.687097, 1.23322", \
                  "0.288264, 0.347881, 0.482591, 0.732413, 1.27871", \
                  "0.354203, 0.416435, 0.552057, 0.80238, 1.34857", \
                  "0.346969, 0.418153, 0.563899, 0.818395, 1.36705");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0840704, 0.151209, 0.326348, 0.677467, 1.46203", \
                  "0.0841479, 0.151257, 0.326371, 0.677458, 1.46204", \
                  "0.0871041, 0.153596, 0.327283, 0.677623, 1.46201", \
                  "0.101617, 0.168853, 0.337838, 0.683388, 1.46363", \
                  "0.137065, 0.208365, 0.375085, 0.708183, 1.47673");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.284523, 0.341033, 0.451808, 0.629401, 0.997837", \
                  "0.299363, 0.355808, 0.466576, 0.644178, 1.01258", \
                  "0.360386, 0.416503, 0.527141, 0.704828, 1.07486", \
                  "0.554677, 0.613566, 0.72781, 0.909273, 1.27852", \
                  "0.97194, 1.04142, 1.16648, 1.35381, 1.73046");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0871907, 0.137517, 0.247088, 0.446252, 0.898071", \
                  "0.0872124, 0.137546, 0.247095, 0.446235, 0.898055", \
                  "0.0877401, 0.138314, 0.247656, 0.4465, 0.898166", \
                  "0.108857, 0.157274, 0.263754, 0.458399, 0.902715", \
                  "0.158049, 0.208217, 0.305807, 0.489061, 0.921621");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.027635, 0.0276215, 0.0283996, 0.0290802, 0.0291097", \
                  "0.0256441, 0.0256992, 0.0265051, 0.0273753, 0.0279631", \
                  "0.0259259, 0.0255559, 0.0259939, 0.0267829, 0.0275116", \
                  "0.0444012, 0.0427849, 0.0416137, 0.0414738, 0.0418629", \
                  "0.12276, 0.11898, 0.114834, 0.111973, 0.110342");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.13378, 0.132715, 0.132536, 0.132658, 0.134231", \
                  "0.132541, 0.130946, 0.130712, 0.130745, 0.130957", \
                  "0.131686, 0.130266, 0.129917, 0.130048, 0.130203", \
                  "0.149826, 0.147129, 0.145553, 0.14507, 0.14507", \
                  "0.228973, 0.223671, 0.219042, 0.216506, 0.215132");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.032119, 0.0322715, 0.0330739, 0.0338152, 0.0340743", \
                  "0.0304002, 0.0305007, 0.0314123, 0.0323035, 0.0328611", \
                  "0.03035, 0.0300561, 0.0305761, 0.0313842, 0.032087", \
                  "0.0470427, 0.0454438, 0.0443411, 0.0442426, 0.0446392", \
                  "0.118472, 0.114609, 0.110497, 0.10773, 0.106183");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.123146, 0.122056, 0.121854, 0.122083, 0.123452", \
                  "0.121002, 0.119503, 0.119344, 0.119616, 0.11975", \
                  "0.120202, 0.118901, 0.118534, 0.118626, 0.12004", \
                  "0.137972, 0.135258, 0.13368, 0.133184, 0.133156", \
                  "0.210511, 0.205067, 0.200376, 0.197818, 0.196405");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0384369, 0.0385596, 0.0393959, 0.0401797, 0.0407706", \
                  "0.0381449, 0.0382932, 0.0391636, 0.0399773, 0.0405338", \
                  "0.0406032, 0.0401151, 0.040409, 0.0410944, 0.0417109", \
                  "0.0596255, 0.0577194, 0.0561627, 0.0557124, 0.0558961", \
                  "0.128581, 0.124441, 0.119869, 0.116613, 0.1146");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0955976, 0.0947365, 0.0944162, 0.0943943, 0.0950113", \
                  "0.0946636, 0.0933389, 0.0931386, 0.0930241, 0.0931196", \
                  "0.0962588, 0.0949119, 0.0945608, 0.0946355, 0.0946588", \
                  "0.117343, 0.114256, 0.112278, 0.111524, 0.111283", \
                  "0.187275, 0.181192, 0.175714, 0.172514, 0.170572");
        }
      }
    }
  }
  cell ("TIEHI") {
    area : 6.3936;
    cell_leakage_power : 9.15935e-08;
    leakage_power () {
      value : 9.15935e-08;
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
      pulling_resistance : 6.533;
    }
  }
  cell ("TIELO") {
    area : 6.3936;
    cell_leakage_power : 1.43115e-07;
    leakage_power () {
      value : 1.43115e-07;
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
      pulling_resistance : 3.0299;
    }
  }
  cell ("XOR3_1") {
    area : 63.936;
    cell_leakage_power : 0.121335;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.111034;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.111034;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.141688;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.100982;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.172342;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.131636;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.100982;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.100981;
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
      capacitance : 0.00600597;
      rise_capacitance : 0.00597497;
      fall_capacitance : 0.00603696;
      max_transition : 3;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00663299;
      rise_capacitance : 0.00665908;
      fall_capacitance : 0.0066069;
      max_transition : 3;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00663572;
      rise_capacitance : 0.0066608;
      fall_capacitance : 0.00661064;
      max_transition : 3;
    }
    pin ("X") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A ^ B ^ C";
      max_capacitance : 0.0890601;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B&C | B&!C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.638747, 0.745437, 1.02336, 1.55871, 2.73768", \
                  "0.654843, 0.761547, 1.03951, 1.57487, 2.75398", \
                  "0.693774, 0.800461, 1.07843, 1.61387, 2.79308", \
                  "0.829367, 0.93551, 1.21314, 1.74906, 2.92865", \
                  "1.17303, 1.28621, 1.57121, 2.11219, 3.29651");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.19596, 0.353345, 0.760766, 1.53757, 3.23992", \
                  "0.19597, 0.353343, 0.760768, 1.53758, 3.23993", \
                  "0.195963, 0.353339, 0.760761, 1.53758, 3.23993", \
                  "0.194694, 0.351864, 0.759852, 1.53732, 3.23991", \
                  "0.191911, 0.347395, 0.755841, 1.53525, 3.23959");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.588202, 0.669651, 0.847757, 1.15627, 1.81342", \
                  "0.603765, 0.68524, 0.863389, 1.17191, 1.82912", \
                  "0.634237, 0.715708, 0.893886, 1.20242, 1.85966", \
                  "0.671196, 0.743915, 0.921614, 1.23031, 1.88774", \
                  "0.766371, 0.8251, 0.944912, 1.15744, 1.81446");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.188349, 0.266801, 0.464451, 0.852759, 1.73526", \
                  "0.188364, 0.266807, 0.464467, 0.852771, 1.73527", \
                  "0.188348, 0.266811, 0.464436, 0.852772, 1.73525", \
                  "0.18436, 0.263675, 0.462821, 0.852452, 1.73537", \
                  "0.181363, 0.260195, 0.458975, 0.849641, 1.73436");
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
          values ("0.724483, 0.830985, 1.1089, 1.64493, 2.82534", \
                  "0.740046, 0.846558, 1.12451, 1.66054, 2.84102", \
                  "0.770507, 0.877013, 1.15496, 1.69099, 2.87147", \
                  "0.800079, 0.906781, 1.18476, 1.72061, 2.90092", \
                  "0.731837, 0.8386, 1.11685, 1.65273, 2.83289");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.195495, 0.352797, 0.760411, 1.53743, 3.23989", \
                  "0.195478, 0.352795, 0.760412, 1.53744, 3.23989", \
                  "0.195505, 0.35279, 0.760408, 1.53744, 3.2399", \
                  "0.197494, 0.353178, 0.760592, 1.53746, 3.2399", \
                  "0.227802, 0.365895, 0.761208, 1.53776, 3.23994");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.669946, 0.72715, 0.844478, 1.06944, 1.72659", \
                  "0.681788, 0.73899, 0.856339, 1.08565, 1.74293", \
                  "0.721918, 0.779113, 0.896456, 1.12461, 1.78202", \
                  "0.874611, 0.931753, 1.04908, 1.26649, 1.92374", \
                  "1.25662, 1.31374, 1.43112, 1.6357, 2.29554");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.182415, 0.261887, 0.461088, 0.85091, 1.73446", \
                  "0.182456, 0.261895, 0.461092, 0.85092, 1.73447", \
                  "0.18266, 0.262043, 0.461168, 0.850939, 1.73446", \
                  "0.195465, 0.27366, 0.46912, 0.854266, 1.73501", \
                  "0.236323, 0.313473, 0.503393, 0.876761, 1.74388");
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
          values ("0.677343, 0.783829, 1.06168, 1.5972, 2.77636", \
                  "0.694173, 0.800667, 1.07856, 1.61413, 2.79339", \
                  "0.73383, 0.840316, 1.11821, 1.65385, 2.8332", \
                  "0.876772, 0.982804, 1.26038, 1.79641, 2.97613", \
                  "1.3269, 1.43989, 1.72478, 2.26573, 3.45004");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.195498, 0.352796, 0.760406, 1.53744, 3.23988", \
                  "0.195496, 0.352789, 0.760411, 1.53744, 3.2399", \
                  "0.195486, 0.352778, 0.760398, 1.53745, 3.2399", \
                  "0.194433, 0.351518, 0.759667, 1.53721, 3.23989", \
                  "0.192193, 0.347713, 0.756194, 1.53545, 3.23958");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.546992, 0.627639, 0.80482, 1.11281, 1.76972", \
                  "0.562333, 0.643003, 0.820212, 1.12821, 1.78522", \
                  "0.588946, 0.669603, 0.84684, 1.15487, 1.81192", \
                  "0.613644, 0.675323, 0.851879, 1.15947, 1.81644", \
                  "0.619859, 0.678683, 0.79866, 1.01853, 1.67432");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.18266, 0.262258, 0.461485, 0.851122, 1.73451", \
                  "0.182677, 0.262264, 0.461483, 0.851109, 1.73452", \
                  "0.182656, 0.26228, 0.461488, 0.851125, 1.73451", \
                  "0.182157, 0.261407, 0.460152, 0.850203, 1.73436", \
                  "0.179928, 0.258371, 0.456879, 0.847458, 1.7316");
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
          values ("0.683997, 0.790715, 1.06874, 1.60459, 2.78489", \
                  "0.699355, 0.806068, 1.08411, 1.61997, 2.80035", \
                  "0.725966, 0.832684, 1.11072, 1.64659, 2.827", \
                  "0.732105, 0.838767, 1.11695, 1.6528, 2.8331", \
                  "0.595597, 0.702417, 0.980786, 1.51668, 2.69686");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.195972, 0.353346, 0.760759, 1.53758, 3.23992", \
                  "0.195968, 0.353337, 0.760766, 1.53758, 3.23993", \
                  "0.195956, 0.353343, 0.760755, 1.53758, 3.23993", \
                  "0.196649, 0.353579, 0.760973, 1.53764, 3.23994", \
                  "0.225524, 0.366396, 0.761514, 1.53794, 3.24005");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.657052, 0.714265, 0.83159, 1.11096, 1.7684", \
                  "0.669207, 0.72642, 0.843757, 1.12793, 1.78544", \
                  "0.734607, 0.7918, 0.90913, 1.16763, 1.82526", \
                  "0.937843, 0.994973, 1.11229, 1.31582, 1.97329", \
                  "1.41109, 1.46815, 1.58547, 1.78198, 2.38944");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.18809, 0.266384, 0.464044, 0.852532, 1.73521", \
                  "0.188075, 0.266412, 0.464045, 0.852533, 1.73522", \
                  "0.18827, 0.26651, 0.464115, 0.852551, 1.73522", \
                  "0.200469, 0.277331, 0.471052, 0.855409, 1.73574", \
                  "0.236989, 0.312359, 0.500519, 0.874892, 1.74425");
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
          values ("0.223122, 0.333225, 0.614855, 1.15328, 2.33604", \
                  "0.241279, 0.352185, 0.634883, 1.17406, 2.35721", \
                  "0.284142, 0.394667, 0.677376, 1.21716, 2.40098", \
                  "0.404266, 0.531457, 0.828242, 1.35893, 2.53592", \
                  "0.739286, 0.904355, 1.24656, 1.82426, 2.99028");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.20756, 0.362742, 0.765371, 1.53883, 3.23997", \
                  "0.207898, 0.362841, 0.765393, 1.53883, 3.23998", \
                  "0.218556, 0.365798, 0.76545, 1.53884, 3.23999", \
                  "0.309359, 0.448259, 0.80796, 1.54662, 3.24002", \
                  "0.555934, 0.698344, 1.05496, 1.7365, 3.31372");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.132112, 0.198373, 0.360049, 0.661954, 1.31871", \
                  "0.141265, 0.207904, 0.369993, 0.672129, 1.32899", \
                  "0.164307, 0.235098, 0.397143, 0.699262, 1.35621", \
                  "0.181266, 0.280807, 0.482449, 0.803716, 1.45775", \
                  "0.091573, 0.241903, 0.545044, 0.984196, 1.74652");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.131544, 0.214728, 0.428203, 0.836112, 1.7318", \
                  "0.130571, 0.214447, 0.428167, 0.836116, 1.73181", \
                  "0.156562, 0.228425, 0.430473, 0.835796, 1.73176", \
                  "0.279392, 0.351494, 0.528338, 0.880029, 1.73631", \
                  "0.579213, 0.682985, 0.888871, 1.22915, 1.96644");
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
          values ("0.226121, 0.340339, 0.626032, 1.16618, 2.34954", \
                  "0.242616, 0.356143, 0.642171, 1.18292, 2.36677", \
                  "0.274243, 0.38502, 0.670224, 1.21205, 2.39706", \
                  "0.284515, 0.390632, 0.67035, 1.21031, 2.39562", \
                  "0.151477, 0.256181, 0.5169, 1.04144, 2.2219");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.170201, 0.326717, 0.730181, 1.50379, 3.20469", \
                  "0.170211, 0.326732, 0.730173, 1.5038, 3.20469", \
                  "0.171447, 0.326775, 0.730193, 1.5038, 3.20469", \
                  "0.179182, 0.327695, 0.730096, 1.50402, 3.20469", \
                  "0.197537, 0.328346, 0.70887, 1.49204, 3.20374");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.285332, 0.342775, 0.460275, 0.656999, 1.07225", \
                  "0.298037, 0.355389, 0.473019, 0.669809, 1.08523", \
                  "0.363731, 0.420812, 0.538621, 0.735588, 1.15115", \
                  "0.561596, 0.621657, 0.744798, 0.946569, 1.3626", \
                  "1.02088, 1.0889, 1.2205, 1.4271, 1.84728");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0923569, 0.142628, 0.262936, 0.495774, 1.02764", \
                  "0.0924486, 0.142748, 0.263038, 0.495865, 1.02776", \
                  "0.0933821, 0.143397, 0.263293, 0.495953, 1.02779", \
                  "0.110441, 0.158594, 0.277314, 0.505073, 1.03009", \
                  "0.149668, 0.19434, 0.30375, 0.522717, 1.04342");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C | B&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.194797, 0.195509, 0.196179, 0.195848, 0.193462", \
                  "0.193196, 0.193788, 0.194477, 0.19415, 0.191065", \
                  "0.193078, 0.193712, 0.194222, 0.194101, 0.19188", \
                  "0.21013, 0.21064, 0.211253, 0.211299, 0.208971", \
                  "0.282827, 0.28318, 0.283798, 0.284151, 0.283043");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.115217, 0.11472, 0.113918, 0.113269, 0.113219", \
                  "0.113355, 0.112917, 0.112361, 0.111846, 0.111633", \
                  "0.113709, 0.11318, 0.112549, 0.112054, 0.11199", \
                  "0.131239, 0.13069, 0.130164, 0.129744, 0.129443", \
                  "0.204956, 0.204392, 0.204002, 0.203677, 0.203413");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C | B&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.114232, 0.114919, 0.115562, 0.115628, 0.113133", \
                  "0.112529, 0.113102, 0.113935, 0.114094, 0.111548", \
                  "0.112744, 0.113214, 0.113979, 0.114268, 0.112085", \
                  "0.129119, 0.129345, 0.12984, 0.130149, 0.128443", \
                  "0.200695, 0.200199, 0.199838, 0.199663, 0.198914");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.195929, 0.19582, 0.195455, 0.195025, 0.195332", \
                  "0.194699, 0.193972, 0.193817, 0.193505, 0.192996", \
                  "0.194278, 0.193893, 0.193479, 0.193192, 0.194895", \
                  "0.211144, 0.210515, 0.209888, 0.209507, 0.209349", \
                  "0.283338, 0.281997, 0.280568, 0.279666, 0.27911");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C | A&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.192421, 0.193234, 0.1938, 0.193544, 0.191919", \
                  "0.190893, 0.191481, 0.192092, 0.191894, 0.188972", \
                  "0.191755, 0.192448, 0.193014, 0.192966, 0.189397", \
                  "0.208796, 0.209315, 0.209994, 0.210089, 0.207765", \
                  "0.278844, 0.279221, 0.279876, 0.280285, 0.279163");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.11259, 0.112128, 0.111257, 0.110803, 0.110619", \
                  "0.111231, 0.110781, 0.110165, 0.10974, 0.109182", \
                  "0.111412, 0.110971, 0.110403, 0.109922, 0.109804", \
                  "0.127965, 0.127436, 0.12689, 0.126439, 0.126104", \
                  "0.198436, 0.197859, 0.197428, 0.197031, 0.196702");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C | A&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.111476, 0.112182, 0.112637, 0.112752, 0.110405", \
                  "0.110256, 0.110742, 0.11156, 0.111643, 0.108983", \
                  "0.110312, 0.110851, 0.111591, 0.111807, 0.109457", \
                  "0.125997, 0.126267, 0.126776, 0.127077, 0.125355", \
                  "0.194366, 0.19397, 0.193716, 0.193592, 0.192917");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.193439, 0.193195, 0.19278, 0.192313, 0.194727", \
                  "0.191965, 0.191492, 0.191106, 0.190545, 0.190748", \
                  "0.192797, 0.192419, 0.191942, 0.191639, 0.190164", \
                  "0.209762, 0.209003, 0.208314, 0.207908, 0.207743", \
                  "0.279281, 0.277915, 0.276461, 0.275532, 0.27502");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B | A&!B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0748433, 0.0750957, 0.075487, 0.0754917, 0.0743728", \
                  "0.0740493, 0.0744841, 0.0749473, 0.0750427, 0.0729658", \
                  "0.0738355, 0.0740609, 0.0745038, 0.0748333, 0.0729543", \
                  "0.0878005, 0.085039, 0.0816609, 0.0791596, 0.0758301", \
                  "0.157684, 0.149944, 0.136111, 0.121222, 0.105134");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.012094, 0.012307, 0.0123354, 0.0123181, 0.0124474", \
                  "0.0108445, 0.0111617, 0.0114968, 0.0118996, 0.0119379", \
                  "0.0114382, 0.0113695, 0.0114486, 0.0115746, 0.0118564", \
                  "0.027355, 0.0242571, 0.0203277, 0.0173642, 0.0150881", \
                  "0.0952319, 0.0868023, 0.0723359, 0.0571756, 0.0422714");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B | A&B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0261469, 0.027751, 0.0291088, 0.0295489, 0.0285753", \
                  "0.0251808, 0.0265865, 0.0280428, 0.0286881, 0.0269172", \
                  "0.0265647, 0.0273475, 0.0287547, 0.0297566, 0.0283936", \
                  "0.0459046, 0.0455221, 0.0457252, 0.0464328, 0.0457531", \
                  "0.116807, 0.114893, 0.11294, 0.112008, 0.111383");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.106543, 0.107036, 0.106357, 0.105952, 0.108116", \
                  "0.104589, 0.104412, 0.104144, 0.103771, 0.103978", \
                  "0.107438, 0.107177, 0.107112, 0.106998, 0.106808", \
                  "0.129086, 0.127832, 0.12729, 0.127021, 0.126812", \
                  "0.199509, 0.196088, 0.193685, 0.192567, 0.191856");
        }
      }
    }
  }
}
