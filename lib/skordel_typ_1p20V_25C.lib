/* skordel_typ_1p20V_25C: written by python -m skordel.characterise from the netlists that signoff extract writes; do not edit */
library (skordel_typ_1p20V_25C) {
  comment : "Skordel upset-tolerant configuration cells for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  operating_conditions (skordel_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : skordel_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (skordel_dicelatch_1) {
    area : 87.0912;
    cell_leakage_power : 817.174;
    leakage_power () {
      value : 805.619;
      when : "LOAD&!D&!Q";
    }
    leakage_power () {
      value : 912.087;
      when : "LOAD&D&Q";
    }
    leakage_power () {
      value : 737.285;
      when : "!LOAD&!D&!Q";
    }
    leakage_power () {
      value : 870.127;
      when : "!LOAD&D&!Q";
    }
    leakage_power () {
      value : 793.024;
      when : "!LOAD&!D&Q";
    }
    leakage_power () {
      value : 784.903;
      when : "!LOAD&D&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.263718, 0.328004, 0.442367, 0.759841, 1.09028", \
            "0.297552, 0.364454, 0.478667, 0.795931, 1.1264", \
            "0.407711, 0.475033, 0.588882, 0.90617, 1.23658", \
            "0.8388, 0.904586, 1.01871, 1.33586, 1.66628", \
            "1.3637, 1.42875, 1.54273, 1.8599, 2.19032" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018057, 0.104782, 0.26984, 0.730176, 1.20974", \
            "0.0181473, 0.105381, 0.270304, 0.730089, 1.2096", \
            "0.0182191, 0.105244, 0.270244, 0.73022, 1.20955", \
            "0.0182489, 0.105283, 0.270272, 0.730134, 1.20954", \
            "0.0181765, 0.105694, 0.269973, 0.729987, 1.20958" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.288898, 0.342748, 0.433889, 0.68207, 0.936508", \
            "0.321538, 0.378232, 0.469167, 0.718834, 0.974527", \
            "0.407811, 0.463169, 0.554385, 0.806103, 1.06486", \
            "0.643673, 0.697912, 0.788923, 1.04165, 1.30436", \
            "0.892617, 0.94643, 1.03763, 1.29029, 1.5533" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0166947, 0.0799801, 0.202146, 0.543932, 0.900091", \
            "0.0166043, 0.0808808, 0.202752, 0.544035, 0.900027", \
            "0.0167516, 0.0811863, 0.202504, 0.544153, 0.900061", \
            "0.0167491, 0.0809624, 0.202736, 0.544022, 0.899994", \
            "0.0166283, 0.081345, 0.202285, 0.544157, 0.899979" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.246498, 0.310874, 0.425198, 0.742589, 1.07299", \
            "0.288841, 0.35537, 0.469194, 0.786453, 1.11681", \
            "0.443725, 0.509415, 0.623639, 0.940791, 1.27119", \
            "1.07162, 1.13573, 1.24996, 1.56711, 1.89747", \
            "1.86217, 1.92692, 2.04098, 2.35811, 2.68849" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0179615, 0.104764, 0.269766, 0.730189, 1.20974", \
            "0.018232, 0.105317, 0.270219, 0.73024, 1.20966", \
            "0.0180831, 0.105444, 0.270282, 0.730102, 1.20947", \
            "0.0182291, 0.105658, 0.270317, 0.73016, 1.20947", \
            "0.0182598, 0.105702, 0.270219, 0.730069, 1.2095" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.250056, 0.303847, 0.395133, 0.647402, 0.907366", \
            "0.296187, 0.351788, 0.442724, 0.695173, 0.955757", \
            "0.454006, 0.50976, 0.600909, 0.853464, 1.11524", \
            "1.0785, 1.1331, 1.22414, 1.47679, 1.73968", \
            "1.86377, 1.91864, 2.00966, 2.26223, 2.52519" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0166769, 0.0799786, 0.202143, 0.543945, 0.900093", \
            "0.0166949, 0.0808352, 0.202749, 0.544016, 0.899992", \
            "0.0166016, 0.0813714, 0.202319, 0.544161, 0.900035", \
            "0.016675, 0.0814162, 0.202555, 0.544178, 0.900023", \
            "0.0166781, 0.0813894, 0.202439, 0.54415, 0.900135" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0829728, 0.0813135, 0.0733502, 0.0495461, 0.0244822", \
            "0.0847249, 0.0850954, 0.0776908, 0.0540753, 0.0285611", \
            "0.112111, 0.112329, 0.107054, 0.0840842, 0.0586098", \
            "0.255553, 0.255871, 0.255408, 0.241291, 0.217498", \
            "0.452344, 0.453059, 0.453195, 0.449093, 0.433418" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.108535, 0.109684, 0.110624, 0.112463, 0.113413", \
            "0.110299, 0.111382, 0.112124, 0.114327, 0.115091", \
            "0.126169, 0.125187, 0.125544, 0.1279, 0.130043", \
            "0.196161, 0.195824, 0.195461, 0.197457, 0.199732", \
            "0.287452, 0.286294, 0.286815, 0.287125, 0.287849" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0751444, 0.0740823, 0.0668364, 0.043401, 0.0184256", \
            "0.0826585, 0.0815832, 0.0745646, 0.0514711, 0.0262985", \
            "0.123758, 0.123472, 0.11596, 0.0922554, 0.0658042", \
            "0.292561, 0.292862, 0.288993, 0.261915, 0.233208", \
            "0.502247, 0.501778, 0.501106, 0.481248, 0.450801" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0717221, 0.0721638, 0.0723269, 0.072743, 0.0732494", \
            "0.0820217, 0.0814213, 0.0815829, 0.0819629, 0.0826", \
            "0.124691, 0.125452, 0.125395, 0.126125, 0.127183", \
            "0.29175, 0.292077, 0.292243, 0.292604, 0.293056", \
            "0.499383, 0.499208, 0.499362, 0.4996, 0.500384" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0147609;
      rise_capacitance : 0.0147754;
      fall_capacitance : 0.0147465;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.14125, -0.460776, -1.77425", \
            "-0.370287, -0.69027, -1.97935", \
            "-1.21834, -1.55595, -3.00231" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1525, -0.465058, -1.76128", \
            "-0.325897, -0.636748, -1.90436", \
            "-0.75249, -1.0629, -2.51445" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.15625, 0.498136, 2.02771", \
            "0.384714, 0.7266, 2.23025", \
            "1.23376, 1.57564, 3.07929" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1625, 0.502766, 2.0129", \
            "0.334253, 0.661556, 2.14576", \
            "0.762016, 1.07636, 2.61241" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00591665, 0.00535306, 0.00761007, 0.0212933, 0.0415196" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0252921, 0.0251628, 0.0275649, 0.0413656, 0.0617094" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00781026;
      rise_capacitance : 0.00779703;
      fall_capacitance : 0.00782348;
      internal_power () {
        when : "!D*!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00581388, -0.00585075, -0.0058482, -0.00585127, -0.00585147" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00586247, 0.00585464, 0.00585359, 0.00585233, 0.00585194" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "LOAD";
    }
  }
  cell (skordel_dicelatchiso_1) {
    area : 91.9296;
    cell_leakage_power : 848.62;
    leakage_power () {
      value : 845.142;
      when : "LOAD&!D&!Q";
    }
    leakage_power () {
      value : 941.738;
      when : "LOAD&D&Q";
    }
    leakage_power () {
      value : 770.234;
      when : "!LOAD&!D&!Q";
    }
    leakage_power () {
      value : 915.407;
      when : "!LOAD&D&!Q";
    }
    leakage_power () {
      value : 805.454;
      when : "!LOAD&!D&Q";
    }
    leakage_power () {
      value : 813.746;
      when : "!LOAD&D&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.250963, 0.314446, 0.427791, 0.742383, 1.06981", \
            "0.284978, 0.352095, 0.464957, 0.77941, 1.10682", \
            "0.395599, 0.460684, 0.573874, 0.888242, 1.21566", \
            "0.826205, 0.89118, 1.00411, 1.31851, 1.64588", \
            "1.35061, 1.41563, 1.52869, 1.84303, 2.17049" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0162383, 0.101919, 0.264242, 0.716823, 1.18828", \
            "0.0162684, 0.102868, 0.264517, 0.716907, 1.18812", \
            "0.0162716, 0.102528, 0.264738, 0.716909, 1.18815", \
            "0.0163067, 0.102916, 0.264736, 0.717059, 1.18817", \
            "0.0162981, 0.101921, 0.26469, 0.716681, 1.18808" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.272212, 0.325479, 0.416599, 0.665498, 0.9211", \
            "0.305296, 0.361723, 0.452741, 0.702803, 0.959561", \
            "0.392616, 0.447244, 0.538196, 0.790169, 1.04969", \
            "0.633517, 0.687463, 0.778657, 1.03132, 1.29412", \
            "0.894426, 0.947715, 1.03899, 1.2916, 1.55465" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0150092, 0.0787087, 0.20119, 0.542999, 0.899168", \
            "0.0152514, 0.0801065, 0.201623, 0.543174, 0.899219", \
            "0.015055, 0.0793412, 0.201847, 0.543054, 0.89911", \
            "0.0150199, 0.0799169, 0.201682, 0.543265, 0.899301", \
            "0.0151874, 0.0801029, 0.201464, 0.543199, 0.899077" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.235082, 0.298618, 0.411961, 0.726525, 1.05395", \
            "0.277744, 0.342066, 0.455265, 0.769597, 1.09702", \
            "0.433226, 0.499775, 0.61261, 0.927055, 1.25445", \
            "1.06159, 1.12554, 1.23846, 1.55293, 1.88029", \
            "1.85326, 1.91761, 2.03073, 2.34505, 2.67245" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0162458, 0.10192, 0.264206, 0.716824, 1.18828", \
            "0.0162584, 0.102565, 0.264735, 0.716821, 1.18806", \
            "0.0162943, 0.102611, 0.26445, 0.716799, 1.18809", \
            "0.0161871, 0.102837, 0.264442, 0.716873, 1.18809", \
            "0.0162804, 0.10207, 0.264572, 0.716772, 1.18805" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.235747, 0.288961, 0.380208, 0.632561, 0.893072", \
            "0.282672, 0.337722, 0.42877, 0.681145, 0.942147", \
            "0.441379, 0.496964, 0.587888, 0.840526, 1.1026", \
            "1.0651, 1.1193, 1.21033, 1.46298, 1.72592", \
            "1.85033, 1.90505, 1.99599, 2.24866, 2.51163" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0152135, 0.0788032, 0.201194, 0.543002, 0.899165", \
            "0.0152457, 0.0801479, 0.201578, 0.543212, 0.899178", \
            "0.015137, 0.0793582, 0.201848, 0.543028, 0.899069", \
            "0.015173, 0.0796576, 0.20169, 0.543169, 0.899", \
            "0.0152649, 0.0791971, 0.201361, 0.543223, 0.89898" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0792935, 0.0783751, 0.0718307, 0.0505257, 0.0277737", \
            "0.081228, 0.0815196, 0.0755262, 0.0544881, 0.031349", \
            "0.109371, 0.108877, 0.104967, 0.0849702, 0.0620263", \
            "0.255222, 0.25598, 0.255713, 0.244243, 0.223472", \
            "0.454567, 0.455472, 0.455638, 0.452588, 0.439568" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.102925, 0.10337, 0.104102, 0.10563, 0.106473", \
            "0.104456, 0.104782, 0.105242, 0.107048, 0.107888", \
            "0.120891, 0.120132, 0.120435, 0.122394, 0.124273", \
            "0.192196, 0.191469, 0.191085, 0.193412, 0.195307", \
            "0.286736, 0.285763, 0.285474, 0.285715, 0.287108" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.072204, 0.0717259, 0.0658375, 0.0449542, 0.0223134", \
            "0.0799308, 0.0784606, 0.0729021, 0.0524498, 0.029656", \
            "0.121494, 0.12189, 0.115908, 0.0948242, 0.0708589", \
            "0.291262, 0.291761, 0.288992, 0.265826, 0.239957", \
            "0.502314, 0.502213, 0.501829, 0.485497, 0.458694" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0668563, 0.0672051, 0.0673411, 0.0676786, 0.0680769", \
            "0.0776585, 0.0769943, 0.0770588, 0.0774267, 0.0779306", \
            "0.120952, 0.121687, 0.121299, 0.122274, 0.123122", \
            "0.28856, 0.288835, 0.288955, 0.289229, 0.289905", \
            "0.497154, 0.497434, 0.497593, 0.497788, 0.498408" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0162814;
      rise_capacitance : 0.0162977;
      fall_capacitance : 0.016265;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.135, -0.457992, -1.77728", \
            "-0.365831, -0.685539, -2.00014", \
            "-1.21376, -1.54178, -2.99464" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1425, -0.457307, -1.75395", \
            "-0.319306, -0.631802, -1.8998", \
            "-0.758616, -1.06971, -2.53445" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.15, 0.495127, 2.03118", \
            "0.380084, 0.712248, 2.22238", \
            "1.22913, 1.56129, 3.07142" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1525, 0.494386, 2.00452", \
            "0.327494, 0.656417, 2.14062", \
            "0.768219, 1.09714, 2.6332" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00585926, 0.00532962, 0.00754559, 0.0209141, 0.0406411" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0245652, 0.0244627, 0.026782, 0.0401936, 0.0599896" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0082389;
      rise_capacitance : 0.00822475;
      fall_capacitance : 0.00825304;
      internal_power () {
        when : "!D*!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.005679, -0.00571249, -0.00570965, -0.00571248, -0.00571267" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00572249, 0.00571541, 0.00571471, 0.00571351, 0.00571314" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "LOAD";
    }
  }
  cell (skordel_dicelatch2_1) {
    area : 176.6016;
    cell_leakage_power : 1599.09;
    leakage_power () {
      value : 1611.57;
      when : "LOAD&!D0&!Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 1694.11;
      when : "LOAD&!D0&!Q0&D1&Q1";
    }
    leakage_power () {
      value : 1793.53;
      when : "LOAD&D0&Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 1773.18;
      when : "LOAD&D0&Q0&D1&Q1";
    }
    leakage_power () {
      value : 1474.86;
      when : "!LOAD&!D0&!Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 1585.88;
      when : "!LOAD&!D0&!Q0&D1&!Q1";
    }
    leakage_power () {
      value : 1569.91;
      when : "!LOAD&D0&!Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 1720.02;
      when : "!LOAD&D0&!Q0&D1&!Q1";
    }
    leakage_power () {
      value : 1496.12;
      when : "!LOAD&!D0&!Q0&!D1&Q1";
    }
    leakage_power () {
      value : 1486.94;
      when : "!LOAD&!D0&!Q0&D1&Q1";
    }
    leakage_power () {
      value : 1629.39;
      when : "!LOAD&D0&!Q0&!D1&Q1";
    }
    leakage_power () {
      value : 1634.26;
      when : "!LOAD&D0&!Q0&D1&Q1";
    }
    leakage_power () {
      value : 1532.69;
      when : "!LOAD&!D0&Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 1649.17;
      when : "!LOAD&!D0&Q0&D1&!Q1";
    }
    leakage_power () {
      value : 1487.22;
      when : "!LOAD&D0&Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 1637.7;
      when : "!LOAD&D0&Q0&D1&!Q1";
    }
    leakage_power () {
      value : 1558.64;
      when : "!LOAD&!D0&Q0&!D1&Q1";
    }
    leakage_power () {
      value : 1550.51;
      when : "!LOAD&!D0&Q0&D1&Q1";
    }
    leakage_power () {
      value : 1545.66;
      when : "!LOAD&D0&Q0&!D1&Q1";
    }
    leakage_power () {
      value : 1550.52;
      when : "!LOAD&D0&Q0&D1&Q1";
    }
    pin (Q0) {
      direction : "output";
      function : "IQ0";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.283398, 0.347691, 0.462016, 0.779415, 1.10982", \
            "0.317329, 0.385017, 0.49901, 0.816176, 1.14658", \
            "0.427567, 0.493942, 0.60787, 0.925115, 1.25548", \
            "0.866298, 0.931712, 1.04582, 1.36307, 1.69346", \
            "1.39831, 1.46436, 1.57831, 1.89542, 2.2258" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0181633, 0.104892, 0.269999, 0.730355, 1.20992", \
            "0.0184176, 0.105345, 0.270525, 0.730378, 1.20971", \
            "0.018273, 0.105848, 0.270112, 0.730317, 1.20976", \
            "0.0183407, 0.105599, 0.270489, 0.730541, 1.2098", \
            "0.0184349, 0.105264, 0.270519, 0.730377, 1.20983" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.303881, 0.357685, 0.448767, 0.696798, 0.951153", \
            "0.336898, 0.393406, 0.484558, 0.733986, 0.989591", \
            "0.42549, 0.481217, 0.572273, 0.823922, 1.08265", \
            "0.669249, 0.723611, 0.814559, 1.06717, 1.32985", \
            "0.923018, 0.977129, 1.06813, 1.32076, 1.58373" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0168146, 0.0801242, 0.202305, 0.544098, 0.900239", \
            "0.0169107, 0.0813852, 0.20259, 0.544291, 0.900159", \
            "0.0167751, 0.081529, 0.202646, 0.544283, 0.900227", \
            "0.0168362, 0.0811828, 0.202855, 0.544133, 0.900305", \
            "0.0168587, 0.081043, 0.202792, 0.544295, 0.900139" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.268735, 0.333069, 0.447388, 0.764758, 1.09514", \
            "0.309354, 0.375035, 0.488955, 0.806179, 1.13653", \
            "0.462081, 0.528841, 0.642817, 0.959964, 1.29035", \
            "1.0939, 1.1594, 1.27353, 1.59065, 1.92105", \
            "1.89038, 1.95582, 2.06971, 2.38693, 2.71725" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0183079, 0.104928, 0.270063, 0.730354, 1.20992", \
            "0.0183113, 0.105845, 0.270118, 0.730311, 1.20977", \
            "0.0181279, 0.105324, 0.270523, 0.730386, 1.20972", \
            "0.0183638, 0.105524, 0.270519, 0.73028, 1.20971", \
            "0.0184423, 0.105828, 0.270266, 0.730464, 1.20973" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.262208, 0.315943, 0.407203, 0.659426, 0.919293", \
            "0.30875, 0.364472, 0.455583, 0.70789, 0.968346", \
            "0.466181, 0.521809, 0.612722, 0.86538, 1.12716", \
            "1.0931, 1.14808, 1.239, 1.49171, 1.75467", \
            "1.88139, 1.93627, 2.02716, 2.27978, 2.54277" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0167963, 0.0801005, 0.202301, 0.544074, 0.900228", \
            "0.0169183, 0.0815402, 0.20253, 0.544337, 0.900161", \
            "0.0168411, 0.0810554, 0.202895, 0.544168, 0.900201", \
            "0.0168219, 0.0808673, 0.202883, 0.544193, 0.900133", \
            "0.0169059, 0.0811311, 0.202791, 0.544146, 0.900315" \
          );
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0890301, 0.0865712, 0.0779008, 0.0537905, 0.0286509", \
            "0.090884, 0.0901609, 0.0817608, 0.0576483, 0.0320333", \
            "0.11817, 0.118645, 0.112504, 0.0887767, 0.0630546", \
            "0.263144, 0.262433, 0.26182, 0.246487, 0.221988", \
            "0.461436, 0.460607, 0.460698, 0.45606, 0.439473" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115054, 0.117829, 0.118895, 0.120818, 0.121781", \
            "0.118255, 0.119742, 0.120548, 0.122813, 0.123884", \
            "0.134914, 0.134476, 0.134904, 0.137374, 0.139549", \
            "0.206986, 0.206745, 0.206877, 0.20778, 0.210131", \
            "0.299386, 0.299218, 0.298669, 0.298994, 0.300918" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0766579, 0.074814, 0.0666315, 0.0427323, 0.0176317", \
            "0.0830471, 0.0820046, 0.0740712, 0.050515, 0.0251834", \
            "0.122934, 0.121272, 0.11257, 0.0883651, 0.0617672", \
            "0.29316, 0.293112, 0.288305, 0.2598, 0.230726", \
            "0.504784, 0.504886, 0.503988, 0.482346, 0.451023" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.070796, 0.07133, 0.0714938, 0.0720178, 0.0724937", \
            "0.0816047, 0.0813497, 0.0815502, 0.0819038, 0.0825495", \
            "0.12417, 0.124738, 0.125209, 0.125389, 0.126523", \
            "0.292099, 0.292519, 0.292675, 0.29308, 0.293731", \
            "0.500657, 0.500251, 0.500416, 0.500688, 0.501526" \
          );
        }
      }
    }
    pin (Q1) {
      direction : "output";
      function : "IQ1";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.278159, 0.342474, 0.456819, 0.774295, 1.10474", \
            "0.312306, 0.380055, 0.493886, 0.811225, 1.14163", \
            "0.423053, 0.488897, 0.603078, 0.920321, 1.25076", \
            "0.859294, 0.925662, 1.03957, 1.35679, 1.68717", \
            "1.38909, 1.45434, 1.56831, 1.88548, 2.21589" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018037, 0.104778, 0.269773, 0.730177, 1.20974", \
            "0.0182295, 0.105353, 0.270207, 0.730222, 1.20955", \
            "0.0180532, 0.105661, 0.270148, 0.730003, 1.20955", \
            "0.0181355, 0.104942, 0.270142, 0.730141, 1.20956", \
            "0.018246, 0.105688, 0.269941, 0.729993, 1.20955" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.300424, 0.35428, 0.445402, 0.693543, 0.947953", \
            "0.333401, 0.390039, 0.48116, 0.730682, 0.986348", \
            "0.421935, 0.477606, 0.56865, 0.820414, 1.0792", \
            "0.663737, 0.718124, 0.809102, 1.06185, 1.32457", \
            "0.9161, 0.97023, 1.06139, 1.31406, 1.57706" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0166963, 0.0799783, 0.20214, 0.54394, 0.900085", \
            "0.0167007, 0.0813975, 0.202363, 0.544137, 0.900051", \
            "0.0167798, 0.081221, 0.202652, 0.544095, 0.900094", \
            "0.0167157, 0.0807835, 0.202759, 0.544117, 0.899924", \
            "0.016622, 0.081395, 0.202356, 0.544155, 0.899986" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.260214, 0.324591, 0.438909, 0.756301, 1.08671", \
            "0.301756, 0.366942, 0.481203, 0.798375, 1.12879", \
            "0.455178, 0.521579, 0.63542, 0.952673, 1.28302", \
            "1.08603, 1.15157, 1.26551, 1.58279, 1.91314", \
            "1.88097, 1.94587, 2.0601, 2.37718, 2.70759" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0180152, 0.104704, 0.269741, 0.730182, 1.20973", \
            "0.0180467, 0.105538, 0.270241, 0.730063, 1.20961", \
            "0.0182368, 0.105552, 0.270084, 0.730195, 1.20957", \
            "0.0182375, 0.105373, 0.270184, 0.730224, 1.20955", \
            "0.0182746, 0.105481, 0.27031, 0.730183, 1.2095" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.26099, 0.314767, 0.406051, 0.658324, 0.918267", \
            "0.306793, 0.362588, 0.453662, 0.705996, 0.966533", \
            "0.46428, 0.520027, 0.610957, 0.863615, 1.12544", \
            "1.09106, 1.14593, 1.23694, 1.48962, 1.75259", \
            "1.87872, 1.93356, 2.02443, 2.27708, 2.5401" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0166996, 0.0799981, 0.202136, 0.54394, 0.9001", \
            "0.0166731, 0.0814038, 0.20249, 0.544138, 0.90003", \
            "0.0167608, 0.0807649, 0.202744, 0.544056, 0.899981", \
            "0.0167679, 0.0805848, 0.202702, 0.544107, 0.89997", \
            "0.0167157, 0.0808653, 0.202612, 0.544075, 0.900043" \
          );
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0875351, 0.085296, 0.0768049, 0.0527606, 0.0276426", \
            "0.0893736, 0.0890651, 0.0808915, 0.0568838, 0.0313076", \
            "0.11683, 0.117484, 0.111613, 0.0880928, 0.0624277", \
            "0.261004, 0.260224, 0.259608, 0.24457, 0.220223", \
            "0.458634, 0.458166, 0.458279, 0.453807, 0.437487" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.113013, 0.115196, 0.116242, 0.118171, 0.11914", \
            "0.115657, 0.117125, 0.117932, 0.120204, 0.121148", \
            "0.132353, 0.13184, 0.132274, 0.134744, 0.136925", \
            "0.203853, 0.203656, 0.203462, 0.204559, 0.206898", \
            "0.295803, 0.295697, 0.294935, 0.295265, 0.297441" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0738895, 0.0724237, 0.064598, 0.0408434, 0.0157886", \
            "0.0808993, 0.0802372, 0.0727086, 0.0493353, 0.0240613", \
            "0.121207, 0.119954, 0.111698, 0.0876638, 0.0611206", \
            "0.291134, 0.291022, 0.286603, 0.258669, 0.229669", \
            "0.502234, 0.501579, 0.500784, 0.479779, 0.44874" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0673326, 0.0678773, 0.0680404, 0.0685437, 0.0690114", \
            "0.0773549, 0.0771059, 0.0773044, 0.0776423, 0.0782675", \
            "0.119883, 0.120485, 0.120864, 0.121117, 0.122227", \
            "0.287687, 0.288053, 0.288212, 0.28859, 0.28915", \
            "0.496039, 0.49555, 0.495708, 0.495957, 0.496767" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0157399;
      rise_capacitance : 0.015756;
      fall_capacitance : 0.0157237;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.15125, -0.473152, -1.79163", \
            "-0.386284, -0.701314, -2.01489", \
            "-1.24755, -1.57076, -3.02326" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1625, -0.470626, -1.76655", \
            "-0.341244, -0.649589, -1.92409", \
            "-0.774435, -1.07743, -2.54207" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.17125, 0.511516, 2.04757", \
            "0.401334, 0.728638, 2.23877", \
            "1.26334, 1.59064, 3.10077" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.175, 0.508784, 2.01892", \
            "0.349994, 0.683778, 2.16798", \
            "0.784238, 1.10506, 2.64112" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00584521, 0.00526201, 0.00748519, 0.021074, 0.0412132" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0267576, 0.0266063, 0.0289796, 0.0426772, 0.0629246" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0173168;
      rise_capacitance : 0.0173353;
      fall_capacitance : 0.0172983;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.15375, -0.470839, -1.78944", \
            "-0.388864, -0.702145, -1.99619", \
            "-1.24508, -1.56108, -3.03346" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.15625, -0.468527, -1.76457", \
            "-0.335872, -0.646595, -1.91344", \
            "-0.768994, -1.07941, -2.53053" \
          );
        }
      }
      timing () {
        related_pin : "LOAD";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.16875, 0.509016, 2.04507", \
            "0.398834, 0.7391, 2.24923", \
            "1.26084, 1.60111, 3.11124" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.16625, 0.506516, 2.01665", \
            "0.344484, 0.671787, 2.15599", \
            "0.778728, 1.09307, 2.62912" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00484591, 0.00424845, 0.0064521, 0.0200042, 0.0401243" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0279969, 0.027835, 0.0301908, 0.0438538, 0.0640828" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0170882;
      rise_capacitance : 0.0170593;
      fall_capacitance : 0.0171171;
      internal_power () {
        when : "!D0*!Q0*!D1*!Q1";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0132993, -0.0133813, -0.0133746, -0.013381, -0.0133814" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0134037, 0.0133863, 0.0133857, 0.0133832, 0.0133823" \
          );
        }
      }
    }
    latch (IQ0,IQ0N) {
      data_in : "D0";
      enable : "LOAD";
    }
    latch (IQ1,IQ1N) {
      data_in : "D1";
      enable : "LOAD";
    }
  }
  cell (skordel_tap_1) {
    area : 2.4192;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (skordel_fill_1) {
    area : 2.4192;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
