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
  power_lut_template (snippass_power_4x4_71782) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  cell (leap_xnor2_1) {
    area : 19.9584;
    cell_leakage_power : 175.638;
    leakage_power () {
      value : 147.315;
      when : "!A&!B";
    }
    leakage_power () {
      value : 191.992;
      when : "!A&B";
    }
    leakage_power () {
      value : 191.992;
      when : "A&!B";
    }
    leakage_power () {
      value : 171.254;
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
            "0.349726, 0.482413, 0.691654, 1.28134", \
            "0.417557, 0.551499, 0.761765, 1.35146", \
            "0.559586, 0.698257, 0.909957, 1.49969", \
            "0.827286, 0.965977, 1.17755, 1.76736" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.051669, 0.189837, 0.494505, 1.35072", \
            "0.0516733, 0.189876, 0.494501, 1.35072", \
            "0.0536602, 0.19007, 0.494506, 1.35072", \
            "0.0532048, 0.190018, 0.494416, 1.3506" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155679, 0.277032, 0.466835, 0.994044", \
            "0.218015, 0.341735, 0.53175, 1.05898", \
            "0.354412, 0.478149, 0.668195, 1.19529", \
            "0.773678, 0.897305, 1.08751, 1.61455" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0320002, 0.166256, 0.420501, 1.13618", \
            "0.0320064, 0.166175, 0.420548, 1.13618", \
            "0.0323751, 0.166139, 0.420532, 1.13619", \
            "0.0332325, 0.166408, 0.420494, 1.1361" \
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
            "0.309525, 0.439845, 0.648, 1.2387", \
            "0.388401, 0.524091, 0.735616, 1.32639", \
            "0.682604, 0.819239, 1.03074, 1.62146", \
            "1.82651, 1.97136, 2.18176, 2.77194" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0524772, 0.189926, 0.494487, 1.35072", \
            "0.052481, 0.189962, 0.494412, 1.35069", \
            "0.052757, 0.189965, 0.494493, 1.35072", \
            "0.0718915, 0.191773, 0.494547, 1.3507" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.331504, 0.455777, 0.646196, 1.17411", \
            "0.398083, 0.522923, 0.713707, 1.24163", \
            "0.526786, 0.652405, 0.843429, 1.37138", \
            "0.798052, 0.923676, 1.11467, 1.64261" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0340902, 0.166827, 0.42063, 1.13634", \
            "0.0340905, 0.166825, 0.42063, 1.13633", \
            "0.0340497, 0.166538, 0.420643, 1.13634", \
            "0.034198, 0.16692, 0.420643, 1.13631" \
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
            "0.349726, 0.482413, 0.691654, 1.28134", \
            "0.417557, 0.551499, 0.761765, 1.35146", \
            "0.682604, 0.819239, 1.03074, 1.62146", \
            "1.82651, 1.97136, 2.18176, 2.77194" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0524772, 0.189926, 0.494505, 1.35072", \
            "0.052481, 0.189962, 0.494501, 1.35072", \
            "0.0536602, 0.19007, 0.494506, 1.35072", \
            "0.0718915, 0.191773, 0.494547, 1.3507" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.331504, 0.455777, 0.646196, 1.17411", \
            "0.398083, 0.522923, 0.713707, 1.24163", \
            "0.526786, 0.652405, 0.843429, 1.37138", \
            "0.798052, 0.923676, 1.11467, 1.64261" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0340902, 0.166827, 0.42063, 1.13634", \
            "0.0340905, 0.166825, 0.42063, 1.13633", \
            "0.0340497, 0.166538, 0.420643, 1.13634", \
            "0.034198, 0.16692, 0.420643, 1.13631" \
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
            "0.316993, 0.449255, 0.65855, 1.24875", \
            "0.384786, 0.518945, 0.729494, 1.3197", \
            "0.532685, 0.670504, 0.882028, 1.47229", \
            "0.814862, 0.952444, 1.16414, 1.75443" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0515679, 0.189818, 0.494443, 1.3507", \
            "0.0515776, 0.189872, 0.494437, 1.35069", \
            "0.052557, 0.189967, 0.494364, 1.35066", \
            "0.05248, 0.190016, 0.49448, 1.35063" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.29437, 0.415942, 0.605092, 1.1326", \
            "0.364348, 0.489282, 0.679815, 1.2073", \
            "0.61766, 0.742372, 0.932853, 1.46034", \
            "1.537, 1.6623, 1.85271, 2.38026" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0340853, 0.166508, 0.420636, 1.13634", \
            "0.0340897, 0.166847, 0.420609, 1.13633", \
            "0.0341634, 0.16685, 0.420536, 1.13631", \
            "0.035831, 0.167172, 0.420573, 1.1363" \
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
            "0.271435, 0.406585, 0.616886, 1.20708", \
            "0.25493, 0.391673, 0.603208, 1.19345", \
            "0.24532, 0.384992, 0.596384, 1.18665", \
            "0.111735, 0.259269, 0.46976, 1.05976" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.052464, 0.189938, 0.494482, 1.35071", \
            "0.052411, 0.189966, 0.494494, 1.35072", \
            "0.0589257, 0.190552, 0.494476, 1.35071", \
            "0.0742531, 0.192606, 0.494702, 1.35058" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.156461, 0.278117, 0.468008, 0.995427", \
            "0.238247, 0.361342, 0.551427, 1.07888", \
            "0.472125, 0.599884, 0.790447, 1.31789", \
            "1.17167, 1.31613, 1.50829, 2.03691" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0319925, 0.166149, 0.420504, 1.13618", \
            "0.0319916, 0.165966, 0.420543, 1.13618", \
            "0.0380016, 0.16757, 0.420683, 1.13618", \
            "0.0557697, 0.179404, 0.426238, 1.13929" \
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
            "0.316993, 0.449255, 0.65855, 1.24875", \
            "0.384786, 0.518945, 0.729494, 1.3197", \
            "0.532685, 0.670504, 0.882028, 1.47229", \
            "0.814862, 0.952444, 1.16414, 1.75443" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.052464, 0.189938, 0.494482, 1.35071", \
            "0.052411, 0.189966, 0.494494, 1.35072", \
            "0.0589257, 0.190552, 0.494476, 1.35071", \
            "0.0742531, 0.192606, 0.494702, 1.35063" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.29437, 0.415942, 0.605092, 1.1326", \
            "0.364348, 0.489282, 0.679815, 1.2073", \
            "0.61766, 0.742372, 0.932853, 1.46034", \
            "1.537, 1.6623, 1.85271, 2.38026" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0340853, 0.166508, 0.420636, 1.13634", \
            "0.0340897, 0.166847, 0.420609, 1.13633", \
            "0.0380016, 0.16757, 0.420683, 1.13631", \
            "0.0557697, 0.179404, 0.426238, 1.13929" \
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
            "0.0172697, 0.0172331, 0.0171858, 0.017161", \
            "0.0168958, 0.0169147, 0.0169157, 0.0168249", \
            "0.0173066, 0.0174491, 0.0175874, 0.0175097", \
            "0.0199464, 0.0200149, 0.0200832, 0.0200284" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0130193, 0.0131058, 0.0129673, 0.0129028", \
            "0.014037, 0.0144728, 0.0144152, 0.0143424", \
            "0.0192224, 0.0195605, 0.0194784, 0.0193771", \
            "0.0386277, 0.0389326, 0.0389593, 0.0388638" \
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
            "0.009761, 0.00991004, 0.010095, 0.0102633", \
            "0.00956626, 0.0096884, 0.00989927, 0.010076", \
            "0.0101486, 0.0101897, 0.0103609, 0.0105424", \
            "0.0161364, 0.0156714, 0.0157066, 0.0158113" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0220765, 0.0223639, 0.0224816, 0.0226779", \
            "0.0219724, 0.0223675, 0.0225259, 0.0226596", \
            "0.0230007, 0.0234558, 0.0236321, 0.0237706", \
            "0.0275046, 0.0279149, 0.0280549, 0.0281848" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0172697, 0.0172331, 0.0171858, 0.017161", \
            "0.0168958, 0.0169147, 0.0169157, 0.0168249", \
            "0.0173066, 0.0174491, 0.0175874, 0.0175097", \
            "0.0199464, 0.0200149, 0.0200832, 0.0200284" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0220765, 0.0223639, 0.0224816, 0.0226779", \
            "0.0219724, 0.0223675, 0.0225259, 0.0226596", \
            "0.0230007, 0.0234558, 0.0236321, 0.0237706", \
            "0.0386277, 0.0389326, 0.0389593, 0.0388638" \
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
            "0.0163467, 0.0163503, 0.0163914, 0.0164746", \
            "0.0161042, 0.0161481, 0.0162089, 0.0162465", \
            "0.0162879, 0.0164546, 0.0165878, 0.0166361", \
            "0.0180786, 0.0181355, 0.018282, 0.0183508" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0170167, 0.0173029, 0.0172898, 0.0172998", \
            "0.0173201, 0.0176938, 0.0177552, 0.0177654", \
            "0.0230994, 0.0234346, 0.0234894, 0.0235039", \
            "0.0460696, 0.0463371, 0.0464302, 0.0464727" \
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
            "0.00968252, 0.00974192, 0.00984059, 0.00988288", \
            "0.00957639, 0.00966488, 0.00979007, 0.00984436", \
            "0.0107286, 0.0106405, 0.0107389, 0.0108184", \
            "0.0163125, 0.0158723, 0.0159166, 0.0160093" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0157151, 0.0158064, 0.0157473, 0.0157888", \
            "0.0171811, 0.0176562, 0.0176721, 0.017669", \
            "0.0230396, 0.0234135, 0.0235141, 0.0235356", \
            "0.0431798, 0.0432584, 0.0433915, 0.0434538" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0163467, 0.0163503, 0.0163914, 0.0164746", \
            "0.0161042, 0.0161481, 0.0162089, 0.0162465", \
            "0.0162879, 0.0164546, 0.0165878, 0.0166361", \
            "0.0180786, 0.0181355, 0.018282, 0.0183508" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0170167, 0.0173029, 0.0172898, 0.0172998", \
            "0.0173201, 0.0176938, 0.0177552, 0.0177654", \
            "0.0230994, 0.0234346, 0.0235141, 0.0235356", \
            "0.0460696, 0.0463371, 0.0464302, 0.0464727" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00421478;
      rise_capacitance : 0.00421294;
      fall_capacitance : 0.00421661;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0089309;
      rise_capacitance : 0.00617058;
      fall_capacitance : 0.0116912;
    }
  }
  cell (leap_xor2_1) {
    area : 18.144;
    cell_leakage_power : 149.316;
    leakage_power () {
      value : 153.174;
      when : "!A&!B";
    }
    leakage_power () {
      value : 133.488;
      when : "!A&B";
    }
    leakage_power () {
      value : 133.488;
      when : "A&!B";
    }
    leakage_power () {
      value : 177.113;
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
            "0.367427, 0.531143, 0.790413, 1.52532", \
            "0.430173, 0.59394, 0.856869, 1.59181", \
            "0.72554, 0.890309, 1.15359, 1.88876", \
            "1.91228, 2.08144, 2.3441, 3.07944" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0595353, 0.233096, 0.613118, 1.67798", \
            "0.0595423, 0.233092, 0.613191, 1.67801", \
            "0.0597157, 0.232954, 0.613086, 1.67799", \
            "0.0742609, 0.233695, 0.613192, 1.678" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.213216, 0.355805, 0.58538, 1.22473", \
            "0.280276, 0.424136, 0.654768, 1.29406", \
            "0.405633, 0.549011, 0.779542, 1.41892", \
            "0.652162, 0.795199, 1.02571, 1.66517" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0316672, 0.196363, 0.507649, 1.37833", \
            "0.0316667, 0.196271, 0.507651, 1.37833", \
            "0.0317072, 0.196191, 0.507722, 1.37834", \
            "0.0319255, 0.196293, 0.507534, 1.37807" \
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
            "0.385583, 0.544858, 0.805756, 1.54169", \
            "0.452785, 0.61451, 0.876917, 1.61283", \
            "0.595788, 0.761941, 1.02584, 1.76158", \
            "0.858536, 1.02516, 1.2889, 2.02466" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.059103, 0.23301, 0.613194, 1.67801", \
            "0.0591109, 0.233032, 0.613194, 1.678", \
            "0.0610344, 0.232976, 0.613197, 1.67801", \
            "0.0615504, 0.233106, 0.613429, 1.6783" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.231582, 0.373129, 0.603724, 1.24378", \
            "0.29791, 0.442192, 0.673275, 1.31338", \
            "0.511622, 0.654969, 0.885399, 1.52545", \
            "1.21933, 1.36237, 1.59268, 2.23268" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0334047, 0.196684, 0.507646, 1.37847", \
            "0.0334041, 0.196533, 0.50768, 1.37847", \
            "0.0337863, 0.196827, 0.507641, 1.37846", \
            "0.034377, 0.196748, 0.507884, 1.37858" \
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
            "0.385583, 0.544858, 0.805756, 1.54169", \
            "0.452785, 0.61451, 0.876917, 1.61283", \
            "0.72554, 0.890309, 1.15359, 1.88876", \
            "1.91228, 2.08144, 2.3441, 3.07944" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0595353, 0.233096, 0.613194, 1.67801", \
            "0.0595423, 0.233092, 0.613194, 1.67801", \
            "0.0610344, 0.232976, 0.613197, 1.67801", \
            "0.0742609, 0.233695, 0.613429, 1.6783" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.231582, 0.373129, 0.603724, 1.24378", \
            "0.29791, 0.442192, 0.673275, 1.31338", \
            "0.511622, 0.654969, 0.885399, 1.52545", \
            "1.21933, 1.36237, 1.59268, 2.23268" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0334047, 0.196684, 0.507649, 1.37847", \
            "0.0334041, 0.196533, 0.50768, 1.37847", \
            "0.0337863, 0.196827, 0.507722, 1.37846", \
            "0.034377, 0.196748, 0.507884, 1.37858" \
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
            "0.282296, 0.442836, 0.703849, 1.43927", \
            "0.292809, 0.45767, 0.721141, 1.4566", \
            "0.310985, 0.477637, 0.741068, 1.4766", \
            "0.232932, 0.405848, 0.668478, 1.4038" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0590545, 0.232909, 0.613182, 1.67801", \
            "0.0589745, 0.232984, 0.613149, 1.67798", \
            "0.0643303, 0.233091, 0.613179, 1.67801", \
            "0.0798556, 0.234523, 0.613234, 1.67789" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.157766, 0.299654, 0.529685, 1.16935", \
            "0.235337, 0.377082, 0.607101, 1.24678", \
            "0.464662, 0.611208, 0.841731, 1.48142", \
            "1.14543, 1.30674, 1.53818, 2.17885" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0316653, 0.196131, 0.507653, 1.3783", \
            "0.0316713, 0.196161, 0.507714, 1.37833", \
            "0.0376333, 0.1975, 0.507728, 1.37834", \
            "0.0549025, 0.206548, 0.512236, 1.38078" \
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
            "0.372242, 0.532894, 0.794082, 1.5295", \
            "0.437629, 0.601011, 0.864007, 1.59941", \
            "0.571244, 0.737032, 1.00078, 1.73623", \
            "0.83234, 0.998046, 1.26158, 1.9971" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0595324, 0.233091, 0.613105, 1.67799", \
            "0.0595383, 0.232921, 0.613097, 1.67799", \
            "0.0603318, 0.233114, 0.613172, 1.67801", \
            "0.0601333, 0.233125, 0.613133, 1.67796" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.258665, 0.398882, 0.62816, 1.26788", \
            "0.33274, 0.476518, 0.707168, 1.34687", \
            "0.586272, 0.729696, 0.960119, 1.59985", \
            "1.48542, 1.62902, 1.85929, 2.49908" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0334101, 0.196451, 0.507586, 1.37846", \
            "0.0333999, 0.196507, 0.50773, 1.37847", \
            "0.0335645, 0.196585, 0.507706, 1.37847", \
            "0.0351376, 0.196803, 0.507646, 1.37847" \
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
            "0.372242, 0.532894, 0.794082, 1.5295", \
            "0.437629, 0.601011, 0.864007, 1.59941", \
            "0.571244, 0.737032, 1.00078, 1.73623", \
            "0.83234, 0.998046, 1.26158, 1.9971" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0595324, 0.233091, 0.613182, 1.67801", \
            "0.0595383, 0.232984, 0.613149, 1.67799", \
            "0.0643303, 0.233114, 0.613179, 1.67801", \
            "0.0798556, 0.234523, 0.613234, 1.67796" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.258665, 0.398882, 0.62816, 1.26788", \
            "0.33274, 0.476518, 0.707168, 1.34687", \
            "0.586272, 0.729696, 0.960119, 1.59985", \
            "1.48542, 1.62902, 1.85929, 2.49908" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0334101, 0.196451, 0.507653, 1.37846", \
            "0.0333999, 0.196507, 0.50773, 1.37847", \
            "0.0376333, 0.1975, 0.507728, 1.37847", \
            "0.0549025, 0.206548, 0.512236, 1.38078" \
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
            "0.0146342, 0.0150611, 0.0149335, 0.0148596", \
            "0.0148552, 0.0149423, 0.0149622, 0.0148943", \
            "0.0165907, 0.0166314, 0.0167115, 0.0167", \
            "0.0254008, 0.0250846, 0.0251475, 0.025214" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0194615, 0.0198025, 0.0196415, 0.0196257", \
            "0.0193541, 0.0197432, 0.0196555, 0.0195588", \
            "0.0204294, 0.0208584, 0.0208057, 0.0207906", \
            "0.0248009, 0.0251804, 0.0251839, 0.0251547" \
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
            "0.012245, 0.0121836, 0.0121879, 0.0123996", \
            "0.0120922, 0.0122009, 0.0123306, 0.0124667", \
            "0.012528, 0.0126451, 0.0127887, 0.01289", \
            "0.0147957, 0.014838, 0.0149523, 0.015002" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0129692, 0.0133133, 0.0133738, 0.0134531", \
            "0.0141889, 0.0146609, 0.0148096, 0.0149024", \
            "0.0215808, 0.0219649, 0.0220498, 0.0221295", \
            "0.0474871, 0.0477696, 0.0478339, 0.047881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0146342, 0.0150611, 0.0149335, 0.0148596", \
            "0.0148552, 0.0149423, 0.0149622, 0.0148943", \
            "0.0165907, 0.0166314, 0.0167115, 0.0167", \
            "0.0254008, 0.0250846, 0.0251475, 0.025214" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0194615, 0.0198025, 0.0196415, 0.0196257", \
            "0.0193541, 0.0197432, 0.0196555, 0.0195588", \
            "0.0215808, 0.0219649, 0.0220498, 0.0221295", \
            "0.0474871, 0.0477696, 0.0478339, 0.047881" \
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
            "0.00599703, 0.0061031, 0.00618791, 0.00621838", \
            "0.00580099, 0.00587356, 0.00600901, 0.00605268", \
            "0.00690121, 0.0068233, 0.00693752, 0.00700399", \
            "0.0118174, 0.011488, 0.0115419, 0.0116288" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0174562, 0.0175812, 0.0174569, 0.0175028", \
            "0.0188029, 0.0191495, 0.0191157, 0.0191095", \
            "0.0244557, 0.024834, 0.0248961, 0.0249036", \
            "0.0435874, 0.0437759, 0.0438801, 0.043919" \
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
            "0.0160817, 0.0160834, 0.0161419, 0.0162228", \
            "0.0158683, 0.0158406, 0.0158898, 0.0159239", \
            "0.0160526, 0.0161814, 0.0163467, 0.0163868", \
            "0.0177766, 0.017839, 0.0179463, 0.0179996" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0134121, 0.0137345, 0.0137051, 0.0137069", \
            "0.0138586, 0.0142513, 0.0142905, 0.0142928", \
            "0.0196568, 0.0199674, 0.0199733, 0.0199749", \
            "0.0417687, 0.0420501, 0.0421086, 0.0421302" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0160817, 0.0160834, 0.0161419, 0.0162228", \
            "0.0158683, 0.0158406, 0.0158898, 0.0159239", \
            "0.0160526, 0.0161814, 0.0163467, 0.0163868", \
            "0.0177766, 0.017839, 0.0179463, 0.0179996" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0174562, 0.0175812, 0.0174569, 0.0175028", \
            "0.0188029, 0.0191495, 0.0191157, 0.0191095", \
            "0.0244557, 0.024834, 0.0248961, 0.0249036", \
            "0.0435874, 0.0437759, 0.0438801, 0.043919" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00495446;
      rise_capacitance : 0.00495675;
      fall_capacitance : 0.00495218;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00858572;
      rise_capacitance : 0.00608721;
      fall_capacitance : 0.0110842;
    }
  }
}
