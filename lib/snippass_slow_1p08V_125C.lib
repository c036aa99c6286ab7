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
      max_capacitance : 0.3;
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
            "0.550974, 1.43241, 2.47097, 4.77325", \
            "0.617079, 1.49887, 2.62988, 4.99867", \
            "0.827335, 1.71665, 2.89908, 5.46154", \
            "1.27945, 2.25122, 3.48452, 6.19927" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.306877, 1.05615, 1.9913, 4.00003", \
            "0.307023, 1.0563, 1.98597, 3.99045", \
            "0.308157, 1.05673, 1.98375, 3.97866", \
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
            "0.593098, 1.19659, 2.21897, 5.04515", \
            "0.787078, 1.39233, 2.41505, 5.24047", \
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
            "0.593098, 1.19659, 2.21897, 5.04515", \
            "0.787078, 1.39233, 2.41505, 5.24047", \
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
            "0.550974, 1.43241, 2.52897, 5.20611", \
            "0.617079, 1.49887, 2.62988, 5.27755", \
            "0.827335, 1.71665, 2.89908, 5.53625", \
            "1.90647, 2.80276, 4.00132, 6.69585" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.306877, 1.05615, 1.9913, 4.00003", \
            "0.307023, 1.0563, 1.98597, 3.99045", \
            "0.308157, 1.05673, 1.98375, 3.97866", \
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
            "0.480379, 1.35508, 2.22284, 4.39405", \
            "0.548436, 1.41943, 2.49321, 4.71168", \
            "0.756429, 1.64203, 2.82145, 5.30729", \
            "1.2396, 2.13695, 3.33899, 6.02408" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.303887, 1.05614, 2.0059, 4.02495", \
            "0.303901, 1.05646, 1.98959, 4.00412", \
            "0.305241, 1.0567, 1.98398, 3.98237", \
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
            "0.146321, 0.660064, 1.51429, 3.97601", \
            "0.24393, 0.740565, 1.62143, 4.06373", \
            "0.491218, 0.994718, 1.87746, 4.32228", \
            "1.22991, 2.00701, 2.90605, 5.35748" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.096487, 0.752672, 1.94592, 5.26685", \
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
            "0.480379, 1.35508, 2.45918, 5.13415", \
            "0.548436, 1.41943, 2.49321, 5.12168", \
            "0.756429, 1.64203, 2.82145, 5.30729", \
            "1.2396, 2.13695, 3.33899, 6.02408" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.303887, 1.05614, 2.0059, 4.02495", \
            "0.303901, 1.05646, 1.98959, 4.00412", \
            "0.356125, 1.05912, 1.98398, 3.98237", \
            "0.491411, 1.21386, 2.06139, 3.99466" \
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
      capacitance : 0.0119362;
      rise_capacitance : 0.00980778;
      fall_capacitance : 0.0140646;
    }
  }
}
