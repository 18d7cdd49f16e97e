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
  cell ("XOR3_1") {
    area : 63.936;
    cell_leakage_power : 0.121335;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.111035;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.111036;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.141689;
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
      value : 0.131635;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.100982;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.100982;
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
      capacitance : 0.00624278;
      rise_capacitance : 0.00621275;
      fall_capacitance : 0.0062728;
      max_transition : 3;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00684454;
      rise_capacitance : 0.00687101;
      fall_capacitance : 0.00681808;
      max_transition : 3;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00666975;
      rise_capacitance : 0.0066971;
      fall_capacitance : 0.0066424;
      max_transition : 3;
    }
    pin ("X") {
      direction : "output";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A ^ B ^ C";
      max_capacitance : 0.0889768;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B&C | B&!C";
        cell_rise ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.659906, 0.766596, 1.04464, 1.58017, 2.75927", \
                  "0.67473, 0.781423, 1.05952, 1.59504, 2.77431", \
                  "0.712083, 0.818762, 1.09687, 1.63246, 2.81183", \
                  "0.847234, 0.953341, 1.2311, 1.76714, 2.9469", \
                  "1.18945, 1.30038, 1.58499, 2.12574, 3.30988");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.199577, 0.356426, 0.763332, 1.53992, 3.24221", \
                  "0.19957, 0.35641, 0.763344, 1.53993, 3.24222", \
                  "0.199543, 0.356414, 0.763335, 1.53993, 3.24222", \
                  "0.198429, 0.355032, 0.762495, 1.53969, 3.24221", \
                  "0.196237, 0.351164, 0.75883, 1.53774, 3.24187");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.597051, 0.678355, 0.856701, 1.16545, 1.82242", \
                  "0.61285, 0.694161, 0.872557, 1.18131, 1.83836", \
                  "0.643465, 0.724806, 0.903221, 1.21199, 1.86906", \
                  "0.689166, 0.756461, 0.934025, 1.24271, 1.89992", \
                  "0.787938, 0.846299, 0.96607, 1.17612, 1.83232");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.191527, 0.269843, 0.467276, 0.854788, 1.73622", \
                  "0.191536, 0.269848, 0.467284, 0.854799, 1.73621", \
                  "0.191529, 0.26986, 0.467276, 0.854799, 1.73623", \
                  "0.187172, 0.266127, 0.464973, 0.854041, 1.73622", \
                  "0.184672, 0.263198, 0.461554, 0.851067, 1.73406");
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
          values ("0.73657, 0.843066, 1.12111, 1.6573, 2.83792", \
                  "0.752355, 0.858859, 1.13694, 1.67312, 2.85384", \
                  "0.782966, 0.889473, 1.16756, 1.70374, 2.88445", \
                  "0.816101, 0.922822, 1.20097, 1.737, 2.91752", \
                  "0.753708, 0.860462, 1.13884, 1.67487, 2.85527");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.199165, 0.355937, 0.76301, 1.53979, 3.2422", \
                  "0.199181, 0.355944, 0.763023, 1.53981, 3.24218", \
                  "0.199189, 0.355947, 0.763025, 1.53981, 3.2422", \
                  "0.203841, 0.356386, 0.763256, 1.53986, 3.24221", \
                  "0.233651, 0.372143, 0.763787, 1.54016, 3.24229");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.685577, 0.742484, 0.859889, 1.08795, 1.74493", \
                  "0.697727, 0.754639, 0.872061, 1.10288, 1.76001", \
                  "0.737859, 0.794753, 0.912172, 1.14028, 1.79754", \
                  "0.892057, 0.948899, 1.06629, 1.28194, 1.93906", \
                  "1.2778, 1.33464, 1.45208, 1.65263, 2.31302");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.185778, 0.265057, 0.463938, 0.852926, 1.73542", \
                  "0.185794, 0.265068, 0.46394, 0.852931, 1.73541", \
                  "0.185994, 0.265183, 0.464016, 0.852949, 1.73542", \
                  "0.19899, 0.277052, 0.472167, 0.856405, 1.73602", \
                  "0.239027, 0.316051, 0.50613, 0.879379, 1.74582");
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
          values ("0.686891, 0.79336, 1.07135, 1.60699, 2.78632", \
                  "0.70414, 0.810632, 1.08865, 1.62437, 2.80378", \
                  "0.743939, 0.850426, 1.12845, 1.66422, 2.84374", \
                  "0.887797, 0.993818, 1.27152, 1.80768, 2.9903", \
                  "1.34488, 1.45749, 1.74203, 2.28283, 3.46703");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.199182, 0.355951, 0.763029, 1.53979, 3.24218", \
                  "0.19918, 0.35594, 0.763031, 1.53981, 3.2422", \
                  "0.199189, 0.355936, 0.763024, 1.53981, 3.2422", \
                  "0.198276, 0.354867, 0.762355, 1.53961, 3.24219", \
                  "0.196388, 0.351435, 0.759134, 1.53794, 3.2419");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.561437, 0.64197, 0.819413, 1.12764, 1.7844", \
                  "0.577005, 0.65755, 0.835028, 1.14326, 1.80009", \
                  "0.605409, 0.685951, 0.863453, 1.17171, 1.82859", \
                  "0.626169, 0.694559, 0.871532, 1.1795, 1.83631", \
                  "0.635916, 0.694363, 0.814264, 1.04231, 1.69805");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.186056, 0.265478, 0.464365, 0.853155, 1.73547", \
                  "0.186057, 0.265477, 0.464387, 0.853173, 1.73548", \
                  "0.186102, 0.265473, 0.464362, 0.853173, 1.73547", \
                  "0.185697, 0.26478, 0.463386, 0.852519, 1.73536", \
                  "0.183377, 0.26165, 0.459879, 0.849656, 1.73292");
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
          values ("0.701616, 0.808315, 1.08647, 1.6225, 2.80303", \
                  "0.717188, 0.823892, 1.10207, 1.63811, 2.8187", \
                  "0.745608, 0.852305, 1.13048, 1.66652, 2.84715", \
                  "0.754555, 0.86127, 1.13952, 1.67554, 2.85606", \
                  "0.622029, 0.728817, 1.0073, 1.54337, 2.72376");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.199577, 0.356413, 0.76334, 1.53992, 3.2422", \
                  "0.199563, 0.356424, 0.763342, 1.53993, 3.24222", \
                  "0.199565, 0.356425, 0.763332, 1.53993, 3.24222", \
                  "0.202848, 0.356606, 0.763499, 1.53998, 3.24223", \
                  "0.231297, 0.372445, 0.764019, 1.54025, 3.24232");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.677979, 0.734897, 0.852292, 1.11775, 1.77503", \
                  "0.689552, 0.746464, 0.863877, 1.13514, 1.79251", \
                  "0.754374, 0.811266, 0.928668, 1.175, 1.83248", \
                  "0.959636, 1.01648, 1.13388, 1.33066, 1.98116", \
                  "1.43556, 1.49238, 1.60978, 1.80657, 2.39949");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.191235, 0.269415, 0.466829, 0.854534, 1.73616", \
                  "0.191246, 0.269406, 0.466833, 0.854548, 1.73616", \
                  "0.191416, 0.269548, 0.466892, 0.854565, 1.73616", \
                  "0.203247, 0.279894, 0.473561, 0.857358, 1.73671", \
                  "0.239547, 0.314894, 0.503153, 0.87706, 1.74513");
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
          values ("0.221631, 0.331396, 0.612718, 1.15104, 2.33377", \
                  "0.239649, 0.350189, 0.632599, 1.17169, 2.35482", \
                  "0.282039, 0.392184, 0.674512, 1.21416, 2.39792", \
                  "0.403179, 0.529808, 0.826052, 1.35626, 2.5329", \
                  "0.739422, 0.90389, 1.2455, 1.82268, 2.98817");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.209009, 0.36442, 0.767397, 1.54108, 3.24226", \
                  "0.209411, 0.364559, 0.767439, 1.54109, 3.24227", \
                  "0.220556, 0.36779, 0.76751, 1.5411, 3.24229", \
                  "0.311746, 0.450527, 0.810372, 1.54899, 3.24231", \
                  "0.558741, 0.700679, 1.05715, 1.73876, 3.31614");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.129264, 0.194132, 0.354114, 0.655037, 1.3114", \
                  "0.13872, 0.203953, 0.364339, 0.665479, 1.32192", \
                  "0.163269, 0.23278, 0.392899, 0.693841, 1.35031", \
                  "0.181687, 0.28028, 0.480703, 0.80043, 1.45318", \
                  "0.0934098, 0.242766, 0.544699, 0.982837, 1.74393");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.131412, 0.213838, 0.427043, 0.835654, 1.73211", \
                  "0.130585, 0.21359, 0.427049, 0.835646, 1.7321", \
                  "0.157728, 0.22834, 0.429399, 0.83521, 1.73201", \
                  "0.281274, 0.352991, 0.528921, 0.879422, 1.73586", \
                  "0.580611, 0.684229, 0.890026, 1.23001, 1.96637");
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
          values ("0.232517, 0.346608, 0.63226, 1.1725, 2.35594", \
                  "0.248971, 0.362338, 0.648359, 1.1892, 2.37313", \
                  "0.280379, 0.391373, 0.676651, 1.21856, 2.40367", \
                  "0.290697, 0.397068, 0.677132, 1.21747, 2.40293", \
                  "0.158532, 0.262831, 0.523824, 1.04881, 2.2299");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.176753, 0.332919, 0.736237, 1.50972, 3.21055", \
                  "0.17677, 0.332929, 0.736231, 1.50974, 3.21063", \
                  "0.178103, 0.333139, 0.736294, 1.50974, 3.21062", \
                  "0.185515, 0.334294, 0.736845, 1.51035, 3.21064", \
                  "0.203614, 0.334359, 0.715678, 1.49892, 3.21041");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.286724, 0.343802, 0.461243, 0.658107, 1.07349", \
                  "0.300087, 0.357078, 0.474656, 0.671585, 1.08711", \
                  "0.366184, 0.422909, 0.540652, 0.737757, 1.15342", \
                  "0.565187, 0.624712, 0.747579, 0.949259, 1.36536", \
                  "1.02591, 1.09309, 1.22424, 1.4307, 1.85083");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.095094, 0.145262, 0.265536, 0.498354, 1.03015", \
                  "0.0952, 0.145331, 0.265553, 0.498439, 1.0302", \
                  "0.0960412, 0.145956, 0.265819, 0.498531, 1.03029", \
                  "0.113041, 0.161037, 0.279677, 0.507462, 1.03252", \
                  "0.152709, 0.196927, 0.306168, 0.525132, 1.0457");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C | B&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.200423, 0.201027, 0.201716, 0.201541, 0.198225", \
                  "0.198828, 0.199326, 0.199765, 0.19957, 0.196133", \
                  "0.198252, 0.198884, 0.199406, 0.199291, 0.197083", \
                  "0.215007, 0.215494, 0.21609, 0.21615, 0.213793", \
                  "0.287322, 0.287646, 0.288243, 0.288599, 0.287473");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.117486, 0.116898, 0.116232, 0.115632, 0.114912", \
                  "0.115814, 0.1152, 0.114568, 0.114242, 0.113767", \
                  "0.115658, 0.115159, 0.114563, 0.114101, 0.113797", \
                  "0.132663, 0.132131, 0.131626, 0.131237, 0.130976", \
                  "0.205879, 0.205318, 0.204935, 0.20463, 0.204394");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C | B&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.117877, 0.118555, 0.119193, 0.119244, 0.116616", \
                  "0.116147, 0.116746, 0.117474, 0.117896, 0.115167", \
                  "0.116049, 0.116529, 0.117306, 0.117606, 0.115347", \
                  "0.132036, 0.132229, 0.132698, 0.133015, 0.131268", \
                  "0.203306, 0.202774, 0.202365, 0.202152, 0.201357");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.200256, 0.200016, 0.199798, 0.199505, 0.200057", \
                  "0.198697, 0.198302, 0.197793, 0.197605, 0.197217", \
                  "0.19809, 0.197837, 0.197472, 0.19723, 0.197141", \
                  "0.214695, 0.214098, 0.213554, 0.213184, 0.21296", \
                  "0.286521, 0.285248, 0.283889, 0.283011, 0.28248");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C | A&!C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.195576, 0.19579, 0.196793, 0.196705, 0.193799", \
                  "0.193988, 0.194599, 0.194917, 0.194562, 0.192061", \
                  "0.194903, 0.195409, 0.195981, 0.195941, 0.192638", \
                  "0.211645, 0.212138, 0.212772, 0.212898, 0.210538", \
                  "0.281444, 0.281792, 0.282424, 0.282832, 0.281684");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.115911, 0.115409, 0.114655, 0.114173, 0.113955", \
                  "0.114625, 0.114176, 0.113655, 0.113152, 0.112797", \
                  "0.115029, 0.114416, 0.113837, 0.113399, 0.113463", \
                  "0.13115, 0.130633, 0.130112, 0.12969, 0.12938", \
                  "0.201236, 0.200666, 0.200235, 0.199871, 0.199568");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C | A&C";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.116178, 0.116609, 0.117324, 0.117411, 0.11523", \
                  "0.114902, 0.11545, 0.116117, 0.116326, 0.113853", \
                  "0.115095, 0.115601, 0.116324, 0.116562, 0.114198", \
                  "0.13066, 0.130903, 0.131398, 0.131695, 0.129954", \
                  "0.198833, 0.198406, 0.198111, 0.197975, 0.197258");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.195255, 0.194685, 0.194581, 0.194232, 0.194652", \
                  "0.193383, 0.193299, 0.192779, 0.192212, 0.192408", \
                  "0.194546, 0.194126, 0.193682, 0.193426, 0.193495", \
                  "0.211218, 0.210583, 0.209959, 0.209571, 0.209388", \
                  "0.280572, 0.279272, 0.27788, 0.277013, 0.276503");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B | A&!B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0777027, 0.0780377, 0.078385, 0.078414, 0.0773632", \
                  "0.0769415, 0.0773774, 0.0778632, 0.0779434, 0.0758641", \
                  "0.0768161, 0.0770251, 0.077456, 0.077778, 0.075885", \
                  "0.0912389, 0.0884208, 0.0849391, 0.0823318, 0.0789007", \
                  "0.161316, 0.153585, 0.13972, 0.124743, 0.108505");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.00943647, 0.00960384, 0.00963797, 0.00958974, 0.00934566", \
                  "0.00824286, 0.00853627, 0.00883107, 0.00885083, 0.00930636", \
                  "0.00899914, 0.00887455, 0.00888523, 0.00896846, 0.00915303", \
                  "0.02515, 0.0220182, 0.0179991, 0.014935, 0.0125671", \
                  "0.0930795, 0.0846778, 0.0701987, 0.0549545, 0.0399324");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B | A&B";
        rise_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.0297792, 0.0314743, 0.0327741, 0.0332103, 0.032812", \
                  "0.0287877, 0.0302784, 0.0317959, 0.0324388, 0.0306839", \
                  "0.0302901, 0.0310944, 0.0325254, 0.0335462, 0.0321789", \
                  "0.0495627, 0.04922, 0.0494588, 0.0501932, 0.0495223", \
                  "0.120359, 0.118505, 0.116604, 0.115704, 0.115096");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.002, 0.007, 0.02, 0.045, 0.1");
          values ("0.105708, 0.106013, 0.105626, 0.105278, 0.107486", \
                  "0.103738, 0.103697, 0.103643, 0.103219, 0.103334", \
                  "0.106749, 0.106542, 0.106542, 0.106481, 0.106331", \
                  "0.128359, 0.127179, 0.126684, 0.126467, 0.126305", \
                  "0.19868, 0.195373, 0.193032, 0.191948, 0.191278");
        }
      }
    }
  }
}
