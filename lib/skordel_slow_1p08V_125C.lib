/* skordel_slow_1p08V_125C: written by python -m skordel.characterise from the netlists that signoff extract writes; do not edit */
library (skordel_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  slew_derate_from_library : 1;
  operating_conditions (skordel_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : skordel_slow_1p08V_125C;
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
    cell_leakage_power : 3851.74;
    leakage_power () {
      value : 3534.65;
      when : "LOAD&!D&!Q";
    }
    leakage_power () {
      value : 3930.48;
      when : "LOAD&D&Q";
    }
    leakage_power () {
      value : 3463.62;
      when : "!LOAD&!D&!Q";
    }
    leakage_power () {
      value : 4631.35;
      when : "!LOAD&D&!Q";
    }
    leakage_power () {
      value : 3699.09;
      when : "!LOAD&!D&Q";
    }
    leakage_power () {
      value : 3851.25;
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
            "0.428377, 0.528956, 0.70812, 1.20559, 1.72341", \
            "0.464028, 0.566079, 0.745153, 1.24254, 1.76036", \
            "0.572969, 0.675127, 0.854059, 1.35138, 1.86919", \
            "1.04998, 1.15132, 1.33025, 1.82748, 2.34526", \
            "1.64126, 1.74272, 1.92166, 2.41891, 2.93667" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0281208, 0.162342, 0.417594, 1.12914, 1.87033", \
            "0.0281061, 0.163021, 0.417974, 1.12897, 1.87017", \
            "0.0281213, 0.162827, 0.417829, 1.12891, 1.87021", \
            "0.0279202, 0.162753, 0.417769, 1.12889, 1.87021", \
            "0.0280648, 0.163124, 0.417908, 1.12893, 1.8702" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.468554, 0.557308, 0.709944, 1.13071, 1.566", \
            "0.503618, 0.592672, 0.745281, 1.16652, 1.60234", \
            "0.599868, 0.69004, 0.842607, 1.2648, 1.70198", \
            "0.903883, 0.993287, 1.14577, 1.56864, 2.00813", \
            "1.22503, 1.31397, 1.46646, 1.88931, 2.32931" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0266565, 0.132217, 0.33518, 0.902224, 1.49298", \
            "0.0266958, 0.132709, 0.335561, 0.902186, 1.49286", \
            "0.0266296, 0.132468, 0.335573, 0.902186, 1.49282", \
            "0.0266655, 0.132401, 0.335566, 0.90218, 1.4929", \
            "0.0266253, 0.133005, 0.335298, 0.902131, 1.49298" \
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
            "0.399815, 0.500399, 0.679544, 1.17691, 1.69468", \
            "0.438807, 0.540076, 0.719083, 1.21636, 1.73414", \
            "0.589091, 0.690663, 0.869723, 1.36695, 1.88468", \
            "1.23692, 1.33853, 1.51759, 2.0148, 2.53253", \
            "2.06974, 2.17112, 2.35007, 2.84728, 3.36501" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0281092, 0.162306, 0.417627, 1.12915, 1.87033", \
            "0.0279271, 0.163064, 0.417973, 1.12904, 1.87018", \
            "0.0279996, 0.162693, 0.417913, 1.12903, 1.87022", \
            "0.0281224, 0.162999, 0.417974, 1.12907, 1.87018", \
            "0.0280817, 0.163128, 0.417954, 1.12898, 1.8702" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.405703, 0.494376, 0.647005, 1.06945, 1.50706", \
            "0.450286, 0.539844, 0.692334, 1.11498, 1.55321", \
            "0.605248, 0.695152, 0.847578, 1.27036, 1.7097", \
            "1.25436, 1.34394, 1.49635, 1.91904, 2.35902", \
            "2.08079, 2.17015, 2.3225, 2.74518, 3.18512" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0266944, 0.132219, 0.335178, 0.902238, 1.49299", \
            "0.0266521, 0.132861, 0.3355, 0.902188, 1.49287", \
            "0.0266075, 0.132843, 0.335508, 0.902231, 1.49287", \
            "0.026629, 0.132448, 0.335568, 0.902175, 1.49284", \
            "0.0266099, 0.13311, 0.335374, 0.902223, 1.49296" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0671484, 0.0673452, 0.0655491, 0.0577461, 0.049005", \
            "0.0668262, 0.0672529, 0.0657154, 0.0579011, 0.0492232", \
            "0.0760352, 0.0765227, 0.075419, 0.0680152, 0.0593967", \
            "0.144893, 0.145056, 0.144832, 0.1392, 0.130923", \
            "0.245287, 0.245689, 0.245765, 0.24284, 0.23596" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0878349, 0.0880733, 0.0884645, 0.0891073, 0.0893503", \
            "0.0878091, 0.0876471, 0.0880151, 0.0886997, 0.0890342", \
            "0.0928498, 0.0930275, 0.0932701, 0.0939876, 0.094602", \
            "0.129682, 0.12967, 0.130028, 0.130566, 0.131365", \
            "0.180247, 0.180232, 0.180378, 0.180817, 0.181394" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0598705, 0.0601009, 0.0585742, 0.0510381, 0.0423826", \
            "0.0620347, 0.0621909, 0.0608657, 0.0533465, 0.0447451", \
            "0.0800187, 0.0801848, 0.0789634, 0.0713644, 0.0626793", \
            "0.164242, 0.164377, 0.163444, 0.155454, 0.146224", \
            "0.270458, 0.270676, 0.270336, 0.263079, 0.253389" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0571007, 0.0574751, 0.0576075, 0.0578596, 0.0581222", \
            "0.0613959, 0.0615275, 0.0616542, 0.0618919, 0.0621441", \
            "0.0807831, 0.0810651, 0.0812049, 0.0814858, 0.0816464", \
            "0.164915, 0.164972, 0.16512, 0.165245, 0.165347", \
            "0.269945, 0.270182, 0.270346, 0.270482, 0.270533" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0143439;
      rise_capacitance : 0.0143427;
      fall_capacitance : 0.0143451;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.224375, -0.537098, -1.89327", \
            "-0.461371, -0.774094, -2.10364", \
            "-1.41872, -1.72062, -3.16454" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.24125, -0.54432, -1.87791", \
            "-0.441789, -0.740204, -2.04787", \
            "-0.994025, -1.28436, -2.70543" \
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
            "0.24875, 0.572125, 2.09898", \
            "0.483508, 0.80184, 2.29959", \
            "1.42937, 1.73678, 3.21431" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.256875, 0.574758, 2.09068", \
            "0.454348, 0.767404, 2.25479", \
            "1.0024, 1.30724, 2.79462" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0054429, 0.00468708, 0.00520578, 0.0102766, 0.0182388" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0206737, 0.0200578, 0.0205613, 0.0254388, 0.0332526" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00769211;
      rise_capacitance : 0.00768758;
      fall_capacitance : 0.00769663;
      internal_power () {
        when : "!D*!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00471439, -0.00471381, -0.00471371, -0.00471367, -0.00471406" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00472289, 0.00471688, 0.00471567, 0.00471488, 0.00471457" \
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
