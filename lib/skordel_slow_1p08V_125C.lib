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
    cell_leakage_power : 3852.91;
    leakage_power () {
      value : 3482.76;
      when : "LOAD&!D&!Q";
    }
    leakage_power () {
      value : 3955.27;
      when : "LOAD&D&Q";
    }
    leakage_power () {
      value : 3463.62;
      when : "!LOAD&!D&!Q";
    }
    leakage_power () {
      value : 4648.39;
      when : "!LOAD&D&!Q";
    }
    leakage_power () {
      value : 3699.12;
      when : "!LOAD&!D&Q";
    }
    leakage_power () {
      value : 3868.3;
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
            "1.22503, 1.31397, 1.46645, 1.88931, 2.32931" \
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
            "0.0266253, 0.133005, 0.335297, 0.902131, 1.49298" \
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
            "0.438806, 0.540076, 0.719083, 1.21636, 1.73414", \
            "0.58909, 0.690663, 0.869722, 1.36695, 1.88468", \
            "1.23692, 1.33853, 1.51759, 2.0148, 2.53253", \
            "2.06974, 2.17112, 2.35007, 2.84728, 3.36501" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0281092, 0.162306, 0.417627, 1.12915, 1.87033", \
            "0.027927, 0.163065, 0.417973, 1.12904, 1.87018", \
            "0.0279996, 0.162693, 0.417913, 1.12903, 1.87022", \
            "0.0281224, 0.162999, 0.417974, 1.12907, 1.87018", \
            "0.0280816, 0.163128, 0.417954, 1.12898, 1.8702" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.405708, 0.49438, 0.647008, 1.06947, 1.50714", \
            "0.450262, 0.539825, 0.692319, 1.11488, 1.55286", \
            "0.605166, 0.69508, 0.847522, 1.27021, 1.70895", \
            "1.2542, 1.34378, 1.4962, 1.91894, 2.35876", \
            "2.0806, 2.16997, 2.32233, 2.74504, 3.18499" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0266944, 0.132219, 0.335178, 0.902238, 1.49299", \
            "0.0266497, 0.132862, 0.335499, 0.902188, 1.49287", \
            "0.0266113, 0.132839, 0.335509, 0.902241, 1.49286", \
            "0.0266316, 0.132428, 0.335569, 0.902176, 1.49284", \
            "0.0266049, 0.133114, 0.335367, 0.902222, 1.49296" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0671486, 0.0673452, 0.0655491, 0.0577461, 0.049005", \
            "0.0668262, 0.0672529, 0.0656835, 0.0579011, 0.0492232", \
            "0.0760352, 0.0765227, 0.075419, 0.0680152, 0.0593967", \
            "0.144893, 0.145056, 0.144832, 0.1392, 0.130923", \
            "0.245287, 0.245689, 0.245764, 0.24284, 0.235853" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0877499, 0.0880733, 0.0884645, 0.0891073, 0.0893503", \
            "0.0878091, 0.0877238, 0.0879737, 0.0886997, 0.0890342", \
            "0.0928498, 0.0930275, 0.0932701, 0.0939876, 0.094602", \
            "0.129682, 0.12967, 0.130034, 0.130566, 0.131365", \
            "0.180247, 0.180232, 0.180377, 0.180817, 0.181398" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0598392, 0.0600472, 0.0585212, 0.0509376, 0.0423275", \
            "0.0620284, 0.0621619, 0.0608365, 0.0530791, 0.0446889", \
            "0.0800175, 0.0801798, 0.0789322, 0.0711514, 0.0626738", \
            "0.164242, 0.164412, 0.163468, 0.155471, 0.146252", \
            "0.270458, 0.27068, 0.270339, 0.263083, 0.253393" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0571011, 0.0574753, 0.0576067, 0.0578012, 0.0580594", \
            "0.0613874, 0.061526, 0.0616602, 0.0618935, 0.0621936", \
            "0.0807809, 0.0810617, 0.0812026, 0.0814719, 0.0818832", \
            "0.164914, 0.164974, 0.165107, 0.165376, 0.1659", \
            "0.269947, 0.270181, 0.270336, 0.270569, 0.27102" \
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
            "-0.223875, -0.537012, -1.89215", \
            "-0.46105, -0.768909, -2.08173", \
            "-1.41368, -1.71175, -3.13707" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.241406, -0.539139, -1.85638", \
            "-0.438109, -0.743781, -2.0371", \
            "-0.993508, -1.29057, -2.67364" \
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
            "0.24875, 0.572813, 2.10239", \
            "0.485316, 0.809378, 2.31303", \
            "1.43158, 1.75564, 3.25929" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.2575, 0.575081, 2.09169", \
            "0.455178, 0.772759, 2.26345", \
            "1.00608, 1.32367, 2.81435" \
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
      capacitance : 0.00768278;
      rise_capacitance : 0.00766894;
      fall_capacitance : 0.00769663;
      internal_power () {
        when : "!D*!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00467734, -0.00471381, -0.00471371, -0.00471367, -0.00471406" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00472288, 0.00471688, 0.00471567, 0.00471488, 0.00471457" \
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
    cell_leakage_power : 3830.51;
    leakage_power () {
      value : 3484.04;
      when : "LOAD&!D&!Q";
    }
    leakage_power () {
      value : 3918.06;
      when : "LOAD&D&Q";
    }
    leakage_power () {
      value : 3453.85;
      when : "!LOAD&!D&!Q";
    }
    leakage_power () {
      value : 4617.42;
      when : "!LOAD&D&!Q";
    }
    leakage_power () {
      value : 3679.06;
      when : "!LOAD&!D&Q";
    }
    leakage_power () {
      value : 3830.63;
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
            "0.405476, 0.505222, 0.683459, 1.17826, 1.69327", \
            "0.441389, 0.54279, 0.721036, 1.21575, 1.73078", \
            "0.550789, 0.652238, 0.830263, 1.32496, 1.83995", \
            "1.02607, 1.12695, 1.30497, 1.7996, 2.31459", \
            "1.61337, 1.71413, 1.89214, 2.38676, 2.90176" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0251289, 0.158634, 0.411062, 1.11434, 1.84691", \
            "0.0250789, 0.159313, 0.411461, 1.11407, 1.84682", \
            "0.0251489, 0.159192, 0.411179, 1.11427, 1.84678", \
            "0.0251729, 0.15893, 0.411285, 1.11426, 1.84684", \
            "0.0251787, 0.159269, 0.411254, 1.11424, 1.8468" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.439359, 0.527308, 0.679898, 1.10093, 1.53683", \
            "0.474975, 0.563484, 0.71598, 1.13743, 1.57381", \
            "0.572317, 0.661908, 0.814492, 1.23673, 1.67433", \
            "0.878443, 0.967097, 1.11957, 1.54237, 1.98195", \
            "1.20484, 1.29307, 1.44555, 1.86842, 2.30845" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0240414, 0.130307, 0.333522, 0.900643, 1.4914", \
            "0.0239984, 0.130989, 0.33384, 0.900659, 1.4913", \
            "0.0241164, 0.130793, 0.333962, 0.900688, 1.49126", \
            "0.0241669, 0.130664, 0.333984, 0.900622, 1.49123", \
            "0.0241589, 0.131016, 0.33387, 0.900689, 1.49136" \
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
            "0.379199, 0.478964, 0.657183, 1.15195, 1.66696", \
            "0.418531, 0.518913, 0.697128, 1.19181, 1.70683", \
            "0.569469, 0.670667, 0.848697, 1.34332, 1.85831", \
            "1.21719, 1.31807, 1.49621, 1.9908, 2.50582", \
            "2.04796, 2.14843, 2.32653, 2.82117, 3.33616" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0251476, 0.158626, 0.411053, 1.11434, 1.84691", \
            "0.0251464, 0.159267, 0.411476, 1.1142, 1.84681", \
            "0.0251271, 0.158821, 0.41138, 1.11416, 1.8468", \
            "0.025058, 0.159163, 0.411467, 1.11411, 1.84683", \
            "0.0251175, 0.159354, 0.411395, 1.11408, 1.84675" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.38032, 0.468183, 0.620781, 1.04326, 1.48127", \
            "0.425711, 0.514812, 0.667278, 1.08983, 1.52812", \
            "0.581848, 0.67103, 0.823452, 1.24611, 1.68504", \
            "1.22999, 1.3188, 1.4712, 1.89391, 2.33376", \
            "2.05268, 2.14156, 2.29389, 2.71657, 3.15652" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0241245, 0.130243, 0.333543, 0.900654, 1.49141", \
            "0.0241237, 0.130943, 0.333883, 0.90063, 1.49128", \
            "0.0241132, 0.130872, 0.333906, 0.900536, 1.49127", \
            "0.0241543, 0.130526, 0.333971, 0.900605, 1.49125", \
            "0.0239848, 0.131081, 0.333761, 0.900589, 1.49129" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0636192, 0.0638941, 0.0625703, 0.0558194, 0.048007", \
            "0.0634115, 0.063903, 0.0627718, 0.0560904, 0.0483427", \
            "0.0730415, 0.0733277, 0.0725546, 0.0662671, 0.0586015", \
            "0.142823, 0.142934, 0.142822, 0.138211, 0.130974", \
            "0.243979, 0.24414, 0.244229, 0.241966, 0.236039" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0823465, 0.0826106, 0.0829347, 0.0834561, 0.0836503", \
            "0.0825175, 0.0825229, 0.0827013, 0.0832794, 0.0835612", \
            "0.0878871, 0.087997, 0.0881641, 0.0887422, 0.0892699", \
            "0.124878, 0.124946, 0.125014, 0.125439, 0.126119", \
            "0.175612, 0.175616, 0.175747, 0.175972, 0.176452" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0570359, 0.0572861, 0.0561631, 0.049623, 0.041936", \
            "0.059315, 0.0593508, 0.0583865, 0.0517365, 0.0442504", \
            "0.0775322, 0.0778278, 0.0769323, 0.0702679, 0.062711", \
            "0.161916, 0.162154, 0.161536, 0.154774, 0.146573", \
            "0.268084, 0.268357, 0.268185, 0.262228, 0.253722" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0527093, 0.0530443, 0.0531597, 0.0533161, 0.0535303", \
            "0.057278, 0.0573547, 0.0574656, 0.057659, 0.0579058", \
            "0.0770731, 0.0773195, 0.077424, 0.0776546, 0.0779956", \
            "0.161209, 0.16127, 0.161389, 0.161623, 0.162047", \
            "0.265948, 0.266192, 0.266293, 0.266483, 0.266856" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0158685;
      rise_capacitance : 0.0158675;
      fall_capacitance : 0.0158695;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.214875, -0.523599, -1.88607", \
            "-0.45155, -0.762488, -2.07564", \
            "-1.39741, -1.69884, -3.12432" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.226172, -0.526942, -1.84483", \
            "-0.425587, -0.724841, -2.02831", \
            "-0.987062, -1.27086, -2.70565" \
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
            "0.23875, 0.566053, 2.09563", \
            "0.475316, 0.802619, 2.30627", \
            "1.4151, 1.7424, 3.24605" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.24125, 0.562072, 2.07868", \
            "0.442169, 0.762991, 2.25368", \
            "0.999556, 1.32038, 2.81107" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0053471, 0.00460339, 0.00512038, 0.0100677, 0.0178164" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0200939, 0.0194878, 0.019972, 0.0246887, 0.0322585" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0081114;
      rise_capacitance : 0.00809661;
      fall_capacitance : 0.00812619;
      internal_power () {
        when : "!D*!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00456905, -0.0046014, -0.00460128, -0.00460129, -0.00460165" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00460951, 0.00460429, 0.00460317, 0.00460244, 0.00460214" \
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
    cell_leakage_power : 7752.76;
    leakage_power () {
      value : 6965.5;
      when : "LOAD&!D0&!Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 7425.96;
      when : "LOAD&!D0&!Q0&D1&Q1";
    }
    leakage_power () {
      value : 7497.77;
      when : "LOAD&D0&Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 7859.35;
      when : "LOAD&D0&Q0&D1&Q1";
    }
    leakage_power () {
      value : 6927.33;
      when : "!LOAD&!D0&!Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 8108.94;
      when : "!LOAD&!D0&!Q0&D1&!Q1";
    }
    leakage_power () {
      value : 8105.15;
      when : "!LOAD&D0&!Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 9295.67;
      when : "!LOAD&D0&!Q0&D1&!Q1";
    }
    leakage_power () {
      value : 7158.38;
      when : "!LOAD&!D0&!Q0&!D1&Q1";
    }
    leakage_power () {
      value : 7327.55;
      when : "!LOAD&!D0&!Q0&D1&Q1";
    }
    leakage_power () {
      value : 8331.63;
      when : "!LOAD&D0&!Q0&!D1&Q1";
    }
    leakage_power () {
      value : 8513.47;
      when : "!LOAD&D0&!Q0&D1&Q1";
    }
    leakage_power () {
      value : 7164.99;
      when : "!LOAD&!D0&Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 8337.07;
      when : "!LOAD&!D0&Q0&D1&!Q1";
    }
    leakage_power () {
      value : 7324.07;
      when : "!LOAD&D0&Q0&!D1&!Q1";
    }
    leakage_power () {
      value : 8513.49;
      when : "!LOAD&D0&Q0&D1&!Q1";
    }
    leakage_power () {
      value : 7378.02;
      when : "!LOAD&!D0&Q0&!D1&Q1";
    }
    leakage_power () {
      value : 7547.65;
      when : "!LOAD&!D0&Q0&D1&Q1";
    }
    leakage_power () {
      value : 7545.73;
      when : "!LOAD&D0&Q0&!D1&Q1";
    }
    leakage_power () {
      value : 7727.52;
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
            "0.461554, 0.562085, 0.741232, 1.23859, 1.75634", \
            "0.497271, 0.599182, 0.778191, 1.27542, 1.79315", \
            "0.606137, 0.708106, 0.887063, 1.38436, 1.90212", \
            "1.08926, 1.19045, 1.36956, 1.86678, 2.38451", \
            "1.68991, 1.79142, 1.97033, 2.46752, 2.98525" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028404, 0.162605, 0.417887, 1.12943, 1.87062", \
            "0.0283921, 0.162789, 0.418125, 1.12919, 1.87052", \
            "0.0284038, 0.163397, 0.418263, 1.12937, 1.87047", \
            "0.0283918, 0.163188, 0.418257, 1.12943, 1.87053", \
            "0.0282107, 0.163408, 0.418165, 1.12939, 1.8705" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.493247, 0.581955, 0.734526, 1.15512, 1.59032", \
            "0.528502, 0.617451, 0.769987, 1.19107, 1.62681", \
            "0.626556, 0.716766, 0.869238, 1.29127, 1.72836", \
            "0.940019, 1.0294, 1.18183, 1.60457, 2.04399", \
            "1.26885, 1.35793, 1.5103, 1.93299, 2.37293" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0268722, 0.132436, 0.335439, 0.902461, 1.49322", \
            "0.0268819, 0.132955, 0.335792, 0.902463, 1.4931", \
            "0.0269484, 0.13281, 0.335795, 0.902529, 1.4931", \
            "0.0268711, 0.133182, 0.335569, 0.902535, 1.49318", \
            "0.0269535, 0.133156, 0.335709, 0.902514, 1.49311" \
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
            "0.437226, 0.537781, 0.716911, 1.21423, 1.73196", \
            "0.47436, 0.575593, 0.754565, 1.25178, 1.76948", \
            "0.621543, 0.723225, 0.902149, 1.39934, 1.91705", \
            "1.26869, 1.3705, 1.5495, 2.04668, 2.5644", \
            "2.10922, 2.20976, 2.3887, 2.88584, 3.40353" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0283559, 0.162625, 0.417974, 1.12945, 1.87064", \
            "0.028397, 0.162672, 0.418074, 1.12929, 1.87052", \
            "0.0283649, 0.162959, 0.418068, 1.12918, 1.87051", \
            "0.0282901, 0.162843, 0.418149, 1.12929, 1.87055", \
            "0.0283359, 0.162727, 0.418067, 1.12934, 1.8705" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.425319, 0.513918, 0.666527, 1.08888, 1.52644", \
            "0.471274, 0.560832, 0.713284, 1.13575, 1.57364", \
            "0.625735, 0.715559, 0.868021, 1.29067, 1.72936", \
            "1.27563, 1.36522, 1.51768, 1.94042, 2.38024", \
            "2.10599, 2.19492, 2.34726, 2.76996, 3.20991" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0269413, 0.132389, 0.335424, 0.902466, 1.49321", \
            "0.0269036, 0.133218, 0.335601, 0.902508, 1.49315", \
            "0.0269438, 0.132657, 0.335806, 0.902505, 1.49311", \
            "0.0269495, 0.132906, 0.335802, 0.902468, 1.49304", \
            "0.0268448, 0.133323, 0.335602, 0.902581, 1.49321" \
          );
        }
      }
      internal_power () {
        related_pin : "D0";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0721926, 0.0722816, 0.0701369, 0.0620182, 0.0531822", \
            "0.0718457, 0.0719624, 0.0700573, 0.0619484, 0.053166", \
            "0.0807479, 0.0809291, 0.0795571, 0.0717659, 0.0630215", \
            "0.150266, 0.150563, 0.150246, 0.144145, 0.135645", \
            "0.251404, 0.251596, 0.251648, 0.248379, 0.241066" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0943167, 0.0946514, 0.0950748, 0.095736, 0.0959648", \
            "0.0944088, 0.0944091, 0.0946675, 0.0954074, 0.0957416", \
            "0.0996259, 0.0996879, 0.0999277, 0.100662, 0.101287", \
            "0.137589, 0.13784, 0.137858, 0.138396, 0.139221", \
            "0.189046, 0.189139, 0.189263, 0.18947, 0.190073" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0611138, 0.0612444, 0.0593607, 0.051404, 0.0426774", \
            "0.0626037, 0.0626042, 0.0609666, 0.0528268, 0.0443337", \
            "0.0796092, 0.0796746, 0.0781428, 0.0699812, 0.0614056", \
            "0.163797, 0.164198, 0.163101, 0.154645, 0.145279", \
            "0.271235, 0.271502, 0.271039, 0.263207, 0.253298" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0562479, 0.0566676, 0.0568049, 0.0569625, 0.0572347", \
            "0.0611522, 0.0614547, 0.0615869, 0.0617995, 0.0621182", \
            "0.0804693, 0.0806535, 0.0807762, 0.0811046, 0.0815098", \
            "0.16485, 0.165046, 0.165201, 0.165489, 0.166038", \
            "0.270488, 0.270757, 0.270922, 0.271179, 0.271657" \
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
            "0.452692, 0.553273, 0.732436, 1.22991, 1.74772", \
            "0.488398, 0.590229, 0.769261, 1.26663, 1.78447", \
            "0.598238, 0.700408, 0.879339, 1.37665, 1.89446", \
            "1.07976, 1.18078, 1.35971, 1.85696, 2.37474", \
            "1.67742, 1.7789, 1.95792, 2.4551, 2.97287" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0281193, 0.162335, 0.417594, 1.12914, 1.87033", \
            "0.0281456, 0.16306, 0.417974, 1.12895, 1.8702", \
            "0.0280701, 0.162853, 0.417838, 1.12892, 1.87021", \
            "0.0281369, 0.163019, 0.417897, 1.12893, 1.8702", \
            "0.0281497, 0.162534, 0.417939, 1.12893, 1.87019" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.487559, 0.576322, 0.728954, 1.14968, 1.58495", \
            "0.522713, 0.611819, 0.764335, 1.18556, 1.62134", \
            "0.620806, 0.710979, 0.86356, 1.28575, 1.72291", \
            "0.932552, 1.02207, 1.17455, 1.59741, 2.03688", \
            "1.25923, 1.34825, 1.50081, 1.92367, 2.36369" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0266932, 0.132164, 0.335155, 0.902215, 1.49299", \
            "0.0267311, 0.132973, 0.335405, 0.902178, 1.49287", \
            "0.0267114, 0.132762, 0.33555, 0.902192, 1.49285", \
            "0.0267181, 0.132542, 0.335529, 0.902151, 1.49291", \
            "0.0267327, 0.13269, 0.335587, 0.902204, 1.49287" \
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
            "0.423005, 0.523594, 0.702741, 1.2001, 1.71788", \
            "0.461475, 0.5628, 0.741744, 1.23902, 1.75678", \
            "0.609663, 0.711138, 0.89024, 1.38748, 1.90523", \
            "1.25714, 1.35903, 1.53796, 2.03518, 2.5529", \
            "2.09567, 2.19644, 2.3754, 2.8726, 3.39032" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0280961, 0.16231, 0.417617, 1.12915, 1.87034", \
            "0.0280375, 0.163124, 0.417959, 1.1291, 1.87018", \
            "0.0280473, 0.16297, 0.417973, 1.12909, 1.87019", \
            "0.0281059, 0.163121, 0.417951, 1.12901, 1.87026", \
            "0.0280368, 0.163139, 0.417957, 1.12895, 1.87018" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.423983, 0.512664, 0.665287, 1.08773, 1.52539", \
            "0.468154, 0.557829, 0.71029, 1.13281, 1.57078", \
            "0.622503, 0.712329, 0.864855, 1.28755, 1.72631", \
            "1.27258, 1.36226, 1.51466, 1.93744, 2.37726", \
            "2.10239, 2.19141, 2.34376, 2.76646, 3.2064" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0266949, 0.132195, 0.335162, 0.902231, 1.49299", \
            "0.0266458, 0.133004, 0.335313, 0.902147, 1.49287", \
            "0.0266858, 0.132678, 0.33557, 0.902197, 1.49282", \
            "0.0266635, 0.132853, 0.33551, 0.902189, 1.49284", \
            "0.0265429, 0.133117, 0.335336, 0.902252, 1.49296" \
          );
        }
      }
      internal_power () {
        related_pin : "D1";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0709001, 0.0710262, 0.0689847, 0.0609566, 0.0521507", \
            "0.0705149, 0.0706355, 0.0688218, 0.0608187, 0.0520692", \
            "0.0796849, 0.079909, 0.0786052, 0.0709114, 0.0621991", \
            "0.148846, 0.149062, 0.148773, 0.142802, 0.134359", \
            "0.249595, 0.249701, 0.24976, 0.246589, 0.239362" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0922085, 0.0925468, 0.0929719, 0.0936456, 0.0938825", \
            "0.0922459, 0.0922097, 0.0924799, 0.0932363, 0.0935783", \
            "0.0975273, 0.0976028, 0.0978535, 0.0986009, 0.0992308", \
            "0.135271, 0.135498, 0.135607, 0.136159, 0.136986", \
            "0.186418, 0.186557, 0.186688, 0.186884, 0.187487" \
          );
        }
      }
      internal_power () {
        related_pin : "LOAD";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05883, 0.0589966, 0.0572597, 0.0494443, 0.0407626", \
            "0.0608137, 0.0610259, 0.0595143, 0.0515316, 0.0430763", \
            "0.0781762, 0.0782044, 0.0767851, 0.0687593, 0.0602204", \
            "0.16245, 0.16272, 0.161713, 0.153408, 0.144083", \
            "0.269569, 0.269605, 0.269189, 0.261564, 0.251727" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0537538, 0.0541882, 0.054318, 0.0544628, 0.0547337", \
            "0.0577835, 0.0580929, 0.0582201, 0.0584183, 0.0587345", \
            "0.0769793, 0.0771722, 0.0772888, 0.0775923, 0.0779928", \
            "0.161331, 0.161508, 0.161653, 0.161919, 0.162452", \
            "0.266851, 0.267105, 0.267263, 0.267499, 0.267962" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0153234;
      rise_capacitance : 0.0153222;
      fall_capacitance : 0.0153246;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.244062, -0.551135, -1.90702", \
            "-0.476555, -0.78769, -2.12276", \
            "-1.44921, -1.74366, -3.16233" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.257844, -0.552984, -1.86949", \
            "-0.461681, -0.761115, -2.05331", \
            "-1.03049, -1.32077, -2.70306" \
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
            "0.275, 0.595822, 2.11892", \
            "0.508325, 0.829147, 2.32632", \
            "1.46755, 1.78837, 3.28554" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.27875, 0.58985, 2.10646", \
            "0.479669, 0.790769, 2.28146", \
            "1.04354, 1.35464, 2.84532" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0053812, 0.0046255, 0.00512432, 0.0101473, 0.0180656" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.021857, 0.0212445, 0.0217284, 0.0265517, 0.0343101" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0169033;
      rise_capacitance : 0.0169022;
      fall_capacitance : 0.0169044;
      timing () {
        related_pin : "LOAD";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.243, -0.553896, -1.90836", \
            "-0.481237, -0.786018, -2.12707", \
            "-1.44747, -1.74195, -3.15745" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.248438, -0.54617, -1.86303", \
            "-0.451566, -0.747404, -2.04969", \
            "-1.01372, -1.31052, -2.69307" \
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
            "0.27, 0.590822, 2.1204", \
            "0.506566, 0.827388, 2.33104", \
            "1.46579, 1.78661, 3.23841" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.265, 0.582581, 2.09919", \
            "0.469159, 0.786741, 2.27743", \
            "1.02655, 1.34413, 2.83482" \
          );
        }
      }
      internal_power () {
        when : "!LOAD";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00457998, 0.00381075, 0.00429774, 0.00929929, 0.0172024" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.022866, 0.0222422, 0.0227182, 0.0275206, 0.0352602" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0168332;
      rise_capacitance : 0.0168029;
      fall_capacitance : 0.0168635;
      internal_power () {
        when : "!D0*!Q0*!D1*!Q1";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.0107091, -0.0107872, -0.0107869, -0.0107869, -0.0107877" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0108058, 0.0107932, 0.010791, 0.0107893, 0.0107887" \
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
