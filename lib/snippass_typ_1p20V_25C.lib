library (snippass_typ_1p20V_25C) {
  comment : "snip-pass cells, characterised with ngspice (PSP103, mos_tt, 1.2 V, 25 C)";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (snippass_delay_4x4_71782) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  cell (leap_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 222.011;
    leakage_power () {
      value : 184.521;
      when : "!A&!B";
    }
    leakage_power () {
      value : 220.631;
      when : "!A&B";
    }
    leakage_power () {
      value : 220.631;
      when : "A&!B";
    }
    leakage_power () {
      value : 262.261;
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
            "0.0750128, 0.18992, 0.391858, 0.953403", \
            "0.147627, 0.264018, 0.466679, 1.02862", \
            "0.315731, 0.445044, 0.652124, 1.21661", \
            "0.83935, 1.01464, 1.24944, 1.84988" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0312444, 0.184298, 0.463551, 1.24195", \
            "0.0335101, 0.184203, 0.463692, 1.24198", \
            "0.0475115, 0.188297, 0.464778, 1.24198", \
            "0.0686706, 0.201217, 0.474663, 1.25071" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.544335, 1.26434, 2.23342, 4.4169", \
            "0.605, 1.33216, 2.3098, 4.49537", \
            "0.739004, 1.46395, 2.44693, 4.63924", \
            "0.946628, 1.72821, 2.78602, 5.02645" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.371679, 0.914073, 1.60784, 3.1065", \
            "0.371681, 0.914184, 1.60795, 3.10656", \
            "0.394826, 0.916761, 1.60929, 3.10726", \
            "0.419522, 0.99049, 1.69943, 3.13004" \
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
            "0.1543, 0.285012, 0.503786, 1.1083", \
            "0.210211, 0.344563, 0.563691, 1.16799", \
            "0.289192, 0.422762, 0.641438, 1.24566", \
            "0.431664, 0.568581, 0.789187, 1.39353" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0425305, 0.194565, 0.477557, 1.26801", \
            "0.042598, 0.194531, 0.477549, 1.268", \
            "0.0430796, 0.193971, 0.476749, 1.26799", \
            "0.0463241, 0.1957, 0.477668, 1.26668" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.520053, 1.23378, 2.20338, 4.38932", \
            "0.599248, 1.31933, 2.29621, 4.48319", \
            "0.900575, 1.6162, 2.59542, 4.78538", \
            "2.21943, 2.88815, 3.84931, 6.03562" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.369242, 0.912784, 1.60691, 3.1057", \
            "0.369241, 0.912832, 1.60699, 3.10575", \
            "0.369281, 0.913291, 1.60727, 3.10595", \
            "0.400367, 0.918784, 1.61033, 3.10767" \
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
            "0.1543, 0.285012, 0.503786, 1.1083", \
            "0.210211, 0.344563, 0.563691, 1.16799", \
            "0.315731, 0.445044, 0.652124, 1.24566", \
            "0.83935, 1.01464, 1.24944, 1.84988" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0425305, 0.194565, 0.477557, 1.26801", \
            "0.042598, 0.194531, 0.477549, 1.268", \
            "0.0475115, 0.193971, 0.476749, 1.26799", \
            "0.0686706, 0.201217, 0.477668, 1.26668" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.544335, 1.26434, 2.23342, 4.4169", \
            "0.605, 1.33216, 2.3098, 4.49537", \
            "0.900575, 1.6162, 2.59542, 4.78538", \
            "2.21943, 2.88815, 3.84931, 6.03562" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.371679, 0.914073, 1.60784, 3.1065", \
            "0.371681, 0.914184, 1.60795, 3.10656", \
            "0.394826, 0.916761, 1.60929, 3.10726", \
            "0.419522, 0.99049, 1.69943, 3.13004" \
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
            "0.137672, 0.267955, 0.484937, 1.08885", \
            "0.202725, 0.336552, 0.555578, 1.15956", \
            "0.381818, 0.525677, 0.747983, 1.354", \
            "0.972273, 1.15897, 1.40869, 2.04831" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0425181, 0.194525, 0.477553, 1.26801", \
            "0.0426489, 0.19472, 0.477494, 1.268", \
            "0.052005, 0.197876, 0.477784, 1.26801", \
            "0.0706234, 0.21246, 0.48872, 1.27488" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.517286, 1.22267, 2.18534, 4.36867", \
            "0.564467, 1.28644, 2.26211, 4.44711", \
            "0.63593, 1.35947, 2.33903, 4.52748", \
            "0.746673, 1.4695, 2.46367, 4.66664" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.371678, 0.914127, 1.60797, 3.10653", \
            "0.371685, 0.914317, 1.60816, 3.10665", \
            "0.376968, 0.915611, 1.60864, 3.10694", \
            "0.376205, 0.923304, 1.62507, 3.11587" \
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
            "0.0750339, 0.190305, 0.393155, 0.955041", \
            "0.161679, 0.277035, 0.479707, 1.04214", \
            "0.383335, 0.53644, 0.742323, 1.30634", \
            "1.09643, 1.37142, 1.70694, 2.34228" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0314355, 0.184257, 0.463618, 1.24194", \
            "0.0322669, 0.184291, 0.463671, 1.24198", \
            "0.0550806, 0.199076, 0.463705, 1.24195", \
            "0.0866101, 0.318925, 0.607518, 1.27985" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.492155, 1.218, 2.19348, 4.37885", \
            "0.481184, 1.20516, 2.18578, 4.37427", \
            "0.541325, 1.24043, 2.21948, 4.4137", \
            "0.664918, 1.45823, 2.45267, 4.63997" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.369238, 0.912583, 1.60674, 3.10563", \
            "0.369077, 0.912867, 1.60696, 3.10576", \
            "0.400488, 0.916024, 1.60853, 3.10653", \
            "0.53676, 1.06911, 1.69615, 3.12109" \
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
            "0.137672, 0.267955, 0.484937, 1.08885", \
            "0.202725, 0.336552, 0.555578, 1.15956", \
            "0.383335, 0.53644, 0.747983, 1.354", \
            "1.09643, 1.37142, 1.70694, 2.34228" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0425181, 0.194525, 0.477553, 1.26801", \
            "0.0426489, 0.19472, 0.477494, 1.268", \
            "0.0550806, 0.199076, 0.477784, 1.26801", \
            "0.0866101, 0.318925, 0.607518, 1.27985" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.517286, 1.22267, 2.19348, 4.37885", \
            "0.564467, 1.28644, 2.26211, 4.44711", \
            "0.63593, 1.35947, 2.33903, 4.52748", \
            "0.746673, 1.4695, 2.46367, 4.66664" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.371678, 0.914127, 1.60797, 3.10653", \
            "0.371685, 0.914317, 1.60816, 3.10665", \
            "0.400488, 0.916024, 1.60864, 3.10694", \
            "0.53676, 1.06911, 1.69615, 3.12109" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0106052;
      rise_capacitance : 0.0106048;
      fall_capacitance : 0.0106055;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0168086;
      rise_capacitance : 0.0132453;
      fall_capacitance : 0.0203719;
    }
  }
}
