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
    area : 18.144;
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
            "0.190213, 0.270694, 0.402671, 0.776914", \
            "0.250546, 0.337125, 0.471908, 0.846132", \
            "0.341166, 0.427304, 0.561768, 0.936018", \
            "0.581265, 0.669122, 0.803191, 1.17739" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0287633, 0.12271, 0.317143, 0.865548", \
            "0.0287957, 0.12291, 0.317077, 0.865562", \
            "0.0293291, 0.123048, 0.317024, 0.865562", \
            "0.0337988, 0.12375, 0.317339, 0.865575" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.102119, 0.183776, 0.30995, 0.660346", \
            "0.152691, 0.23574, 0.362231, 0.712591", \
            "0.252543, 0.335343, 0.461661, 0.811965", \
            "0.551381, 0.633519, 0.759497, 1.10994" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0213057, 0.113663, 0.286346, 0.774627", \
            "0.0213744, 0.113486, 0.286503, 0.774697", \
            "0.0217744, 0.113826, 0.286343, 0.774608", \
            "0.0226026, 0.11407, 0.286412, 0.774374" \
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
            "0.165564, 0.242926, 0.374375, 0.748874", \
            "0.24841, 0.332502, 0.466679, 0.841197", \
            "0.538202, 0.623305, 0.756989, 1.13151", \
            "1.49198, 1.58182, 1.71385, 2.08759" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0291156, 0.122843, 0.317113, 0.865561", \
            "0.0291389, 0.122792, 0.317225, 0.865536", \
            "0.0322483, 0.123076, 0.317221, 0.865552", \
            "0.0482708, 0.125636, 0.317422, 0.86549" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.213025, 0.2969, 0.423229, 0.77392", \
            "0.268063, 0.354062, 0.481676, 0.832298", \
            "0.356858, 0.442034, 0.569198, 0.919861", \
            "0.559514, 0.643962, 0.770814, 1.12149" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230538, 0.114162, 0.286434, 0.774673", \
            "0.023054, 0.114028, 0.286598, 0.774731", \
            "0.0230613, 0.113903, 0.286565, 0.774721", \
            "0.0232499, 0.114079, 0.28675, 0.774673" \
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
            "0.190213, 0.270694, 0.402671, 0.776914", \
            "0.250546, 0.337125, 0.471908, 0.846132", \
            "0.538202, 0.623305, 0.756989, 1.13151", \
            "1.49198, 1.58182, 1.71385, 2.08759" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0291156, 0.122843, 0.317143, 0.865561", \
            "0.0291389, 0.12291, 0.317225, 0.865562", \
            "0.0322483, 0.123076, 0.317221, 0.865562", \
            "0.0482708, 0.125636, 0.317422, 0.865575" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.213025, 0.2969, 0.423229, 0.77392", \
            "0.268063, 0.354062, 0.481676, 0.832298", \
            "0.356858, 0.442034, 0.569198, 0.919861", \
            "0.559514, 0.643962, 0.770814, 1.12149" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230538, 0.114162, 0.286434, 0.774673", \
            "0.023054, 0.114028, 0.286598, 0.774731", \
            "0.0230613, 0.113903, 0.286565, 0.774721", \
            "0.0232499, 0.114079, 0.28675, 0.774673" \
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
            "0.167315, 0.247447, 0.379812, 0.754175", \
            "0.228163, 0.313235, 0.44764, 0.82201", \
            "0.323768, 0.409077, 0.543321, 0.917758", \
            "0.521598, 0.606865, 0.741023, 1.11548" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0286025, 0.122897, 0.317097, 0.865562", \
            "0.0286331, 0.122889, 0.317207, 0.865546", \
            "0.0287457, 0.122926, 0.317064, 0.865563", \
            "0.0304821, 0.12307, 0.31715, 0.865552" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.190244, 0.270485, 0.396262, 0.746723", \
            "0.259478, 0.344171, 0.471161, 0.821662", \
            "0.487902, 0.57131, 0.697784, 1.04832", \
            "1.27385, 1.35726, 1.48337, 1.83392" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230503, 0.114344, 0.28663, 0.774734", \
            "0.0230493, 0.114233, 0.286563, 0.774692", \
            "0.0235546, 0.114188, 0.286782, 0.774717", \
            "0.024898, 0.114674, 0.286612, 0.774598" \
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
            "0.137909, 0.222206, 0.355908, 0.730234", \
            "0.129165, 0.213084, 0.346796, 0.721196", \
            "0.104562, 0.191738, 0.325572, 0.69988", \
            "-0.0622912, 0.0336807, 0.165953, 0.539674" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0291148, 0.122865, 0.317232, 0.865529", \
            "0.0298683, 0.122314, 0.317168, 0.865536", \
            "0.0351158, 0.123809, 0.317338, 0.865545", \
            "0.0524533, 0.127757, 0.317867, 0.865667" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.103304, 0.184822, 0.310792, 0.66122", \
            "0.181652, 0.2647, 0.391208, 0.741722", \
            "0.378693, 0.4675, 0.594921, 0.945142", \
            "0.987463, 1.08582, 1.21382, 1.5648" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0213073, 0.113654, 0.286462, 0.774658", \
            "0.0213365, 0.113485, 0.286439, 0.774653", \
            "0.0289916, 0.117549, 0.287836, 0.774697", \
            "0.0398234, 0.125303, 0.291609, 0.77766" \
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
            "0.167315, 0.247447, 0.379812, 0.754175", \
            "0.228163, 0.313235, 0.44764, 0.82201", \
            "0.323768, 0.409077, 0.543321, 0.917758", \
            "0.521598, 0.606865, 0.741023, 1.11548" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0291148, 0.122897, 0.317232, 0.865562", \
            "0.0298683, 0.122889, 0.317207, 0.865546", \
            "0.0351158, 0.123809, 0.317338, 0.865563", \
            "0.0524533, 0.127757, 0.317867, 0.865667" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.190244, 0.270485, 0.396262, 0.746723", \
            "0.259478, 0.344171, 0.471161, 0.821662", \
            "0.487902, 0.57131, 0.697784, 1.04832", \
            "1.27385, 1.35726, 1.48337, 1.83392" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0230503, 0.114344, 0.28663, 0.774734", \
            "0.0230493, 0.114233, 0.286563, 0.774692", \
            "0.0289916, 0.117549, 0.287836, 0.774717", \
            "0.0398234, 0.125303, 0.291609, 0.77766" \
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
            "0.021006, 0.0208215, 0.0207516, 0.0208022", \
            "0.0209727, 0.0210724, 0.0213493, 0.0213273", \
            "0.0228514, 0.02307, 0.0228769, 0.0231229", \
            "0.0349571, 0.0347411, 0.0349303, 0.0349426" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0164324, 0.0167398, 0.016775, 0.0167522", \
            "0.0190846, 0.0195317, 0.0196376, 0.0196221", \
            "0.0291543, 0.0295272, 0.0295797, 0.0295498", \
            "0.0668445, 0.0670635, 0.0671434, 0.0671503" \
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
            "0.011884, 0.0119939, 0.0121003, 0.0122117", \
            "0.0118854, 0.0119394, 0.012364, 0.0125137", \
            "0.015597, 0.0153943, 0.0154823, 0.0156676", \
            "0.0330925, 0.0315786, 0.0314918, 0.031487" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0272859, 0.0274774, 0.0275051, 0.027698", \
            "0.0276632, 0.0284471, 0.0288026, 0.0289318", \
            "0.0303863, 0.0309506, 0.0311858, 0.0313363", \
            "0.0416025, 0.0420327, 0.042223, 0.0423535" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.021006, 0.0208215, 0.0207516, 0.0208022", \
            "0.0209727, 0.0210724, 0.0213493, 0.0213273", \
            "0.0228514, 0.02307, 0.0228769, 0.0231229", \
            "0.0349571, 0.0347411, 0.0349303, 0.0349426" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0272859, 0.0274774, 0.0275051, 0.027698", \
            "0.0276632, 0.0284471, 0.0288026, 0.0289318", \
            "0.0303863, 0.0309506, 0.0311858, 0.0313363", \
            "0.0668445, 0.0670635, 0.0671434, 0.0671503" \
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
            "0.0200333, 0.0199503, 0.0199675, 0.0200696", \
            "0.0199519, 0.0202406, 0.0202999, 0.020361", \
            "0.0212743, 0.0214153, 0.0215239, 0.0214993", \
            "0.0286004, 0.0284446, 0.0287289, 0.0288284" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0208, 0.0209398, 0.0209574, 0.0210086", \
            "0.022726, 0.0232499, 0.023412, 0.0234666", \
            "0.0348382, 0.0351903, 0.0353499, 0.0354242", \
            "0.0778147, 0.0779185, 0.0780282, 0.0781275" \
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
            "0.0116762, 0.0117318, 0.0117624, 0.0118157", \
            "0.0122367, 0.0116384, 0.0114955, 0.0115686", \
            "0.0161291, 0.0157293, 0.0159984, 0.01609", \
            "0.0367967, 0.0354406, 0.0352762, 0.0353176" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0197751, 0.0198875, 0.0198831, 0.0199562", \
            "0.0232885, 0.0238049, 0.0238822, 0.023912", \
            "0.0352096, 0.0353855, 0.0355653, 0.0356284", \
            "0.0789704, 0.078443, 0.0785769, 0.0786952" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0200333, 0.0199503, 0.0199675, 0.0200696", \
            "0.0199519, 0.0202406, 0.0202999, 0.020361", \
            "0.0212743, 0.0214153, 0.0215239, 0.0214993", \
            "0.0367967, 0.0354406, 0.0352762, 0.0353176" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0208, 0.0209398, 0.0209574, 0.0210086", \
            "0.0232885, 0.0238049, 0.0238822, 0.023912", \
            "0.0352096, 0.0353855, 0.0355653, 0.0356284", \
            "0.0789704, 0.078443, 0.0785769, 0.0786952" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0040939;
      rise_capacitance : 0.00409123;
      fall_capacitance : 0.00409657;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00920011;
      rise_capacitance : 0.00643623;
      fall_capacitance : 0.011964;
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
            "0.191461, 0.287293, 0.449658, 0.915514", \
            "0.264537, 0.366256, 0.532867, 0.99878", \
            "0.558665, 0.662162, 0.829267, 1.29532", \
            "1.56062, 1.66636, 1.83174, 2.29748" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0318643, 0.149756, 0.392807, 1.07428", \
            "0.0318802, 0.149859, 0.392776, 1.07422", \
            "0.0336829, 0.150305, 0.392877, 1.07428", \
            "0.0469001, 0.151426, 0.392767, 1.0742" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.133067, 0.228951, 0.381247, 0.804481", \
            "0.188032, 0.283195, 0.435656, 0.858951", \
            "0.270633, 0.365852, 0.518736, 0.942036", \
            "0.449201, 0.543952, 0.696457, 1.11984" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0205961, 0.132865, 0.344166, 0.935245", \
            "0.0206109, 0.132758, 0.344155, 0.935287", \
            "0.0206548, 0.132677, 0.344073, 0.935259", \
            "0.020974, 0.133121, 0.344167, 0.935213" \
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
            "0.200177, 0.295434, 0.458287, 0.924527", \
            "0.260235, 0.364507, 0.532263, 0.998522", \
            "0.345754, 0.449586, 0.616956, 1.08305", \
            "0.583799, 0.689329, 0.856232, 1.32231" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0315597, 0.150146, 0.392701, 1.07422", \
            "0.0315982, 0.149994, 0.392757, 1.07421", \
            "0.0324707, 0.150047, 0.392794, 1.07425", \
            "0.0374224, 0.15047, 0.392902, 1.0745" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.151657, 0.244998, 0.397697, 0.82123", \
            "0.219596, 0.314577, 0.467031, 0.890593", \
            "0.409129, 0.503511, 0.655726, 1.0792", \
            "1.03037, 1.12376, 1.27551, 1.69901" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0221045, 0.133287, 0.344174, 0.935399", \
            "0.022125, 0.133102, 0.344122, 0.935446", \
            "0.0225579, 0.133137, 0.344119, 0.93545", \
            "0.0231351, 0.133667, 0.344225, 0.935347" \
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
            "0.200177, 0.295434, 0.458287, 0.924527", \
            "0.264537, 0.366256, 0.532867, 0.99878", \
            "0.558665, 0.662162, 0.829267, 1.29532", \
            "1.56062, 1.66636, 1.83174, 2.29748" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0318643, 0.150146, 0.392807, 1.07428", \
            "0.0318802, 0.149994, 0.392776, 1.07422", \
            "0.0336829, 0.150305, 0.392877, 1.07428", \
            "0.0469001, 0.151426, 0.392902, 1.0745" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.151657, 0.244998, 0.397697, 0.82123", \
            "0.219596, 0.314577, 0.467031, 0.890593", \
            "0.409129, 0.503511, 0.655726, 1.0792", \
            "1.03037, 1.12376, 1.27551, 1.69901" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0221045, 0.133287, 0.344174, 0.935399", \
            "0.022125, 0.133102, 0.344155, 0.935446", \
            "0.0225579, 0.133137, 0.344119, 0.93545", \
            "0.0231351, 0.133667, 0.344225, 0.935347" \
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
            "0.136568, 0.237223, 0.403258, 0.869331", \
            "0.145435, 0.247487, 0.413982, 0.880115", \
            "0.138352, 0.242951, 0.409683, 0.875758", \
            "0.0298539, 0.141292, 0.306952, 0.772689" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0314893, 0.14976, 0.39277, 1.07421", \
            "0.0315943, 0.149873, 0.392787, 1.07423", \
            "0.0373007, 0.150712, 0.392871, 1.07425", \
            "0.0524517, 0.152722, 0.393214, 1.07426" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.101624, 0.195831, 0.347946, 0.771303", \
            "0.177612, 0.271886, 0.424247, 0.847645", \
            "0.367712, 0.467467, 0.620397, 1.04357", \
            "0.946141, 1.05467, 1.20788, 1.63169" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0205972, 0.132847, 0.344086, 0.935307", \
            "0.0206849, 0.132822, 0.344013, 0.935304", \
            "0.0279082, 0.13557, 0.344953, 0.93524", \
            "0.037942, 0.141647, 0.347606, 0.937875" \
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
            "0.19498, 0.2929, 0.457209, 0.923241", \
            "0.251287, 0.354153, 0.521208, 0.987269", \
            "0.340672, 0.443841, 0.61086, 1.07693", \
            "0.529918, 0.633087, 0.799991, 1.26612" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0318502, 0.150116, 0.392753, 1.07427", \
            "0.0318738, 0.150032, 0.392867, 1.07428", \
            "0.0321032, 0.150123, 0.392838, 1.07428", \
            "0.0329608, 0.150293, 0.392816, 1.07422" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.16853, 0.26025, 0.411954, 0.835356", \
            "0.241146, 0.336936, 0.489767, 0.913149", \
            "0.465197, 0.559683, 0.71193, 1.13535", \
            "1.23032, 1.32456, 1.47638, 1.89982" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0221068, 0.13335, 0.344041, 0.935473", \
            "0.0221033, 0.133383, 0.344168, 0.935412", \
            "0.0227265, 0.133433, 0.344102, 0.935472", \
            "0.0240345, 0.13388, 0.344209, 0.935368" \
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
            "0.19498, 0.2929, 0.457209, 0.923241", \
            "0.251287, 0.354153, 0.521208, 0.987269", \
            "0.340672, 0.443841, 0.61086, 1.07693", \
            "0.529918, 0.633087, 0.799991, 1.26612" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0318502, 0.150116, 0.39277, 1.07427", \
            "0.0318738, 0.150032, 0.392867, 1.07428", \
            "0.0373007, 0.150712, 0.392871, 1.07428", \
            "0.0524517, 0.152722, 0.393214, 1.07426" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.16853, 0.26025, 0.411954, 0.835356", \
            "0.241146, 0.336936, 0.489767, 0.913149", \
            "0.465197, 0.559683, 0.71193, 1.13535", \
            "1.23032, 1.32456, 1.47638, 1.89982" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0221068, 0.13335, 0.344086, 0.935473", \
            "0.0221033, 0.133383, 0.344168, 0.935412", \
            "0.0279082, 0.13557, 0.344953, 0.935472", \
            "0.037942, 0.141647, 0.347606, 0.937875" \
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
            "0.0179534, 0.0179788, 0.0175853, 0.0175283", \
            "0.0188847, 0.0188943, 0.0189394, 0.0188917", \
            "0.0246935, 0.0248285, 0.0250517, 0.0250831", \
            "0.0488462, 0.0477828, 0.0477954, 0.047807" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.023185, 0.0239333, 0.0237522, 0.023763", \
            "0.0236951, 0.0242283, 0.0240902, 0.0240128", \
            "0.02631, 0.0268814, 0.0270268, 0.0267586", \
            "0.0392015, 0.0395444, 0.039562, 0.0395425" \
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
            "0.0147782, 0.0142879, 0.0141665, 0.0143445", \
            "0.0149283, 0.0150106, 0.015188, 0.0152762", \
            "0.016801, 0.016903, 0.0168426, 0.0170602", \
            "0.0263432, 0.0261445, 0.026282, 0.0263042" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0156537, 0.0158756, 0.0159478, 0.0160015", \
            "0.0194122, 0.0197522, 0.0197959, 0.0198555", \
            "0.033971, 0.0342137, 0.034227, 0.034262", \
            "0.0845275, 0.0846151, 0.0846434, 0.0846853" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0179534, 0.0179788, 0.0175853, 0.0175283", \
            "0.0188847, 0.0188943, 0.0189394, 0.0188917", \
            "0.0246935, 0.0248285, 0.0250517, 0.0250831", \
            "0.0488462, 0.0477828, 0.0477954, 0.047807" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.023185, 0.0239333, 0.0237522, 0.023763", \
            "0.0236951, 0.0242283, 0.0240902, 0.0240128", \
            "0.033971, 0.0342137, 0.034227, 0.034262", \
            "0.0845275, 0.0846151, 0.0846434, 0.0846853" \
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
            "0.00712054, 0.00715049, 0.00720616, 0.00721911", \
            "0.00759902, 0.00748437, 0.00743562, 0.00746706", \
            "0.0112958, 0.0110636, 0.0110241, 0.0110806", \
            "0.0295754, 0.0285773, 0.028567, 0.0285971" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210464, 0.0208465, 0.0206968, 0.020746", \
            "0.0244365, 0.0247498, 0.0247028, 0.0246843", \
            "0.0355856, 0.0358327, 0.035906, 0.035921", \
            "0.0760937, 0.0759047, 0.076, 0.0760492" \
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
            "0.0199283, 0.0197833, 0.0197198, 0.0197934", \
            "0.0198309, 0.0199502, 0.0201829, 0.0202024", \
            "0.0210998, 0.0212222, 0.0211551, 0.0213555", \
            "0.0281608, 0.0280892, 0.0283162, 0.0283621" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0161333, 0.0163411, 0.0162736, 0.0162688", \
            "0.0182898, 0.0187265, 0.0187556, 0.0187521", \
            "0.0299736, 0.0302319, 0.0302408, 0.0302438", \
            "0.0709982, 0.0710902, 0.0711256, 0.0711548" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0199283, 0.0197833, 0.0197198, 0.0197934", \
            "0.0198309, 0.0199502, 0.0201829, 0.0202024", \
            "0.0210998, 0.0212222, 0.0211551, 0.0213555", \
            "0.0295754, 0.0285773, 0.028567, 0.0285971" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210464, 0.0208465, 0.0206968, 0.020746", \
            "0.0244365, 0.0247498, 0.0247028, 0.0246843", \
            "0.0355856, 0.0358327, 0.035906, 0.035921", \
            "0.0760937, 0.0759047, 0.076, 0.0760492" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00493919;
      rise_capacitance : 0.00493957;
      fall_capacitance : 0.00493882;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00874937;
      rise_capacitance : 0.00628286;
      fall_capacitance : 0.0112159;
    }
  }
}
