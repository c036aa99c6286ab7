library (snippass_slow_1p08V_125C) {
  comment : "snip-pass cells, characterised with ngspice (PSP103, mos_ss, 1.08 V, 125 C)";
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
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  lu_table_template (snippass_delay_4x4_71782) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  power_lut_template (snippass_power_4x4_71782) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  cell (leap_xnor2_1) {
    area : 18.144;
    cell_leakage_power : 826.742;
    leakage_power () {
      value : 422.852;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1161.77;
      when : "!A&B";
    }
    leakage_power () {
      value : 1161.62;
      when : "A&!B";
    }
    leakage_power () {
      value : 560.733;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.2849;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.619142, 0.834936, 1.16382, 2.08735", \
            "0.689214, 0.906188, 1.23566, 2.1592", \
            "0.881587, 1.10105, 1.43185, 2.3554", \
            "1.25925, 1.48031, 1.81116, 2.73474" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.095204, 0.293594, 0.763948, 2.08688", \
            "0.0952075, 0.293681, 0.763942, 2.08688", \
            "0.0952812, 0.293706, 0.763859, 2.08688", \
            "0.0971367, 0.29395, 0.76389, 2.08687" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.248938, 0.450032, 0.768781, 1.65444", \
            "0.317706, 0.521637, 0.840897, 1.72656", \
            "0.488269, 0.69246, 1.01202, 1.89762", \
            "1.01557, 1.21992, 1.53962, 2.42509" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0524793, 0.275531, 0.700807, 1.89327", \
            "0.0524796, 0.275477, 0.7008, 1.89328", \
            "0.0527396, 0.275586, 0.700823, 1.89328", \
            "0.053803, 0.275716, 0.700495, 1.89318" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.549473, 0.764471, 1.09373, 2.0181", \
            "0.625551, 0.842244, 1.17232, 2.0967", \
            "0.904821, 1.12373, 1.45466, 2.37907", \
            "2.10975, 2.33173, 2.66225, 3.58643" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0959871, 0.293738, 0.763906, 2.08686", \
            "0.0959861, 0.29375, 0.763937, 2.08687", \
            "0.0960586, 0.293641, 0.7639, 2.08687", \
            "0.106739, 0.294346, 0.763965, 2.08689" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.546942, 0.75171, 1.07107, 1.95726", \
            "0.618205, 0.824418, 1.14455, 2.03082", \
            "0.793639, 1.00079, 1.32147, 2.20784", \
            "1.17823, 1.38504, 1.70553, 2.59202" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.055916, 0.276308, 0.700879, 1.89329", \
            "0.0559215, 0.276366, 0.700893, 1.8933", \
            "0.0559212, 0.276358, 0.700847, 1.89332", \
            "0.0559993, 0.276393, 0.700815, 1.89337" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.619142, 0.834936, 1.16382, 2.08735", \
            "0.689214, 0.906188, 1.23566, 2.1592", \
            "0.904821, 1.12373, 1.45466, 2.37907", \
            "2.10975, 2.33173, 2.66225, 3.58643" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0959871, 0.293738, 0.763948, 2.08688", \
            "0.0959861, 0.29375, 0.763942, 2.08688", \
            "0.0960586, 0.293706, 0.7639, 2.08688", \
            "0.106739, 0.294346, 0.763965, 2.08689" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.546942, 0.75171, 1.07107, 1.95726", \
            "0.618205, 0.824418, 1.14455, 2.03082", \
            "0.793639, 1.00079, 1.32147, 2.20784", \
            "1.17823, 1.38504, 1.70553, 2.59202" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.055916, 0.276308, 0.700879, 1.89329", \
            "0.0559215, 0.276366, 0.700893, 1.8933", \
            "0.0559212, 0.276358, 0.700847, 1.89332", \
            "0.0559993, 0.276393, 0.700815, 1.89337" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.559253, 0.774548, 1.10345, 2.02739", \
            "0.629516, 0.846407, 1.17615, 2.1001", \
            "0.821871, 1.04107, 1.372, 2.29596", \
            "1.21829, 1.43846, 1.76949, 2.69353" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0951207, 0.293587, 0.763946, 2.08688", \
            "0.0951265, 0.293631, 0.763935, 2.08689", \
            "0.0952226, 0.293582, 0.763859, 2.08688", \
            "0.0962229, 0.2937, 0.763852, 2.08688" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.486942, 0.690163, 1.00871, 1.89469", \
            "0.558294, 0.764062, 1.08384, 1.96981", \
            "0.818815, 1.02521, 1.34533, 2.23132", \
            "1.90087, 2.10731, 2.42739, 3.31347" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.055916, 0.276262, 0.700859, 1.8933", \
            "0.0559224, 0.27632, 0.700894, 1.8933", \
            "0.0559235, 0.276246, 0.700836, 1.89331", \
            "0.0571253, 0.276659, 0.700941, 1.89329" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.499904, 0.716909, 1.04626, 1.97021", \
            "0.478691, 0.697503, 1.02819, 1.95215", \
            "0.483248, 0.703191, 1.03381, 1.95783", \
            "0.363813, 0.594333, 0.923942, 1.84768" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0959688, 0.293687, 0.763931, 2.08689", \
            "0.0960374, 0.293682, 0.763927, 2.08685", \
            "0.1005, 0.293885, 0.763898, 2.08687", \
            "0.123328, 0.295937, 0.764002, 2.08685" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.249387, 0.450742, 0.769548, 1.65521", \
            "0.332273, 0.536007, 0.855495, 1.74127", \
            "0.590955, 0.795284, 1.11532, 2.00127", \
            "1.42896, 1.65461, 1.9765, 2.86205" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0524786, 0.275477, 0.700806, 1.89328", \
            "0.0524796, 0.275408, 0.700746, 1.8933", \
            "0.0531719, 0.275489, 0.700813, 1.89329", \
            "0.0811179, 0.288345, 0.706139, 1.89429" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.559253, 0.774548, 1.10345, 2.02739", \
            "0.629516, 0.846407, 1.17615, 2.1001", \
            "0.821871, 1.04107, 1.372, 2.29596", \
            "1.21829, 1.43846, 1.76949, 2.69353" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0959688, 0.293687, 0.763946, 2.08689", \
            "0.0960374, 0.293682, 0.763935, 2.08689", \
            "0.1005, 0.293885, 0.763898, 2.08688", \
            "0.123328, 0.295937, 0.764002, 2.08688" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.486942, 0.690163, 1.00871, 1.89469", \
            "0.558294, 0.764062, 1.08384, 1.96981", \
            "0.818815, 1.02521, 1.34533, 2.23132", \
            "1.90087, 2.10731, 2.42739, 3.31347" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.055916, 0.276262, 0.700859, 1.8933", \
            "0.0559224, 0.27632, 0.700894, 1.8933", \
            "0.0559235, 0.276246, 0.700836, 1.89331", \
            "0.0811179, 0.288345, 0.706139, 1.89429" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0133488, 0.0133352, 0.0133634, 0.0133847", \
            "0.013, 0.0130752, 0.0131319, 0.013109", \
            "0.0130107, 0.0131054, 0.0131914, 0.0131901", \
            "0.0137679, 0.0138502, 0.0139446, 0.0139551" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0109877, 0.0112697, 0.0112204, 0.0112032", \
            "0.0112446, 0.0116241, 0.0115928, 0.0115779", \
            "0.0140524, 0.0144281, 0.0144335, 0.014411", \
            "0.0246557, 0.0249944, 0.0250444, 0.0250194" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00745994, 0.00760211, 0.00775658, 0.00784409", \
            "0.00729077, 0.00738967, 0.00754879, 0.00764386", \
            "0.00732467, 0.00741375, 0.00755505, 0.00767495", \
            "0.00939395, 0.00930459, 0.00941068, 0.00952627" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183329, 0.0186531, 0.0187605, 0.0188945", \
            "0.018198, 0.0185432, 0.018656, 0.0187489", \
            "0.0185334, 0.0189319, 0.0190676, 0.0191555", \
            "0.0207936, 0.0211732, 0.0212936, 0.021381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0133488, 0.0133352, 0.0133634, 0.0133847", \
            "0.013, 0.0130752, 0.0131319, 0.013109", \
            "0.0130107, 0.0131054, 0.0131914, 0.0131901", \
            "0.0137679, 0.0138502, 0.0139446, 0.0139551" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183329, 0.0186531, 0.0187605, 0.0188945", \
            "0.018198, 0.0185432, 0.018656, 0.0187489", \
            "0.0185334, 0.0189319, 0.0190676, 0.0191555", \
            "0.0246557, 0.0249944, 0.0250444, 0.0250194" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0126965, 0.0127059, 0.0127867, 0.0128533", \
            "0.0125247, 0.0126134, 0.0127151, 0.0127493", \
            "0.0124776, 0.0125839, 0.0127022, 0.0127602", \
            "0.0130104, 0.0130936, 0.0132102, 0.0132812" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141237, 0.0145006, 0.0145607, 0.0145896", \
            "0.0140419, 0.014396, 0.0144686, 0.0144979", \
            "0.0163168, 0.0166868, 0.0167732, 0.0168031", \
            "0.0290834, 0.0294018, 0.029501, 0.0295463" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00734721, 0.00742402, 0.00752114, 0.00755033", \
            "0.00718576, 0.00727897, 0.00739543, 0.00743974", \
            "0.00759322, 0.00757078, 0.00766305, 0.00773867", \
            "0.00972222, 0.00954133, 0.0096256, 0.00971959" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0130867, 0.0133479, 0.0133458, 0.0133948", \
            "0.013558, 0.0139107, 0.013926, 0.0139436", \
            "0.0167237, 0.0171057, 0.0171757, 0.017202", \
            "0.0274543, 0.0276798, 0.0278051, 0.0278653" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0126965, 0.0127059, 0.0127867, 0.0128533", \
            "0.0125247, 0.0126134, 0.0127151, 0.0127493", \
            "0.0124776, 0.0125839, 0.0127022, 0.0127602", \
            "0.0130104, 0.0130936, 0.0132102, 0.0132812" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141237, 0.0145006, 0.0145607, 0.0145896", \
            "0.0140419, 0.014396, 0.0144686, 0.0144979", \
            "0.0167237, 0.0171057, 0.0171757, 0.017202", \
            "0.0290834, 0.0294018, 0.029501, 0.0295463" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00377928;
      rise_capacitance : 0.00377823;
      fall_capacitance : 0.00378034;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00875314;
      rise_capacitance : 0.00601936;
      fall_capacitance : 0.0114869;
    }
  }
  cell (leap_xor2_1) {
    area : 18.144;
    cell_leakage_power : 695.933;
    leakage_power () {
      value : 856.942;
      when : "!A&!B";
    }
    leakage_power () {
      value : 466.054;
      when : "!A&B";
    }
    leakage_power () {
      value : 465.91;
      when : "A&!B";
    }
    leakage_power () {
      value : 994.828;
      when : "A&B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.2754;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.648854, 0.910871, 1.32114, 2.4712", \
            "0.705668, 0.965356, 1.37627, 2.52635", \
            "0.979537, 1.24162, 1.65374, 2.80395", \
            "2.20511, 2.46859, 2.88082, 4.03148" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.103356, 0.360196, 0.947998, 2.59355", \
            "0.103355, 0.360133, 0.947963, 2.59353", \
            "0.103436, 0.360225, 0.947998, 2.59355", \
            "0.108266, 0.360467, 0.947971, 2.59353" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.334331, 0.568413, 0.954687, 2.03069", \
            "0.405369, 0.641329, 1.0292, 2.10588", \
            "0.579985, 0.815917, 1.20413, 2.28192", \
            "0.935201, 1.17075, 1.559, 2.63715" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.050501, 0.326607, 0.848437, 2.30528", \
            "0.0504959, 0.326489, 0.848412, 2.30529", \
            "0.050592, 0.326518, 0.848375, 2.3053", \
            "0.0507121, 0.326537, 0.848185, 2.30524" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.676404, 0.933948, 1.34392, 2.49484", \
            "0.745702, 1.00377, 1.41411, 2.56508", \
            "0.93699, 1.19918, 1.61157, 2.76245", \
            "1.29331, 1.55784, 1.97041, 3.121" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.102699, 0.360068, 0.947989, 2.59356", \
            "0.102703, 0.360201, 0.947983, 2.59355", \
            "0.102841, 0.36013, 0.947983, 2.59357", \
            "0.106162, 0.360614, 0.948212, 2.59362" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.392756, 0.627501, 1.01564, 2.09435", \
            "0.453211, 0.690081, 1.07875, 2.1575", \
            "0.692514, 0.929077, 1.31751, 2.39623", \
            "1.54285, 1.77946, 2.16792, 3.24644" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0532831, 0.32682, 0.848646, 2.30535", \
            "0.0532885, 0.326834, 0.84863, 2.30535", \
            "0.0533373, 0.326848, 0.848631, 2.30536", \
            "0.0542721, 0.327136, 0.848743, 2.30534" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.676404, 0.933948, 1.34392, 2.49484", \
            "0.745702, 1.00377, 1.41411, 2.56508", \
            "0.979537, 1.24162, 1.65374, 2.80395", \
            "2.20511, 2.46859, 2.88082, 4.03148" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.103356, 0.360196, 0.947998, 2.59356", \
            "0.103355, 0.360201, 0.947983, 2.59355", \
            "0.103436, 0.360225, 0.947998, 2.59357", \
            "0.108266, 0.360614, 0.948212, 2.59362" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.392756, 0.627501, 1.01564, 2.09435", \
            "0.453211, 0.690081, 1.07875, 2.1575", \
            "0.692514, 0.929077, 1.31751, 2.39623", \
            "1.54285, 1.77946, 2.16792, 3.24644" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0532831, 0.32682, 0.848646, 2.30535", \
            "0.0532885, 0.326834, 0.84863, 2.30535", \
            "0.0533373, 0.326848, 0.848631, 2.30536", \
            "0.0542721, 0.327136, 0.848743, 2.30534" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.528923, 0.784931, 1.19372, 2.34422", \
            "0.540003, 0.801826, 1.21395, 2.36451", \
            "0.574757, 0.837248, 1.24995, 2.40063", \
            "0.533161, 0.805554, 1.21714, 2.36776" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.102654, 0.360059, 0.947989, 2.59357", \
            "0.102788, 0.360179, 0.947985, 2.59356", \
            "0.1037, 0.360152, 0.947966, 2.59356", \
            "0.130771, 0.361349, 0.947795, 2.59356" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.248946, 0.482902, 0.869596, 1.94599", \
            "0.325157, 0.560057, 0.94765, 2.02481", \
            "0.579684, 0.81511, 1.20336, 2.28161", \
            "1.398, 1.65167, 2.04133, 3.1189" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0505004, 0.326584, 0.848424, 2.30529", \
            "0.050502, 0.326533, 0.848423, 2.30529", \
            "0.0515634, 0.326521, 0.848364, 2.3053", \
            "0.0766534, 0.335647, 0.852037, 2.30564" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.65832, 0.917071, 1.3276, 2.47805", \
            "0.728094, 0.988074, 1.39907, 2.54956", \
            "0.90688, 1.16914, 1.5814, 2.73194", \
            "1.28617, 1.54938, 1.96179, 3.11243" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.10335, 0.360101, 0.947952, 2.59353", \
            "0.103352, 0.360226, 0.947936, 2.59354", \
            "0.103414, 0.360123, 0.947994, 2.59355", \
            "0.10439, 0.360197, 0.947886, 2.59354" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.434829, 0.668074, 1.05488, 2.13323", \
            "0.509204, 0.745321, 1.13329, 2.21164", \
            "0.775451, 1.01214, 1.40046, 2.47879", \
            "1.84453, 2.08129, 2.46968, 3.54809" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0532861, 0.326953, 0.84865, 2.30534", \
            "0.053289, 0.32694, 0.848581, 2.30536", \
            "0.0532922, 0.326851, 0.848602, 2.30536", \
            "0.0545906, 0.3271, 0.84867, 2.30534" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.65832, 0.917071, 1.3276, 2.47805", \
            "0.728094, 0.988074, 1.39907, 2.54956", \
            "0.90688, 1.16914, 1.5814, 2.73194", \
            "1.28617, 1.54938, 1.96179, 3.11243" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.10335, 0.360101, 0.947989, 2.59357", \
            "0.103352, 0.360226, 0.947985, 2.59356", \
            "0.1037, 0.360152, 0.947994, 2.59356", \
            "0.130771, 0.361349, 0.947886, 2.59356" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.434829, 0.668074, 1.05488, 2.13323", \
            "0.509204, 0.745321, 1.13329, 2.21164", \
            "0.775451, 1.01214, 1.40046, 2.47879", \
            "1.84453, 2.08129, 2.46968, 3.54809" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0532861, 0.326953, 0.84865, 2.30534", \
            "0.053289, 0.32694, 0.848581, 2.30536", \
            "0.0532922, 0.326851, 0.848602, 2.30536", \
            "0.0766534, 0.335647, 0.852037, 2.30564" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0113538, 0.0114874, 0.0114829, 0.0112448", \
            "0.0114894, 0.0115119, 0.0114999, 0.0112887", \
            "0.0122725, 0.0123467, 0.0124103, 0.0123579", \
            "0.0160033, 0.0159721, 0.0160434, 0.0160904" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0153065, 0.0156468, 0.0155269, 0.0155221", \
            "0.0151773, 0.0154999, 0.0154695, 0.0154588", \
            "0.0156343, 0.015947, 0.0159135, 0.0158815", \
            "0.0178603, 0.0181572, 0.0181523, 0.0181245" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00945416, 0.00929053, 0.0093035, 0.00921983", \
            "0.00926756, 0.00928898, 0.00932042, 0.00920111", \
            "0.00931647, 0.00939384, 0.00947918, 0.00949594", \
            "0.0101341, 0.0102036, 0.0102794, 0.010307" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0109985, 0.0113127, 0.0113408, 0.0113729", \
            "0.0112144, 0.0115261, 0.0115809, 0.0116186", \
            "0.0150073, 0.0152958, 0.015333, 0.0153653", \
            "0.0297552, 0.0300131, 0.0300592, 0.0300718" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0113538, 0.0114874, 0.0114829, 0.0112448", \
            "0.0114894, 0.0115119, 0.0114999, 0.0112887", \
            "0.0122725, 0.0123467, 0.0124103, 0.0123579", \
            "0.0160033, 0.0159721, 0.0160434, 0.0160904" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0153065, 0.0156468, 0.0155269, 0.0155221", \
            "0.0151773, 0.0154999, 0.0154695, 0.0154588", \
            "0.0156343, 0.015947, 0.0159135, 0.0158815", \
            "0.0297552, 0.0300131, 0.0300592, 0.0300718" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00471846, 0.00478153, 0.00477506, 0.00457907", \
            "0.0044954, 0.00457284, 0.0046235, 0.00448367", \
            "0.00482745, 0.00485957, 0.00495722, 0.00496858", \
            "0.00678477, 0.00664793, 0.0067176, 0.00678081" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0138592, 0.0141004, 0.0140581, 0.014089", \
            "0.0142746, 0.0144878, 0.014439, 0.0144661", \
            "0.0173532, 0.0176362, 0.0176353, 0.0176442", \
            "0.0276326, 0.0278672, 0.0279288, 0.0279386" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0125212, 0.0123989, 0.0124053, 0.0122492", \
            "0.012356, 0.0124054, 0.0124265, 0.0122586", \
            "0.0123107, 0.012394, 0.0124708, 0.0124541", \
            "0.0128064, 0.0128791, 0.01296, 0.012993" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0113102, 0.0115899, 0.0115807, 0.0115718", \
            "0.0112702, 0.0115404, 0.0115393, 0.0115307", \
            "0.0136781, 0.013963, 0.0139761, 0.0139656", \
            "0.0261272, 0.0263811, 0.0264188, 0.0264178" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0125212, 0.0123989, 0.0124053, 0.0122492", \
            "0.012356, 0.0124054, 0.0124265, 0.0122586", \
            "0.0123107, 0.012394, 0.0124708, 0.0124541", \
            "0.0128064, 0.0128791, 0.01296, 0.012993" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0138592, 0.0141004, 0.0140581, 0.014089", \
            "0.0142746, 0.0144878, 0.014439, 0.0144661", \
            "0.0173532, 0.0176362, 0.0176353, 0.0176442", \
            "0.0276326, 0.0278672, 0.0279288, 0.0279386" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00462386;
      rise_capacitance : 0.00462485;
      fall_capacitance : 0.00462287;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00839735;
      rise_capacitance : 0.00589961;
      fall_capacitance : 0.0108951;
    }
  }
}
