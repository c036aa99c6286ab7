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
            "0.199749, 0.282557, 0.414829, 0.789179", \
            "0.259904, 0.34884, 0.483718, 0.85806", \
            "0.350704, 0.439244, 0.573903, 0.948269", \
            "0.592828, 0.683384, 0.817449, 1.19179" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0300437, 0.12293, 0.316694, 0.864954", \
            "0.0300579, 0.122811, 0.316747, 0.864891", \
            "0.0307946, 0.123031, 0.316729, 0.864916", \
            "0.0354306, 0.123961, 0.31673, 0.864983" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.107568, 0.190888, 0.31738, 0.667841", \
            "0.157177, 0.242426, 0.369128, 0.719659", \
            "0.257147, 0.341895, 0.468457, 0.818974", \
            "0.558011, 0.642045, 0.768351, 1.1189" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0212599, 0.113026, 0.285821, 0.774011", \
            "0.0213463, 0.113004, 0.285806, 0.773995", \
            "0.0217348, 0.113229, 0.285651, 0.773981", \
            "0.0225532, 0.113806, 0.285877, 0.773688" \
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
            "0.173295, 0.253209, 0.384406, 0.758738", \
            "0.255599, 0.34209, 0.476066, 0.850485", \
            "0.545965, 0.633965, 0.768016, 1.14242", \
            "1.51274, 1.60608, 1.7381, 2.1118" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.030035, 0.12274, 0.316727, 0.864917", \
            "0.0300447, 0.122956, 0.316631, 0.864955", \
            "0.0324488, 0.123297, 0.316734, 0.864933", \
            "0.0497994, 0.126237, 0.316828, 0.864916" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.220139, 0.30588, 0.432422, 0.782931", \
            "0.275394, 0.363179, 0.490704, 0.84125", \
            "0.364997, 0.451977, 0.579207, 0.929769", \
            "0.569654, 0.655925, 0.782839, 1.13349" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230632, 0.114158, 0.285978, 0.774014", \
            "0.0230645, 0.11429, 0.285942, 0.773971", \
            "0.0230718, 0.114301, 0.285963, 0.773976", \
            "0.0232682, 0.114414, 0.285929, 0.773905" \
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
            "0.199749, 0.282557, 0.414829, 0.789179", \
            "0.259904, 0.34884, 0.483718, 0.85806", \
            "0.545965, 0.633965, 0.768016, 1.14242", \
            "1.51274, 1.60608, 1.7381, 2.1118" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0300437, 0.12293, 0.316727, 0.864954", \
            "0.0300579, 0.122956, 0.316747, 0.864955", \
            "0.0324488, 0.123297, 0.316734, 0.864933", \
            "0.0497994, 0.126237, 0.316828, 0.864983" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.220139, 0.30588, 0.432422, 0.782931", \
            "0.275394, 0.363179, 0.490704, 0.84125", \
            "0.364997, 0.451977, 0.579207, 0.929769", \
            "0.569654, 0.655925, 0.782839, 1.13349" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230632, 0.114158, 0.285978, 0.774014", \
            "0.0230645, 0.11429, 0.285942, 0.773995", \
            "0.0230718, 0.114301, 0.285963, 0.773981", \
            "0.0232682, 0.114414, 0.285929, 0.773905" \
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
            "0.175758, 0.258088, 0.390441, 0.764767", \
            "0.23622, 0.323603, 0.45793, 0.83232", \
            "0.331003, 0.418681, 0.553037, 0.927446", \
            "0.529186, 0.61697, 0.751124, 1.1255" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0299527, 0.122861, 0.316736, 0.864902", \
            "0.0299624, 0.122846, 0.316679, 0.864943", \
            "0.0300913, 0.122792, 0.316728, 0.864903", \
            "0.0315506, 0.123191, 0.316758, 0.864924" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.195888, 0.278121, 0.403946, 0.754522", \
            "0.265057, 0.351539, 0.478741, 0.82929", \
            "0.494035, 0.579383, 0.705966, 1.05659", \
            "1.28226, 1.36781, 1.49412, 1.84469" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230586, 0.113822, 0.28587, 0.773928", \
            "0.0230615, 0.114221, 0.285869, 0.773987", \
            "0.0235432, 0.113874, 0.285967, 0.773965", \
            "0.0248641, 0.115082, 0.286112, 0.773872" \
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
            "0.145834, 0.232606, 0.366202, 0.740591", \
            "0.136616, 0.223309, 0.357023, 0.731442", \
            "0.113014, 0.202821, 0.336679, 0.71106", \
            "-0.0501394, 0.0495769, 0.181901, 0.555652" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0300225, 0.122964, 0.316647, 0.864952", \
            "0.0305558, 0.122566, 0.316623, 0.864949", \
            "0.0358014, 0.123758, 0.316698, 0.864934", \
            "0.052851, 0.128406, 0.317352, 0.865123" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.10781, 0.190875, 0.317033, 0.667549", \
            "0.185807, 0.270459, 0.397167, 0.747771", \
            "0.385269, 0.47635, 0.603937, 0.954354", \
            "0.998614, 1.10037, 1.22889, 1.58007" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0212605, 0.113182, 0.285668, 0.773975", \
            "0.0212761, 0.113071, 0.28565, 0.773976", \
            "0.0286894, 0.117176, 0.287047, 0.773941", \
            "0.0395708, 0.125819, 0.291305, 0.777197" \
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
            "0.175758, 0.258088, 0.390441, 0.764767", \
            "0.23622, 0.323603, 0.45793, 0.83232", \
            "0.331003, 0.418681, 0.553037, 0.927446", \
            "0.529186, 0.61697, 0.751124, 1.1255" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0300225, 0.122964, 0.316736, 0.864952", \
            "0.0305558, 0.122846, 0.316679, 0.864949", \
            "0.0358014, 0.123758, 0.316728, 0.864934", \
            "0.052851, 0.128406, 0.317352, 0.865123" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.195888, 0.278121, 0.403946, 0.754522", \
            "0.265057, 0.351539, 0.478741, 0.82929", \
            "0.494035, 0.579383, 0.705966, 1.05659", \
            "1.28226, 1.36781, 1.49412, 1.84469" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230586, 0.113822, 0.28587, 0.773975", \
            "0.0230615, 0.114221, 0.285869, 0.773987", \
            "0.0286894, 0.117176, 0.287047, 0.773965", \
            "0.0395708, 0.125819, 0.291305, 0.777197" \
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
            "0.0218558, 0.0215499, 0.0214089, 0.0215493", \
            "0.0217878, 0.021832, 0.0219512, 0.0220242", \
            "0.0236844, 0.023703, 0.0238089, 0.0239294", \
            "0.0358276, 0.0354493, 0.035581, 0.0356845" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0172246, 0.0175548, 0.0177107, 0.0177425", \
            "0.0196176, 0.0201361, 0.0203401, 0.0203912", \
            "0.0296076, 0.0300059, 0.030155, 0.0302257", \
            "0.0674208, 0.0676273, 0.0677412, 0.0678412" \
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
            "0.0122807, 0.0121799, 0.0124118, 0.0124797", \
            "0.0122845, 0.0122442, 0.0124934, 0.0125731", \
            "0.0158967, 0.0158499, 0.0160671, 0.0161982", \
            "0.0338294, 0.0321499, 0.0318653, 0.0318407" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0281557, 0.0283298, 0.0283048, 0.0284455", \
            "0.0284992, 0.0292027, 0.0295083, 0.0295817", \
            "0.0312234, 0.0317399, 0.0319345, 0.0320286", \
            "0.042478, 0.0428585, 0.0430152, 0.0430946" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0218558, 0.0215499, 0.0214089, 0.0215493", \
            "0.0217878, 0.021832, 0.0219512, 0.0220242", \
            "0.0236844, 0.023703, 0.0238089, 0.0239294", \
            "0.0358276, 0.0354493, 0.035581, 0.0356845" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0281557, 0.0283298, 0.0283048, 0.0284455", \
            "0.0284992, 0.0292027, 0.0295083, 0.0295817", \
            "0.0312234, 0.0317399, 0.0319345, 0.0320286", \
            "0.0674208, 0.0676273, 0.0677412, 0.0678412" \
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
            "0.0208927, 0.0206213, 0.0208176, 0.0209421", \
            "0.0207922, 0.0208467, 0.0211183, 0.0211966", \
            "0.0220863, 0.0221705, 0.0220995, 0.0223454", \
            "0.0293938, 0.0291627, 0.0294312, 0.0295438" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0212758, 0.0213893, 0.0214461, 0.0215224", \
            "0.0231996, 0.0236831, 0.0238756, 0.0239538", \
            "0.0353381, 0.0356589, 0.0358446, 0.0359416", \
            "0.0784647, 0.0785344, 0.0786547, 0.0787693" \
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
            "0.0120717, 0.0120639, 0.0120145, 0.0120771", \
            "0.0125759, 0.0122244, 0.0121792, 0.0122695", \
            "0.0164513, 0.0159285, 0.0160908, 0.0161903", \
            "0.0368743, 0.0354611, 0.0353184, 0.0353453" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0205156, 0.020576, 0.0206112, 0.020703", \
            "0.0239492, 0.0244598, 0.0245783, 0.0246335", \
            "0.0360011, 0.0361266, 0.0363167, 0.0364014", \
            "0.0800709, 0.079449, 0.0795802, 0.0797097" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0208927, 0.0206213, 0.0208176, 0.0209421", \
            "0.0207922, 0.0208467, 0.0211183, 0.0211966", \
            "0.0220863, 0.0221705, 0.0220995, 0.0223454", \
            "0.0368743, 0.0354611, 0.0353184, 0.0353453" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0212758, 0.0213893, 0.0214461, 0.0215224", \
            "0.0239492, 0.0244598, 0.0245783, 0.0246335", \
            "0.0360011, 0.0361266, 0.0363167, 0.0364014", \
            "0.0800709, 0.079449, 0.0795802, 0.0797097" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0042244;
      rise_capacitance : 0.00422155;
      fall_capacitance : 0.00422725;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00940104;
      rise_capacitance : 0.00647256;
      fall_capacitance : 0.0123295;
    }
  }
  cell (leap_xor2_1) {
    area : 19.9584;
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
      max_capacitance : 0.2755;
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
            "0.207311, 0.306169, 0.468973, 0.93508", \
            "0.279413, 0.384063, 0.550854, 1.01699", \
            "0.573267, 0.679403, 0.846658, 1.3129", \
            "1.59542, 1.70347, 1.86866, 2.3344" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0348446, 0.150052, 0.392381, 1.0738", \
            "0.034855, 0.149915, 0.39226, 1.07375", \
            "0.0359313, 0.150467, 0.392417, 1.07378", \
            "0.0509988, 0.151681, 0.392348, 1.07378" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.142832, 0.241425, 0.39474, 0.818236", \
            "0.19918, 0.297076, 0.449904, 0.873437", \
            "0.286281, 0.384545, 0.53732, 0.960864", \
            "0.473035, 0.570743, 0.723556, 1.14714" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0216933, 0.133686, 0.344241, 0.935694", \
            "0.0217037, 0.133291, 0.344362, 0.935636", \
            "0.0217581, 0.133581, 0.344304, 0.935654", \
            "0.0220854, 0.133615, 0.344367, 0.935559" \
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
            "0.216508, 0.315788, 0.479123, 0.945244", \
            "0.276156, 0.383273, 0.550959, 1.01709", \
            "0.365527, 0.472135, 0.639498, 1.10563", \
            "0.61054, 0.718855, 0.885691, 1.35178" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0345395, 0.150289, 0.392269, 1.07374", \
            "0.0345569, 0.149974, 0.392262, 1.07375", \
            "0.0353747, 0.150127, 0.392267, 1.07375", \
            "0.0404132, 0.15105, 0.392534, 1.0738" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155518, 0.251962, 0.4048, 0.82838", \
            "0.22358, 0.321528, 0.474188, 0.897788", \
            "0.41472, 0.512331, 0.664727, 1.08835", \
            "1.0383, 1.13499, 1.28705, 1.71067" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0233057, 0.133938, 0.344374, 0.935717", \
            "0.0233199, 0.134183, 0.344407, 0.935696", \
            "0.02374, 0.13414, 0.344443, 0.935707", \
            "0.0242793, 0.134227, 0.34431, 0.935577" \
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
            "0.216508, 0.315788, 0.479123, 0.945244", \
            "0.279413, 0.384063, 0.550959, 1.01709", \
            "0.573267, 0.679403, 0.846658, 1.3129", \
            "1.59542, 1.70347, 1.86866, 2.3344" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0348446, 0.150289, 0.392381, 1.0738", \
            "0.034855, 0.149974, 0.392262, 1.07375", \
            "0.0359313, 0.150467, 0.392417, 1.07378", \
            "0.0509988, 0.151681, 0.392534, 1.0738" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155518, 0.251962, 0.4048, 0.82838", \
            "0.22358, 0.321528, 0.474188, 0.897788", \
            "0.41472, 0.512331, 0.664727, 1.08835", \
            "1.0383, 1.13499, 1.28705, 1.71067" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0233057, 0.133938, 0.344374, 0.935717", \
            "0.0233199, 0.134183, 0.344407, 0.935696", \
            "0.02374, 0.13414, 0.344443, 0.935707", \
            "0.0242793, 0.134227, 0.344367, 0.935577" \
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
            "0.155004, 0.259326, 0.425501, 0.891663", \
            "0.160855, 0.266748, 0.433926, 0.900141", \
            "0.154139, 0.261244, 0.42799, 0.894165", \
            "0.0533066, 0.167297, 0.332639, 0.798337" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0345268, 0.150232, 0.39237, 1.07376", \
            "0.0342521, 0.149974, 0.392343, 1.07375", \
            "0.0397567, 0.150962, 0.392514, 1.07382", \
            "0.0558953, 0.153676, 0.392765, 1.07386" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.108352, 0.205241, 0.35761, 0.781083", \
            "0.184068, 0.281296, 0.433978, 0.857564", \
            "0.378375, 0.481702, 0.635082, 1.05843", \
            "0.965288, 1.07875, 1.2325, 1.65678" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0216953, 0.133625, 0.34436, 0.93564", \
            "0.0217393, 0.133287, 0.344371, 0.935669", \
            "0.0294536, 0.137011, 0.345278, 0.935685", \
            "0.0407853, 0.144052, 0.348874, 0.938923" \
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
            "0.210222, 0.311428, 0.475875, 0.941983", \
            "0.265832, 0.371615, 0.538625, 1.00479", \
            "0.355223, 0.461292, 0.628287, 1.09445", \
            "0.545004, 0.65114, 0.818059, 1.28419" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0348404, 0.150359, 0.392346, 1.0738", \
            "0.0348388, 0.150243, 0.392417, 1.07379", \
            "0.0350625, 0.150077, 0.392381, 1.07379", \
            "0.0360727, 0.150467, 0.392292, 1.0736" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.176913, 0.271807, 0.423872, 0.847456", \
            "0.24884, 0.347704, 0.500798, 0.924357", \
            "0.47317, 0.570741, 0.723275, 1.14691", \
            "1.24084, 1.33829, 1.49051, 1.914" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0233002, 0.134131, 0.344407, 0.935695", \
            "0.0233065, 0.133892, 0.344305, 0.935724", \
            "0.0238583, 0.134015, 0.344527, 0.935696", \
            "0.0252326, 0.134685, 0.344244, 0.935477" \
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
            "0.210222, 0.311428, 0.475875, 0.941983", \
            "0.265832, 0.371615, 0.538625, 1.00479", \
            "0.355223, 0.461292, 0.628287, 1.09445", \
            "0.545004, 0.65114, 0.818059, 1.28419" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0348404, 0.150359, 0.39237, 1.0738", \
            "0.0348388, 0.150243, 0.392417, 1.07379", \
            "0.0397567, 0.150962, 0.392514, 1.07382", \
            "0.0558953, 0.153676, 0.392765, 1.07386" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.176913, 0.271807, 0.423872, 0.847456", \
            "0.24884, 0.347704, 0.500798, 0.924357", \
            "0.47317, 0.570741, 0.723275, 1.14691", \
            "1.24084, 1.33829, 1.49051, 1.914" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0233002, 0.134131, 0.344407, 0.935695", \
            "0.0233065, 0.133892, 0.344371, 0.935724", \
            "0.0294536, 0.137011, 0.345278, 0.935696", \
            "0.0407853, 0.144052, 0.348874, 0.938923" \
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
            "0.0191866, 0.0191738, 0.0187469, 0.0188061", \
            "0.0203787, 0.0204113, 0.0204495, 0.0205139", \
            "0.0262022, 0.0262016, 0.0265578, 0.0266751", \
            "0.0509779, 0.0497308, 0.0495695, 0.0496194" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0242043, 0.0251394, 0.0253413, 0.0254422", \
            "0.0246506, 0.0253602, 0.025383, 0.0254088", \
            "0.027373, 0.0281585, 0.028207, 0.0280604", \
            "0.0401214, 0.0406766, 0.0407042, 0.0407401" \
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
            "0.0155624, 0.0150537, 0.0149031, 0.0150467", \
            "0.0157009, 0.0158113, 0.0158783, 0.0159401", \
            "0.0174232, 0.0173749, 0.0176267, 0.0175855", \
            "0.0266896, 0.0263637, 0.0264655, 0.0265564" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0172284, 0.0175208, 0.0175809, 0.017621", \
            "0.0210564, 0.0215084, 0.0215862, 0.0216305", \
            "0.035826, 0.0361763, 0.0362619, 0.0363235", \
            "0.0865014, 0.0866951, 0.0867811, 0.0868658" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0191866, 0.0191738, 0.0187469, 0.0188061", \
            "0.0203787, 0.0204113, 0.0204495, 0.0205139", \
            "0.0262022, 0.0262016, 0.0265578, 0.0266751", \
            "0.0509779, 0.0497308, 0.0495695, 0.0496194" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0242043, 0.0251394, 0.0253413, 0.0254422", \
            "0.0246506, 0.0253602, 0.025383, 0.0254088", \
            "0.035826, 0.0361763, 0.0362619, 0.0363235", \
            "0.0865014, 0.0866951, 0.0867811, 0.0868658" \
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
            "0.00793266, 0.00794777, 0.00797176, 0.00802299", \
            "0.00829302, 0.00849958, 0.00870282, 0.0087897", \
            "0.0119045, 0.0115518, 0.0117263, 0.0118369", \
            "0.029816, 0.0286948, 0.0286, 0.0286776" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.022288, 0.0222852, 0.0222004, 0.0222951", \
            "0.0256571, 0.0261715, 0.0262217, 0.0262486", \
            "0.0371707, 0.0374551, 0.03761, 0.037668", \
            "0.0783162, 0.0780184, 0.0781695, 0.0782797" \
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
            "0.0212664, 0.0210575, 0.0209421, 0.0210725", \
            "0.0211439, 0.0212521, 0.0213511, 0.0214208", \
            "0.0223731, 0.0223814, 0.0225609, 0.0226543", \
            "0.0294145, 0.0293284, 0.0294395, 0.0295382" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0172539, 0.0176683, 0.0176758, 0.0177154", \
            "0.0192616, 0.0198399, 0.0199568, 0.0200043", \
            "0.0309179, 0.0313123, 0.0314195, 0.0314836", \
            "0.0721055, 0.0722937, 0.0723769, 0.0724611" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0212664, 0.0210575, 0.0209421, 0.0210725", \
            "0.0211439, 0.0212521, 0.0213511, 0.0214208", \
            "0.0223731, 0.0223814, 0.0225609, 0.0226543", \
            "0.029816, 0.0293284, 0.0294395, 0.0295382" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.022288, 0.0222852, 0.0222004, 0.0222951", \
            "0.0256571, 0.0261715, 0.0262217, 0.0262486", \
            "0.0371707, 0.0374551, 0.03761, 0.037668", \
            "0.0783162, 0.0780184, 0.0781695, 0.0782797" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00449739;
      rise_capacitance : 0.00449817;
      fall_capacitance : 0.0044966;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00930078;
      rise_capacitance : 0.00666248;
      fall_capacitance : 0.0119391;
    }
  }
}
