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
    cell_leakage_power : 765.197;
    leakage_power () {
      value : 833.557;
      when : "LOAD&!D&!Q";
    }
    leakage_power () {
      value : 767.381;
      when : "LOAD&D&Q";
    }
    leakage_power () {
      value : 737.285;
      when : "!LOAD&!D&!Q";
    }
    leakage_power () {
      value : 772.577;
      when : "!LOAD&D&!Q";
    }
    leakage_power () {
      value : 793.024;
      when : "!LOAD&!D&Q";
    }
    leakage_power () {
      value : 687.362;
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
            "0.246498, 0.310874, 0.425198, 0.74259, 1.07299", \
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
            "0.018229, 0.105658, 0.270317, 0.73016, 1.20947", \
            "0.0182598, 0.105702, 0.270219, 0.730069, 1.2095" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.250054, 0.303845, 0.395131, 0.647365, 0.907227", \
            "0.296201, 0.3518, 0.442733, 0.69529, 0.95631", \
            "0.454049, 0.509806, 0.600942, 0.853572, 1.11607", \
            "1.07858, 1.13318, 1.22421, 1.47684, 1.7398", \
            "1.86387, 1.91873, 2.00975, 2.26232, 2.52526" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0166767, 0.0799786, 0.202143, 0.543944, 0.900094", \
            "0.0166948, 0.0808362, 0.202749, 0.544013, 0.899998", \
            "0.0166125, 0.08137, 0.202317, 0.54416, 0.900028", \
            "0.0166727, 0.0814171, 0.202552, 0.544179, 0.900022", \
            "0.0166822, 0.0813894, 0.202438, 0.544151, 0.900135" \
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
            "0.0847249, 0.0850954, 0.0776908, 0.0543972, 0.0291429", \
            "0.112111, 0.112329, 0.107054, 0.0840842, 0.0586098", \
            "0.255553, 0.255871, 0.255408, 0.241291, 0.217498", \
            "0.452344, 0.453059, 0.453195, 0.449093, 0.433418" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.108535, 0.109684, 0.110464, 0.112463, 0.113413", \
            "0.110272, 0.111382, 0.112124, 0.114227, 0.115637", \
            "0.126169, 0.125187, 0.125544, 0.127871, 0.130043", \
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
            "0.0751792, 0.0741476, 0.0669024, 0.043467, 0.018494", \
            "0.082666, 0.0816344, 0.0746162, 0.0515227, 0.0257721", \
            "0.12376, 0.123493, 0.116581, 0.092277, 0.0664201", \
            "0.292565, 0.292999, 0.289129, 0.262461, 0.233348", \
            "0.502247, 0.50179, 0.501116, 0.481259, 0.450813" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0717628, 0.0722319, 0.0723269, 0.0727657, 0.0732743", \
            "0.0820237, 0.0813578, 0.0815537, 0.0817983, 0.0825067", \
            "0.124696, 0.125395, 0.125681, 0.125944, 0.126426", \
            "0.291749, 0.292055, 0.292269, 0.292384, 0.292457", \
            "0.499379, 0.499956, 0.499359, 0.499524, 0.499576" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0147603;
      rise_capacitance : 0.0147754;
      fall_capacitance : 0.0147451;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.14125, -0.465, -1.78444", \
            "-0.37375, -0.693141, -1.98742", \
            "-1.2287, -1.54809, -3.02002" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1525, -0.46875, -1.76074", \
            "-0.3275, -0.639727, -1.90757", \
            "-0.75325, -1.06548, -2.5229" \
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
            "0.155625, 0.498125, 2.02986", \
            "0.384375, 0.717789, 2.2214", \
            "1.2324, 1.56582, 3.08862" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.161875, 0.500625, 2.01189", \
            "0.333125, 0.663477, 2.14755", \
            "0.757859, 1.07461, 2.62265" \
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
            "0.0252921, 0.0251628, 0.0275594, 0.0413656, 0.0617101" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00780866;
      rise_capacitance : 0.00779383;
      fall_capacitance : 0.00782348;
      internal_power () {
        when : "!D*!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00581388, -0.00584303, -0.0058482, -0.00585127, -0.00585147" \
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
