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
    cell_leakage_power : 826.438;
    leakage_power () {
      value : 606.609;
      when : "!A&!B";
    }
    leakage_power () {
      value : 977.436;
      when : "!A&B";
    }
    leakage_power () {
      value : 977.295;
      when : "A&!B";
    }
    leakage_power () {
      value : 744.414;
      when : "A&B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.128;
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
            "0.170201, 0.656989, 1.53213, 3.97142", \
            "0.233651, 0.727975, 1.60521, 4.04448", \
            "0.390141, 0.887562, 1.76869, 4.2101", \
            "0.817116, 1.35976, 2.2682, 4.73052" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.096086, 0.752662, 1.94593, 5.26685", \
            "0.0960494, 0.752661, 1.94593, 5.26686", \
            "0.101773, 0.752675, 1.94592, 5.26686", \
            "0.127783, 0.764158, 1.95225, 5.26685" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.550974, 1.43241, 2.61128, 5.28363", \
            "0.617079, 1.49887, 2.68088, 5.35328", \
            "0.827335, 1.71665, 2.89908, 5.57445", \
            "1.27945, 2.25122, 3.48452, 6.19927" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.306877, 1.05615, 1.98334, 3.97389", \
            "0.307023, 1.0563, 1.98337, 3.9739", \
            "0.308157, 1.05673, 1.98375, 3.97403", \
            "0.332359, 1.12993, 2.02927, 3.99229" \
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
            "0.524368, 1.12648, 2.1496, 4.97688", \
            "0.593098, 1.19662, 2.21944, 5.04651", \
            "0.787078, 1.39233, 2.41505, 5.24048", \
            "1.24158, 1.84451, 2.86682, 5.69136" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.137982, 0.800635, 2.02966, 5.45494", \
            "0.137981, 0.800693, 2.02966, 5.45494", \
            "0.138051, 0.800684, 2.02964, 5.45493", \
            "0.139433, 0.798969, 2.02871, 5.45494" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.444393, 1.34123, 2.52897, 5.20611", \
            "0.516767, 1.41031, 2.59957, 5.27755", \
            "0.774273, 1.66366, 2.85604, 5.53625", \
            "1.90647, 2.80276, 4.00132, 6.69585" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.302954, 1.05288, 1.98056, 3.97176", \
            "0.302854, 1.05307, 1.98061, 3.97177", \
            "0.302805, 1.05366, 1.98102, 3.97197", \
            "0.463528, 1.07508, 1.99101, 3.97777" \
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
            "0.524368, 1.12648, 2.1496, 4.97688", \
            "0.593098, 1.19662, 2.21944, 5.04651", \
            "0.787078, 1.39233, 2.41505, 5.24048", \
            "1.24158, 1.84451, 2.86682, 5.69136" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.137982, 0.800635, 2.02966, 5.45494", \
            "0.137981, 0.800693, 2.02966, 5.45494", \
            "0.138051, 0.800684, 2.02964, 5.45493", \
            "0.139433, 0.798969, 2.02871, 5.45494" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.550974, 1.43241, 2.61128, 5.28363", \
            "0.617079, 1.49887, 2.68088, 5.35328", \
            "0.827335, 1.71665, 2.89908, 5.57445", \
            "1.90647, 2.80276, 4.00132, 6.69585" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.306877, 1.05615, 1.98334, 3.97389", \
            "0.307023, 1.0563, 1.98337, 3.9739", \
            "0.308157, 1.05673, 1.98375, 3.97403", \
            "0.463528, 1.12993, 2.02927, 3.99229" \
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
            "0.437234, 1.04029, 2.05739, 4.87774", \
            "0.507616, 1.11262, 2.1317, 4.95173", \
            "0.757659, 1.35941, 2.38249, 5.20534", \
            "1.83187, 2.463, 3.49361, 6.3245" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.137955, 0.800676, 2.02964, 5.45494", \
            "0.137952, 0.800681, 2.02966, 5.45493", \
            "0.138049, 0.80069, 2.02966, 5.45494", \
            "0.157016, 0.801982, 2.02965, 5.45494" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.480379, 1.35508, 2.53619, 5.20965", \
            "0.548436, 1.42647, 2.60802, 5.28105", \
            "0.756429, 1.64203, 2.82145, 5.50119", \
            "1.2396, 2.13695, 3.33899, 6.02408" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.303887, 1.05614, 1.98336, 3.97385", \
            "0.303901, 1.05609, 1.98332, 3.97384", \
            "0.305241, 1.0567, 1.98398, 3.97409", \
            "0.319341, 1.07237, 1.99724, 3.98021" \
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
            "0.16241, 0.660064, 1.53938, 3.98061", \
            "0.24393, 0.740565, 1.62176, 4.06466", \
            "0.491218, 0.994718, 1.87746, 4.32229", \
            "1.22991, 2.00701, 2.90605, 5.35748" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0964033, 0.752672, 1.9459, 5.26686", \
            "0.0963967, 0.752673, 1.94592, 5.26686", \
            "0.121215, 0.752668, 1.94592, 5.26686", \
            "0.228332, 0.859912, 1.94818, 5.26686" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.386944, 1.27533, 2.45918, 5.13415", \
            "0.363878, 1.25699, 2.44492, 5.12168", \
            "0.36185, 1.27084, 2.46789, 5.15271", \
            "0.263968, 1.36655, 2.62637, 5.34474" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.300842, 1.05193, 1.98002, 3.97138", \
            "0.301201, 1.05268, 1.98051, 3.97172", \
            "0.356125, 1.05912, 1.98396, 3.9738", \
            "0.491411, 1.21386, 2.06139, 3.99466" \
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
            "0.437234, 1.04029, 2.05739, 4.87774", \
            "0.507616, 1.11262, 2.1317, 4.95173", \
            "0.757659, 1.35941, 2.38249, 5.20534", \
            "1.83187, 2.463, 3.49361, 6.3245" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.137955, 0.800676, 2.02964, 5.45494", \
            "0.137952, 0.800681, 2.02966, 5.45493", \
            "0.138049, 0.80069, 2.02966, 5.45494", \
            "0.228332, 0.859912, 2.02965, 5.45494" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.480379, 1.35508, 2.53619, 5.20965", \
            "0.548436, 1.42647, 2.60802, 5.28105", \
            "0.756429, 1.64203, 2.82145, 5.50119", \
            "1.2396, 2.13695, 3.33899, 6.02408" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.303887, 1.05614, 1.98336, 3.97385", \
            "0.303901, 1.05609, 1.98332, 3.97384", \
            "0.356125, 1.05912, 1.98398, 3.97409", \
            "0.491411, 1.21386, 2.06139, 3.99466" \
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
            "0.00921603, 0.0147026, 0.024389, 0.0515341", \
            "0.00892245, 0.0146862, 0.0245897, 0.0517284", \
            "0.0116219, 0.0178877, 0.0276802, 0.0552565", \
            "0.022158, 0.0295192, 0.0403676, 0.0683233" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0149061, 0.0152914, 0.0152872, 0.015256", \
            "0.0140797, 0.0145636, 0.0144792, 0.0145063", \
            "0.0139436, 0.0143248, 0.0145929, 0.0144318", \
            "0.0147596, 0.0151687, 0.0153185, 0.0155278" \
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
            "0.0205239, 0.0287181, 0.0412585, 0.0748885", \
            "0.0202929, 0.0285323, 0.0409622, 0.0746354", \
            "0.0204276, 0.0287819, 0.0405562, 0.0748082", \
            "0.0229415, 0.0311639, 0.0436274, 0.0768457" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00398061, 0.00435104, 0.00441552, 0.00443486", \
            "0.0036779, 0.0039065, 0.00400872, 0.00405547", \
            "0.00370743, 0.00373312, 0.00383905, 0.00392345", \
            "0.00593858, 0.004804, 0.00453249, 0.00443447" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0205239, 0.0287181, 0.0412585, 0.0748885", \
            "0.0202929, 0.0285323, 0.0409622, 0.0746354", \
            "0.0204276, 0.0287819, 0.0405562, 0.0748082", \
            "0.0229415, 0.0311639, 0.0436274, 0.0768457" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0149061, 0.0152914, 0.0152872, 0.015256", \
            "0.0140797, 0.0145636, 0.0144792, 0.0145063", \
            "0.0139436, 0.0143248, 0.0145929, 0.0144318", \
            "0.0147596, 0.0151687, 0.0153185, 0.0155278" \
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
            "0.0127705, 0.0212062, 0.0333961, 0.0666999", \
            "0.0125153, 0.0208966, 0.033143, 0.0664306", \
            "0.0142919, 0.0224562, 0.0342782, 0.0683563", \
            "0.0268074, 0.0356221, 0.0483664, 0.0817619" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0131594, 0.0132339, 0.0132723, 0.0132873", \
            "0.0128905, 0.0130918, 0.0130986, 0.0131424", \
            "0.0127344, 0.0129824, 0.0134797, 0.013087", \
            "0.0131846, 0.013253, 0.013362, 0.0137711" \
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
            "0.0129969, 0.0192675, 0.0292544, 0.0564794", \
            "0.0134131, 0.0193721, 0.0295642, 0.0569502", \
            "0.0166567, 0.0234036, 0.0332994, 0.0611652", \
            "0.0277749, 0.039076, 0.0514193, 0.0798015" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00404151, 0.00443, 0.00444938, 0.00445316", \
            "0.00383269, 0.00409263, 0.00414074, 0.0041512", \
            "0.00422344, 0.00411905, 0.00416083, 0.00417452", \
            "0.0065731, 0.005615, 0.00524804, 0.00503287" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0129969, 0.0212062, 0.0333961, 0.0666999", \
            "0.0134131, 0.0208966, 0.033143, 0.0664306", \
            "0.0166567, 0.0234036, 0.0342782, 0.0683563", \
            "0.0277749, 0.039076, 0.0514193, 0.0817619" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0131594, 0.0132339, 0.0132723, 0.0132873", \
            "0.0128905, 0.0130918, 0.0130986, 0.0131424", \
            "0.0127344, 0.0129824, 0.0134797, 0.013087", \
            "0.0131846, 0.013253, 0.013362, 0.0137711" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00751935;
      rise_capacitance : 0.00751917;
      fall_capacitance : 0.00751953;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128604;
      rise_capacitance : 0.00976176;
      fall_capacitance : 0.0159591;
    }
  }
}
