library (snippass_fast_1p32V_m40C) {
  comment : "snip-pass cells, characterised with ngspice (PSP103, mos_ff, 1.32 V, -40 C)";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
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
    area : 19.9584;
    cell_leakage_power : 370.968;
    leakage_power () {
      value : 378.522;
      when : "!A&!B";
    }
    leakage_power () {
      value : 336.354;
      when : "!A&B";
    }
    leakage_power () {
      value : 336.354;
      when : "A&!B";
    }
    leakage_power () {
      value : 432.641;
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
            "0.189821, 0.270588, 0.402156, 0.77625", \
            "0.250184, 0.336847, 0.471572, 0.845625", \
            "0.339451, 0.425714, 0.56016, 0.93424", \
            "0.576816, 0.665101, 0.79919, 1.1733" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0280541, 0.1227, 0.317214, 0.865633", \
            "0.0281097, 0.122904, 0.317176, 0.865644", \
            "0.0286318, 0.123005, 0.317168, 0.865644", \
            "0.032801, 0.123779, 0.317287, 0.865671" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.102057, 0.183195, 0.309129, 0.659377", \
            "0.153521, 0.236065, 0.36222, 0.71243", \
            "0.254516, 0.336851, 0.462948, 0.813058", \
            "0.555788, 0.637579, 0.763484, 1.11372" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210718, 0.113427, 0.286092, 0.774169", \
            "0.0211477, 0.11317, 0.286182, 0.774242", \
            "0.0215509, 0.113459, 0.286003, 0.774141", \
            "0.0224455, 0.113899, 0.286116, 0.774137" \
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
            "0.166673, 0.24404, 0.375456, 0.750076", \
            "0.249083, 0.333259, 0.467585, 0.842229", \
            "0.538774, 0.624157, 0.758, 1.13263", \
            "1.49234, 1.58351, 1.71584, 2.08971" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0285654, 0.122853, 0.317148, 0.865643", \
            "0.0285815, 0.122723, 0.317288, 0.86563", \
            "0.0316005, 0.12315, 0.317278, 0.865639", \
            "0.0469347, 0.125608, 0.317438, 0.865584" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.216869, 0.30041, 0.426753, 0.777461", \
            "0.271786, 0.357349, 0.484867, 0.835537", \
            "0.360706, 0.445503, 0.57258, 0.923276", \
            "0.564718, 0.648877, 0.77561, 1.12634" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0228274, 0.114079, 0.286201, 0.774403", \
            "0.0228371, 0.113563, 0.286313, 0.77442", \
            "0.022826, 0.11397, 0.286302, 0.774418", \
            "0.0229949, 0.114048, 0.286389, 0.774318" \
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
            "0.189821, 0.270588, 0.402156, 0.77625", \
            "0.250184, 0.336847, 0.471572, 0.845625", \
            "0.538774, 0.624157, 0.758, 1.13263", \
            "1.49234, 1.58351, 1.71584, 2.08971" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0285654, 0.122853, 0.317214, 0.865643", \
            "0.0285815, 0.122904, 0.317288, 0.865644", \
            "0.0316005, 0.12315, 0.317278, 0.865644", \
            "0.0469347, 0.125608, 0.317438, 0.865671" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.216869, 0.30041, 0.426753, 0.777461", \
            "0.271786, 0.357349, 0.484867, 0.835537", \
            "0.360706, 0.445503, 0.57258, 0.923276", \
            "0.564718, 0.648877, 0.77561, 1.12634" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0228274, 0.114079, 0.286201, 0.774403", \
            "0.0228371, 0.113563, 0.286313, 0.77442", \
            "0.022826, 0.11397, 0.286302, 0.774418", \
            "0.0229949, 0.114048, 0.286389, 0.774318" \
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
            "0.170795, 0.251321, 0.383865, 0.758243", \
            "0.231658, 0.316782, 0.451185, 0.825547", \
            "0.329842, 0.415253, 0.549546, 0.923928", \
            "0.530833, 0.616466, 0.750647, 1.12502" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0279318, 0.122785, 0.317199, 0.865633", \
            "0.0279548, 0.122678, 0.317186, 0.865644", \
            "0.0281382, 0.122895, 0.317314, 0.865591", \
            "0.0297967, 0.123197, 0.317351, 0.8656" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.194631, 0.274556, 0.400114, 0.750534", \
            "0.263477, 0.347735, 0.47456, 0.825022", \
            "0.492618, 0.575614, 0.701981, 1.05247", \
            "1.28089, 1.3641, 1.4901, 1.84052" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0228264, 0.11373, 0.286284, 0.774395", \
            "0.0228366, 0.114105, 0.28615, 0.774346", \
            "0.0233486, 0.113845, 0.286375, 0.774344", \
            "0.0246984, 0.114726, 0.286433, 0.774318" \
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
            "0.137402, 0.221907, 0.355588, 0.729888", \
            "0.127799, 0.211697, 0.345453, 0.719824", \
            "0.103455, 0.190864, 0.324807, 0.699117", \
            "-0.0643305, 0.0325823, 0.165152, 0.538969" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0285483, 0.122846, 0.317317, 0.865607", \
            "0.0291338, 0.122273, 0.317261, 0.8656", \
            "0.0342588, 0.12382, 0.317419, 0.865633", \
            "0.0507871, 0.127798, 0.317895, 0.865742" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.103238, 0.184342, 0.310218, 0.660561", \
            "0.181891, 0.264495, 0.390863, 0.741306", \
            "0.37918, 0.467625, 0.594926, 0.945091", \
            "0.987956, 1.08607, 1.21402, 1.56493" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210693, 0.113358, 0.286195, 0.774226", \
            "0.021098, 0.113191, 0.286135, 0.774199", \
            "0.0284312, 0.117096, 0.287457, 0.774246", \
            "0.038753, 0.124609, 0.291015, 0.777127" \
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
            "0.170795, 0.251321, 0.383865, 0.758243", \
            "0.231658, 0.316782, 0.451185, 0.825547", \
            "0.329842, 0.415253, 0.549546, 0.923928", \
            "0.530833, 0.616466, 0.750647, 1.12502" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0285483, 0.122846, 0.317317, 0.865633", \
            "0.0291338, 0.122678, 0.317261, 0.865644", \
            "0.0342588, 0.12382, 0.317419, 0.865633", \
            "0.0507871, 0.127798, 0.317895, 0.865742" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.194631, 0.274556, 0.400114, 0.750534", \
            "0.263477, 0.347735, 0.47456, 0.825022", \
            "0.492618, 0.575614, 0.701981, 1.05247", \
            "1.28089, 1.3641, 1.4901, 1.84052" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0228264, 0.11373, 0.286284, 0.774395", \
            "0.0228366, 0.114105, 0.28615, 0.774346", \
            "0.0284312, 0.117096, 0.287457, 0.774344", \
            "0.038753, 0.124609, 0.291015, 0.777127" \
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
            "0.021518, 0.0213322, 0.0211304, 0.0210926", \
            "0.021468, 0.0215455, 0.0217307, 0.0216111", \
            "0.0233584, 0.0235584, 0.0232835, 0.0234305", \
            "0.0354735, 0.0352583, 0.0353883, 0.0353122" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0159159, 0.0160559, 0.0159688, 0.0158865", \
            "0.0186036, 0.0189048, 0.0188769, 0.018786", \
            "0.0287473, 0.0290184, 0.0289561, 0.0288284", \
            "0.0666445, 0.066794, 0.0668254, 0.0667448" \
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
            "0.0122929, 0.0123705, 0.0125333, 0.0126843", \
            "0.0122749, 0.0122983, 0.0127429, 0.0129374", \
            "0.0159441, 0.0157674, 0.0158598, 0.0160702", \
            "0.033288, 0.0318718, 0.0318033, 0.0317879" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0272507, 0.0273627, 0.0273922, 0.0276303", \
            "0.0276057, 0.0282882, 0.0286534, 0.0288194", \
            "0.0303231, 0.0308142, 0.0310381, 0.0312253", \
            "0.0416148, 0.0419793, 0.0421492, 0.0422993" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.021518, 0.0213322, 0.0211304, 0.0210926", \
            "0.021468, 0.0215455, 0.0217307, 0.0216111", \
            "0.0233584, 0.0235584, 0.0232835, 0.0234305", \
            "0.0354735, 0.0352583, 0.0353883, 0.0353122" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0272507, 0.0273627, 0.0273922, 0.0276303", \
            "0.0276057, 0.0282882, 0.0286534, 0.0288194", \
            "0.0303231, 0.0308142, 0.0310381, 0.0312253", \
            "0.0666445, 0.066794, 0.0668254, 0.0667448" \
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
            "0.0204396, 0.0203238, 0.0204163, 0.0204933", \
            "0.0202922, 0.0205236, 0.0205995, 0.0206303", \
            "0.0215898, 0.0217617, 0.0217233, 0.0218293", \
            "0.028845, 0.0287268, 0.0290233, 0.0290977" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210583, 0.0211031, 0.0210618, 0.0210815", \
            "0.0229034, 0.0233375, 0.0234537, 0.0234745", \
            "0.0350223, 0.0353039, 0.0354279, 0.0354642", \
            "0.0781314, 0.0781741, 0.0782541, 0.0783198" \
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
            "0.0121562, 0.0121744, 0.012165, 0.0121919", \
            "0.0126577, 0.0120138, 0.0118387, 0.0118854", \
            "0.0165214, 0.016135, 0.0163773, 0.0164398", \
            "0.0371856, 0.035859, 0.0356775, 0.0356938" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0193095, 0.0192147, 0.0192634, 0.0193086", \
            "0.022872, 0.0232933, 0.0233187, 0.0233197", \
            "0.034766, 0.0349109, 0.0350487, 0.0350739", \
            "0.0784474, 0.0779563, 0.0780617, 0.078146" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0204396, 0.0203238, 0.0204163, 0.0204933", \
            "0.0202922, 0.0205236, 0.0205995, 0.0206303", \
            "0.0215898, 0.0217617, 0.0217233, 0.0218293", \
            "0.0371856, 0.035859, 0.0356775, 0.0356938" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210583, 0.0211031, 0.0210618, 0.0210815", \
            "0.0229034, 0.0233375, 0.0234537, 0.0234745", \
            "0.0350223, 0.0353039, 0.0354279, 0.0354642", \
            "0.0784474, 0.0781741, 0.0782541, 0.0783198" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00437825;
      rise_capacitance : 0.0043757;
      fall_capacitance : 0.0043808;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00920128;
      rise_capacitance : 0.00639859;
      fall_capacitance : 0.012004;
    }
  }
  cell (leap_xor2_1) {
    area : 18.144;
    cell_leakage_power : 304.792;
    leakage_power () {
      value : 280.832;
      when : "!A&!B";
    }
    leakage_power () {
      value : 301.693;
      when : "!A&B";
    }
    leakage_power () {
      value : 301.693;
      when : "A&!B";
    }
    leakage_power () {
      value : 334.951;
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
            "0.195727, 0.293106, 0.455413, 0.921175", \
            "0.268358, 0.370586, 0.537165, 1.00297", \
            "0.563143, 0.667134, 0.834291, 1.30026", \
            "1.57114, 1.67737, 1.84262, 2.30835" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0325609, 0.150289, 0.392739, 1.07425", \
            "0.0325805, 0.150183, 0.392881, 1.07428", \
            "0.0342228, 0.150524, 0.39284, 1.0743", \
            "0.0478242, 0.151845, 0.392828, 1.0742" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.13667, 0.232788, 0.385384, 0.808589", \
            "0.192053, 0.287411, 0.439872, 0.863063", \
            "0.2755, 0.37115, 0.523954, 0.947194", \
            "0.455398, 0.550744, 0.703162, 1.12652" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0209077, 0.132713, 0.344222, 0.935357", \
            "0.0209184, 0.13309, 0.344154, 0.935376", \
            "0.020944, 0.133075, 0.344124, 0.935366", \
            "0.0212895, 0.132898, 0.344168, 0.935255" \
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
            "0.205858, 0.302514, 0.46586, 0.932266", \
            "0.26606, 0.370891, 0.538757, 1.00516", \
            "0.353591, 0.457971, 0.625368, 1.09162", \
            "0.594044, 0.700113, 0.867014, 1.33319" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.03228, 0.15003, 0.392883, 1.07429", \
            "0.0323032, 0.15017, 0.392889, 1.07429", \
            "0.0331325, 0.150303, 0.392956, 1.07428", \
            "0.0380059, 0.151075, 0.393122, 1.07469" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.152384, 0.246374, 0.399222, 0.822875", \
            "0.220239, 0.315773, 0.468398, 0.892083", \
            "0.409758, 0.504744, 0.657028, 1.08063", \
            "1.03121, 1.1252, 1.277, 1.70059" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0224129, 0.133391, 0.344257, 0.935548", \
            "0.0224334, 0.133385, 0.344225, 0.935551", \
            "0.0228505, 0.13346, 0.344235, 0.935557", \
            "0.0234296, 0.133874, 0.344345, 0.93556" \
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
            "0.205858, 0.302514, 0.46586, 0.932266", \
            "0.268358, 0.370891, 0.538757, 1.00516", \
            "0.563143, 0.667134, 0.834291, 1.30026", \
            "1.57114, 1.67737, 1.84262, 2.30835" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0325609, 0.150289, 0.392883, 1.07429", \
            "0.0325805, 0.150183, 0.392889, 1.07429", \
            "0.0342228, 0.150524, 0.392956, 1.0743", \
            "0.0478242, 0.151845, 0.393122, 1.07469" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.152384, 0.246374, 0.399222, 0.822875", \
            "0.220239, 0.315773, 0.468398, 0.892083", \
            "0.409758, 0.504744, 0.657028, 1.08063", \
            "1.03121, 1.1252, 1.277, 1.70059" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0224129, 0.133391, 0.344257, 0.935548", \
            "0.0224334, 0.133385, 0.344225, 0.935551", \
            "0.0228505, 0.13346, 0.344235, 0.935557", \
            "0.0234296, 0.133874, 0.344345, 0.93556" \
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
            "0.139868, 0.241061, 0.407087, 0.873188", \
            "0.148382, 0.251099, 0.417776, 0.883913", \
            "0.142104, 0.247195, 0.413882, 0.879996", \
            "0.0353816, 0.14744, 0.313014, 0.77872" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0322217, 0.150134, 0.392871, 1.07428", \
            "0.0321382, 0.149748, 0.392873, 1.07429", \
            "0.0379872, 0.150881, 0.392852, 1.07428", \
            "0.0532639, 0.153234, 0.393145, 1.07428" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.10317, 0.197827, 0.349942, 0.773319", \
            "0.179174, 0.273977, 0.426383, 0.849809", \
            "0.370137, 0.470484, 0.623515, 1.04676", \
            "0.95007, 1.05955, 1.21284, 1.63674" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0209091, 0.132873, 0.344102, 0.935378", \
            "0.0209812, 0.132951, 0.344163, 0.935362", \
            "0.0282745, 0.135911, 0.345072, 0.935345", \
            "0.0385323, 0.142135, 0.347953, 0.938048" \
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
            "0.198678, 0.297256, 0.461492, 0.927568", \
            "0.254851, 0.358296, 0.525312, 0.991372", \
            "0.344046, 0.447746, 0.61478, 1.08085", \
            "0.533221, 0.636866, 0.803841, 1.26996" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0325581, 0.150351, 0.392763, 1.07424", \
            "0.0325603, 0.150362, 0.39283, 1.0743", \
            "0.0328055, 0.150145, 0.392806, 1.0743", \
            "0.0336295, 0.15026, 0.392892, 1.07426" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.170559, 0.262834, 0.41457, 0.837995", \
            "0.243061, 0.339407, 0.492239, 0.915659", \
            "0.467071, 0.562136, 0.71442, 1.13786", \
            "1.23249, 1.32734, 1.47917, 1.90266" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0224153, 0.133416, 0.344128, 0.935587", \
            "0.0224196, 0.133559, 0.344256, 0.935547", \
            "0.0230273, 0.133539, 0.34424, 0.935584", \
            "0.0243402, 0.134, 0.34429, 0.935512" \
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
            "0.198678, 0.297256, 0.461492, 0.927568", \
            "0.254851, 0.358296, 0.525312, 0.991372", \
            "0.344046, 0.447746, 0.61478, 1.08085", \
            "0.533221, 0.636866, 0.803841, 1.26996" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0325581, 0.150351, 0.392871, 1.07428", \
            "0.0325603, 0.150362, 0.392873, 1.0743", \
            "0.0379872, 0.150881, 0.392852, 1.0743", \
            "0.0532639, 0.153234, 0.393145, 1.07428" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.170559, 0.262834, 0.41457, 0.837995", \
            "0.243061, 0.339407, 0.492239, 0.915659", \
            "0.467071, 0.562136, 0.71442, 1.13786", \
            "1.23249, 1.32734, 1.47917, 1.90266" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0224153, 0.133416, 0.344128, 0.935587", \
            "0.0224196, 0.133559, 0.344256, 0.935547", \
            "0.0282745, 0.135911, 0.345072, 0.935584", \
            "0.0385323, 0.142135, 0.347953, 0.938048" \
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
            "0.0183422, 0.0184843, 0.0179866, 0.0178887", \
            "0.0191734, 0.0191977, 0.0191493, 0.0190593", \
            "0.0249462, 0.0250537, 0.0253065, 0.0253155", \
            "0.0492004, 0.048134, 0.0480634, 0.0480724" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238146, 0.0245237, 0.0244898, 0.0244692", \
            "0.0242567, 0.0247509, 0.0245871, 0.0244774", \
            "0.0268221, 0.0274404, 0.0275326, 0.0272177", \
            "0.0395947, 0.0399731, 0.0399582, 0.039935" \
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
            "0.0153005, 0.0148497, 0.0146932, 0.0149305", \
            "0.0154018, 0.0155303, 0.0156605, 0.0158068", \
            "0.0172359, 0.0173033, 0.0173878, 0.017542", \
            "0.0266615, 0.0264715, 0.0265856, 0.0266342" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0157746, 0.0160534, 0.016176, 0.0162766", \
            "0.0194903, 0.0198721, 0.0199803, 0.0200955", \
            "0.0340561, 0.034326, 0.034373, 0.0344578", \
            "0.0846258, 0.084732, 0.0847762, 0.084842" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183422, 0.0184843, 0.0179866, 0.0178887", \
            "0.0191734, 0.0191977, 0.0191493, 0.0190593", \
            "0.0249462, 0.0250537, 0.0253065, 0.0253155", \
            "0.0492004, 0.048134, 0.0480634, 0.0480724" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238146, 0.0245237, 0.0244898, 0.0244692", \
            "0.0242567, 0.0247509, 0.0245871, 0.0244774", \
            "0.0340561, 0.034326, 0.034373, 0.0344578", \
            "0.0846258, 0.084732, 0.0847762, 0.084842" \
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
            "0.00736158, 0.00741106, 0.00741736, 0.00743955", \
            "0.00777736, 0.00774731, 0.00774582, 0.00778914", \
            "0.0114528, 0.0112038, 0.011193, 0.0112588", \
            "0.0296402, 0.028611, 0.0286052, 0.0286459" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0214504, 0.0212819, 0.0211307, 0.0211883", \
            "0.0248263, 0.0251796, 0.0251567, 0.0251484", \
            "0.0360031, 0.0362584, 0.0363473, 0.0363727", \
            "0.0765796, 0.0763754, 0.0764798, 0.076541" \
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
            "0.0202675, 0.0201347, 0.020026, 0.0201102", \
            "0.0201402, 0.0202398, 0.0204508, 0.0204796", \
            "0.0214003, 0.0215102, 0.0214679, 0.0216828", \
            "0.0284576, 0.0283871, 0.0286013, 0.0286578" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0163444, 0.0165869, 0.016534, 0.0165379", \
            "0.0184587, 0.0189177, 0.0189648, 0.0189722", \
            "0.0301315, 0.030412, 0.0304402, 0.0304561", \
            "0.0711779, 0.0712847, 0.0713259, 0.0713668" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0202675, 0.0201347, 0.020026, 0.0201102", \
            "0.0201402, 0.0202398, 0.0204508, 0.0204796", \
            "0.0214003, 0.0215102, 0.0214679, 0.0216828", \
            "0.0296402, 0.028611, 0.0286052, 0.0286578" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0214504, 0.0212819, 0.0211307, 0.0211883", \
            "0.0248263, 0.0251796, 0.0251567, 0.0251484", \
            "0.0360031, 0.0362584, 0.0363473, 0.0363727", \
            "0.0765796, 0.0763754, 0.0764798, 0.076541" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00511991;
      rise_capacitance : 0.00512033;
      fall_capacitance : 0.00511949;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00881864;
      rise_capacitance : 0.00631161;
      fall_capacitance : 0.0113257;
    }
  }
}
