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
  cell (leap_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 695.929;
    leakage_power () {
      value : 856.942;
      when : "!A&!B";
    }
    leakage_power () {
      value : 466.045;
      when : "!A&B";
    }
    leakage_power () {
      value : 465.901;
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
            "0.716215, 0.984111, 1.39497, 2.54577", \
            "0.773895, 1.03924, 1.45005, 2.60086", \
            "1.04091, 1.30874, 1.72074, 2.87158", \
            "2.26263, 2.53087, 2.94282, 4.09381" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117941, 0.36085, 0.947656, 2.59324", \
            "0.117939, 0.360986, 0.94766, 2.59324", \
            "0.117971, 0.360995, 0.947654, 2.59323", \
            "0.120787, 0.361177, 0.947603, 2.59322" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.371335, 0.614062, 1.00174, 2.07852", \
            "0.442076, 0.686754, 1.07599, 2.15346", \
            "0.626051, 0.870748, 1.26022, 2.33881", \
            "1.01003, 1.25401, 1.64328, 2.72206" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0554615, 0.330198, 0.851207, 2.30787", \
            "0.0554613, 0.330118, 0.851229, 2.30786", \
            "0.0554785, 0.330194, 0.851206, 2.30787", \
            "0.0556415, 0.33021, 0.850995, 2.30784" \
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
            "0.752272, 1.01621, 1.42626, 2.57702", \
            "0.820778, 1.08579, 1.49652, 2.64732", \
            "1.01646, 1.28446, 1.69668, 2.8475", \
            "1.40568, 1.6755, 2.08765, 3.23852" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117305, 0.360824, 0.947626, 2.59321", \
            "0.117307, 0.360943, 0.947617, 2.59321", \
            "0.117342, 0.360847, 0.947665, 2.59324", \
            "0.120953, 0.361208, 0.947621, 2.59325" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.403915, 0.647416, 1.03622, 2.11506", \
            "0.464871, 0.710538, 1.1, 2.17884", \
            "0.704451, 0.949517, 1.33878, 2.41767", \
            "1.55966, 1.80485, 2.19422, 3.27321" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0583839, 0.330708, 0.851286, 2.30786", \
            "0.0583848, 0.33071, 0.851288, 2.30785", \
            "0.0584244, 0.330711, 0.851254, 2.30787", \
            "0.0593337, 0.330874, 0.851329, 2.30788" \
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
            "0.752272, 1.01621, 1.42626, 2.57702", \
            "0.820778, 1.08579, 1.49652, 2.64732", \
            "1.04091, 1.30874, 1.72074, 2.87158", \
            "2.26263, 2.53087, 2.94282, 4.09381" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117941, 0.36085, 0.947656, 2.59324", \
            "0.117939, 0.360986, 0.94766, 2.59324", \
            "0.117971, 0.360995, 0.947665, 2.59324", \
            "0.120953, 0.361208, 0.947621, 2.59325" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.403915, 0.647416, 1.03622, 2.11506", \
            "0.464871, 0.710538, 1.1, 2.17884", \
            "0.704451, 0.949517, 1.33878, 2.41767", \
            "1.55966, 1.80485, 2.19422, 3.27321" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0583839, 0.330708, 0.851286, 2.30787", \
            "0.0583848, 0.33071, 0.851288, 2.30786", \
            "0.0584244, 0.330711, 0.851254, 2.30787", \
            "0.0593337, 0.330874, 0.851329, 2.30788" \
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
            "0.603075, 0.866429, 1.27595, 2.42671", \
            "0.609691, 0.877183, 1.28914, 2.43997", \
            "0.638312, 0.906123, 1.31849, 2.46945", \
            "0.610402, 0.884646, 1.29559, 2.44644" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117289, 0.360825, 0.947658, 2.59324", \
            "0.117333, 0.360854, 0.947664, 2.59324", \
            "0.117025, 0.360891, 0.947665, 2.59324", \
            "0.144386, 0.362131, 0.947597, 2.59337" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.269673, 0.51168, 0.899359, 1.97613", \
            "0.345879, 0.589106, 0.977682, 2.0552", \
            "0.601129, 0.844841, 1.23419, 2.31291", \
            "1.43912, 1.70365, 2.09498, 3.1728" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0554592, 0.330134, 0.851221, 2.30786", \
            "0.0554595, 0.330074, 0.851244, 2.30786", \
            "0.0559754, 0.330103, 0.851259, 2.30785", \
            "0.0847933, 0.341695, 0.855736, 2.30805" \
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
            "0.719468, 0.984241, 1.39474, 2.54547", \
            "0.789005, 1.05485, 1.46578, 2.61655", \
            "0.963518, 1.23157, 1.64365, 2.79449", \
            "1.3378, 1.6066, 2.01868, 3.16957" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117936, 0.360846, 0.947646, 2.59323", \
            "0.117936, 0.360994, 0.947657, 2.59324", \
            "0.117975, 0.36094, 0.947635, 2.59322", \
            "0.118862, 0.361001, 0.947492, 2.59321" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.456457, 0.698664, 1.08661, 2.16547", \
            "0.530669, 0.775591, 1.16464, 2.24349", \
            "0.795113, 1.04041, 1.42978, 2.50864", \
            "1.86442, 2.10956, 2.49894, 3.57794" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0583909, 0.330728, 0.851261, 2.30786", \
            "0.0583864, 0.330687, 0.851293, 2.30786", \
            "0.0583916, 0.330701, 0.851291, 2.30785", \
            "0.0595238, 0.330803, 0.851256, 2.30787" \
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
            "0.719468, 0.984241, 1.39474, 2.54547", \
            "0.789005, 1.05485, 1.46578, 2.61655", \
            "0.963518, 1.23157, 1.64365, 2.79449", \
            "1.3378, 1.6066, 2.01868, 3.16957" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117936, 0.360846, 0.947658, 2.59324", \
            "0.117936, 0.360994, 0.947664, 2.59324", \
            "0.117975, 0.36094, 0.947665, 2.59324", \
            "0.144386, 0.362131, 0.947597, 2.59337" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.456457, 0.698664, 1.08661, 2.16547", \
            "0.530669, 0.775591, 1.16464, 2.24349", \
            "0.795113, 1.04041, 1.42978, 2.50864", \
            "1.86442, 2.10956, 2.49894, 3.57794" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0583909, 0.330728, 0.851261, 2.30786", \
            "0.0583864, 0.330687, 0.851293, 2.30786", \
            "0.0583916, 0.330701, 0.851291, 2.30785", \
            "0.0847933, 0.341695, 0.855736, 2.30805" \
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
            "0.0122633, 0.0123063, 0.0124593, 0.0123335", \
            "0.0124924, 0.012506, 0.0125615, 0.0124433", \
            "0.0133573, 0.0134328, 0.0135616, 0.0135924", \
            "0.0171432, 0.0171206, 0.0172346, 0.01734" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0163416, 0.0169821, 0.0168998, 0.0169549", \
            "0.016178, 0.0167191, 0.0167869, 0.0168554", \
            "0.0165898, 0.0171108, 0.0171692, 0.0172282", \
            "0.0189303, 0.0194022, 0.0194595, 0.01948" \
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
            "0.0102968, 0.010024, 0.0101545, 0.010086", \
            "0.0100942, 0.0101359, 0.0101931, 0.0100651", \
            "0.010122, 0.0102055, 0.0103367, 0.0103664", \
            "0.0108269, 0.0108913, 0.0110214, 0.0111019" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0121444, 0.0126041, 0.0126612, 0.0126902", \
            "0.0123705, 0.0128268, 0.0129099, 0.0129396", \
            "0.0161722, 0.0165931, 0.0166744, 0.0167089", \
            "0.0310826, 0.0314673, 0.0315623, 0.0316092" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0122633, 0.0123063, 0.0124593, 0.0123335", \
            "0.0124924, 0.012506, 0.0125615, 0.0124433", \
            "0.0133573, 0.0134328, 0.0135616, 0.0135924", \
            "0.0171432, 0.0171206, 0.0172346, 0.01734" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0163416, 0.0169821, 0.0168998, 0.0169549", \
            "0.016178, 0.0167191, 0.0167869, 0.0168554", \
            "0.0165898, 0.0171108, 0.0171692, 0.0172282", \
            "0.0310826, 0.0314673, 0.0315623, 0.0316092" \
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
            "0.00537958, 0.00541171, 0.0054803, 0.00533615", \
            "0.00514587, 0.00522948, 0.00533306, 0.00523319", \
            "0.00542686, 0.00546264, 0.00559982, 0.00565978", \
            "0.00736404, 0.00719992, 0.0073008, 0.00740613" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0146735, 0.0151245, 0.0151311, 0.0151866", \
            "0.0150644, 0.0154566, 0.0154762, 0.0155339", \
            "0.0182275, 0.0186712, 0.0187398, 0.0187878", \
            "0.02886, 0.0291762, 0.0293031, 0.0293641" \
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
            "0.0131958, 0.0129889, 0.0131019, 0.0130095", \
            "0.0130312, 0.0130823, 0.0131555, 0.0130329", \
            "0.0129701, 0.0130523, 0.0131847, 0.0132187", \
            "0.0134462, 0.013516, 0.0136447, 0.0137284" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0121872, 0.012638, 0.0127058, 0.012736", \
            "0.0121383, 0.0125708, 0.0126407, 0.0126712", \
            "0.014455, 0.0148905, 0.0149714, 0.0150035", \
            "0.0269217, 0.0273083, 0.0274057, 0.0274521" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0131958, 0.0129889, 0.0131019, 0.0130095", \
            "0.0130312, 0.0130823, 0.0131555, 0.0130329", \
            "0.0129701, 0.0130523, 0.0131847, 0.0132187", \
            "0.0134462, 0.013516, 0.0136447, 0.0137284" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0146735, 0.0151245, 0.0151311, 0.0151866", \
            "0.0150644, 0.0154566, 0.0154762, 0.0155339", \
            "0.0182275, 0.0186712, 0.0187398, 0.0187878", \
            "0.02886, 0.0291762, 0.0293031, 0.0293641" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00443925;
      rise_capacitance : 0.00444057;
      fall_capacitance : 0.00443793;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00865725;
      rise_capacitance : 0.00603958;
      fall_capacitance : 0.0112749;
    }
  }
}
