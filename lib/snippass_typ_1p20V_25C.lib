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
    area : 18.144;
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
            "0.350307, 0.482562, 0.691964, 1.28193", \
            "0.418209, 0.551824, 0.762236, 1.35221", \
            "0.560708, 0.698751, 0.910481, 1.50047", \
            "0.832996, 0.970944, 1.18248, 1.77252" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0532251, 0.189811, 0.494355, 1.35059", \
            "0.0532291, 0.189851, 0.494353, 1.35059", \
            "0.0551183, 0.190013, 0.494358, 1.35058", \
            "0.054931, 0.190126, 0.494338, 1.35051" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155896, 0.278159, 0.468307, 0.995707", \
            "0.217181, 0.341776, 0.532325, 1.05978", \
            "0.351876, 0.476322, 0.666741, 1.19413", \
            "0.767499, 0.891674, 1.08212, 1.60949" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0324446, 0.166756, 0.421059, 1.13687", \
            "0.0324452, 0.166712, 0.421156, 1.13689", \
            "0.032808, 0.166713, 0.421132, 1.1369", \
            "0.0336276, 0.167105, 0.421139, 1.13668" \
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
            "0.307732, 0.43758, 0.645512, 1.23603", \
            "0.387033, 0.522317, 0.733658, 1.32422", \
            "0.681387, 0.817552, 1.0289, 1.61949", \
            "1.82559, 1.96877, 2.17886, 2.76897" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0537705, 0.189908, 0.494328, 1.35058", \
            "0.0537754, 0.189947, 0.494221, 1.35054", \
            "0.0540158, 0.189837, 0.494337, 1.35058", \
            "0.0739836, 0.191834, 0.494337, 1.35054" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.325203, 0.449996, 0.64047, 1.16829", \
            "0.391873, 0.517264, 0.708167, 1.23598", \
            "0.520737, 0.646981, 0.838119, 1.36596", \
            "0.790567, 0.916794, 1.10785, 1.63576" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0345153, 0.167119, 0.421216, 1.13691", \
            "0.0345148, 0.167365, 0.421167, 1.13689", \
            "0.0344852, 0.167461, 0.421204, 1.13689", \
            "0.0346604, 0.167201, 0.42124, 1.13692" \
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
            "0.350307, 0.482562, 0.691964, 1.28193", \
            "0.418209, 0.551824, 0.762236, 1.35221", \
            "0.681387, 0.817552, 1.0289, 1.61949", \
            "1.82559, 1.96877, 2.17886, 2.76897" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0537705, 0.189908, 0.494355, 1.35059", \
            "0.0537754, 0.189947, 0.494353, 1.35059", \
            "0.0551183, 0.190013, 0.494358, 1.35058", \
            "0.0739836, 0.191834, 0.494338, 1.35054" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.325203, 0.449996, 0.64047, 1.16829", \
            "0.391873, 0.517264, 0.708167, 1.23598", \
            "0.520737, 0.646981, 0.838119, 1.36596", \
            "0.790567, 0.916794, 1.10785, 1.63576" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0345153, 0.167119, 0.421216, 1.13691", \
            "0.0345148, 0.167365, 0.421167, 1.13689", \
            "0.0344852, 0.167461, 0.421204, 1.1369", \
            "0.0346604, 0.167201, 0.42124, 1.13692" \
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
            "0.311133, 0.442401, 0.651484, 1.24171", \
            "0.379607, 0.513663, 0.72434, 1.31456", \
            "0.523308, 0.660159, 0.871402, 1.46165", \
            "0.798601, 0.935499, 1.14707, 1.73736" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0531229, 0.189898, 0.49435, 1.35059", \
            "0.053133, 0.189848, 0.494351, 1.35059", \
            "0.0540526, 0.189899, 0.494354, 1.35059", \
            "0.0538696, 0.189959, 0.494355, 1.35049" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.287285, 0.409416, 0.598824, 1.12641", \
            "0.357732, 0.483268, 0.674033, 1.20165", \
            "0.610985, 0.736313, 0.926963, 1.45461", \
            "1.52685, 1.65258, 1.84318, 2.37089" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0345144, 0.16742, 0.421172, 1.13689", \
            "0.0345099, 0.16734, 0.421237, 1.13692", \
            "0.0345848, 0.167136, 0.421225, 1.13692", \
            "0.0362179, 0.167868, 0.421294, 1.13692" \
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
            "0.271971, 0.406512, 0.616752, 1.20698", \
            "0.258421, 0.394795, 0.606268, 1.19656", \
            "0.24829, 0.387271, 0.598509, 1.18881", \
            "0.114484, 0.260602, 0.470733, 1.06065" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0537637, 0.189904, 0.49434, 1.35058", \
            "0.0538312, 0.189834, 0.49434, 1.35058", \
            "0.0607471, 0.190486, 0.494305, 1.35056", \
            "0.0765981, 0.192512, 0.494572, 1.35044" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.156658, 0.279007, 0.469074, 0.996587", \
            "0.238015, 0.361808, 0.552136, 1.0797", \
            "0.471523, 0.599906, 0.790659, 1.31823", \
            "1.1702, 1.31526, 1.50755, 2.03632" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0324487, 0.166682, 0.421072, 1.13687", \
            "0.0324412, 0.166502, 0.421154, 1.13689", \
            "0.0387157, 0.168188, 0.421276, 1.13688", \
            "0.0573214, 0.180538, 0.427248, 1.14022" \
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
            "0.311133, 0.442401, 0.651484, 1.24171", \
            "0.379607, 0.513663, 0.72434, 1.31456", \
            "0.523308, 0.660159, 0.871402, 1.46165", \
            "0.798601, 0.935499, 1.14707, 1.73736" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0537637, 0.189904, 0.49435, 1.35059", \
            "0.0538312, 0.189848, 0.494351, 1.35059", \
            "0.0607471, 0.190486, 0.494354, 1.35059", \
            "0.0765981, 0.192512, 0.494572, 1.35049" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.287285, 0.409416, 0.598824, 1.12641", \
            "0.357732, 0.483268, 0.674033, 1.20165", \
            "0.610985, 0.736313, 0.926963, 1.45461", \
            "1.52685, 1.65258, 1.84318, 2.37089" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0345144, 0.16742, 0.421172, 1.13689", \
            "0.0345099, 0.16734, 0.421237, 1.13692", \
            "0.0387157, 0.168188, 0.421276, 1.13692", \
            "0.0573214, 0.180538, 0.427248, 1.14022" \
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
            "0.0167428, 0.0167619, 0.0167898, 0.0168478", \
            "0.0164429, 0.0164844, 0.0165569, 0.0165537", \
            "0.0168431, 0.0169988, 0.0171962, 0.0172037", \
            "0.0194752, 0.0195471, 0.0196548, 0.0196732" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0134496, 0.0136716, 0.0136147, 0.0135994", \
            "0.0144486, 0.0150283, 0.0150902, 0.0150737", \
            "0.0195874, 0.0200275, 0.0200372, 0.0200111", \
            "0.038834, 0.0392072, 0.0392815, 0.0392651" \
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
            "0.0094052, 0.00956516, 0.00973739, 0.00987088", \
            "0.00921571, 0.00935708, 0.00955247, 0.00969196", \
            "0.0098111, 0.00987163, 0.0100585, 0.0102172", \
            "0.0158642, 0.0153746, 0.0154102, 0.0155269" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0220893, 0.0224519, 0.0225642, 0.0227236", \
            "0.0220037, 0.0224608, 0.0226113, 0.0227137", \
            "0.0230531, 0.0235798, 0.0237568, 0.023867", \
            "0.0275104, 0.0279832, 0.0281318, 0.0282405" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0167428, 0.0167619, 0.0167898, 0.0168478", \
            "0.0164429, 0.0164844, 0.0165569, 0.0165537", \
            "0.0168431, 0.0169988, 0.0171962, 0.0172037", \
            "0.0194752, 0.0195471, 0.0196548, 0.0196732" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0220893, 0.0224519, 0.0225642, 0.0227236", \
            "0.0220037, 0.0224608, 0.0226113, 0.0227137", \
            "0.0230531, 0.0235798, 0.0237568, 0.023867", \
            "0.038834, 0.0392072, 0.0392815, 0.0392651" \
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
            "0.0159767, 0.0159671, 0.0160518, 0.0161614", \
            "0.0157612, 0.0158186, 0.0159125, 0.0159741", \
            "0.0159701, 0.0160812, 0.016187, 0.0162557", \
            "0.0177895, 0.017848, 0.0179976, 0.018088" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.016794, 0.0171604, 0.0171903, 0.017227", \
            "0.0171528, 0.0176051, 0.0177084, 0.0177452", \
            "0.0229638, 0.0233661, 0.0234572, 0.023501", \
            "0.0458431, 0.0461722, 0.0462919, 0.0463609" \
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
            "0.00926126, 0.0093434, 0.00947459, 0.00953968", \
            "0.00918254, 0.00928808, 0.00943607, 0.00951796", \
            "0.010373, 0.0102844, 0.0104065, 0.0105112", \
            "0.0159638, 0.0155135, 0.0155734, 0.0156865" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0161049, 0.0162721, 0.0162483, 0.016312", \
            "0.0175331, 0.0181023, 0.0181619, 0.0181808", \
            "0.0233806, 0.0238112, 0.0239508, 0.0240007", \
            "0.0435185, 0.0436165, 0.0437787, 0.0438722" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0159767, 0.0159671, 0.0160518, 0.0161614", \
            "0.0157612, 0.0158186, 0.0159125, 0.0159741", \
            "0.0159701, 0.0160812, 0.016187, 0.0162557", \
            "0.0177895, 0.017848, 0.0179976, 0.018088" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.016794, 0.0171604, 0.0171903, 0.017227", \
            "0.0175331, 0.0181023, 0.0181619, 0.0181808", \
            "0.0233806, 0.0238112, 0.0239508, 0.0240007", \
            "0.0458431, 0.0461722, 0.0462919, 0.0463609" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00392914;
      rise_capacitance : 0.00392841;
      fall_capacitance : 0.00392986;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00891205;
      rise_capacitance : 0.0061941;
      fall_capacitance : 0.01163;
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
            "0.358709, 0.52065, 0.779476, 1.51458", \
            "0.422173, 0.584969, 0.848068, 1.58317", \
            "0.717396, 0.881292, 1.14456, 1.87988", \
            "1.899, 2.06735, 2.33012, 3.06551" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0580417, 0.232732, 0.613131, 1.67798", \
            "0.0580481, 0.232659, 0.61308, 1.67797", \
            "0.0582538, 0.232853, 0.613149, 1.67797", \
            "0.0728966, 0.233435, 0.613047, 1.67796" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.207172, 0.349179, 0.579067, 1.21849", \
            "0.274245, 0.417637, 0.648467, 1.28785", \
            "0.397781, 0.540411, 0.771109, 1.41057", \
            "0.641494, 0.783792, 1.0143, 1.65386" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0311685, 0.195847, 0.507581, 1.37821", \
            "0.0311762, 0.196063, 0.507581, 1.37821", \
            "0.0312074, 0.195999, 0.507565, 1.37818", \
            "0.0314339, 0.195866, 0.507561, 1.37812" \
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
            "0.374457, 0.532209, 0.792741, 1.52841", \
            "0.441831, 0.603006, 0.865442, 1.60111", \
            "0.582684, 0.748137, 1.01197, 1.74749", \
            "0.840315, 1.00608, 1.26976, 2.00532" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0575781, 0.232844, 0.613066, 1.67795", \
            "0.0575774, 0.232549, 0.613027, 1.67796", \
            "0.0601197, 0.232898, 0.613079, 1.67795", \
            "0.0602254, 0.232934, 0.613275, 1.67817" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.230108, 0.370704, 0.601048, 1.24093", \
            "0.296364, 0.439751, 0.670617, 1.31051", \
            "0.510386, 0.652905, 0.883143, 1.52299", \
            "1.21773, 1.35991, 1.5901, 2.22991" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0328803, 0.196365, 0.507616, 1.37834", \
            "0.0328877, 0.196342, 0.507639, 1.37834", \
            "0.0332843, 0.196441, 0.507608, 1.37834", \
            "0.0338802, 0.19653, 0.507671, 1.37838" \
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
            "0.374457, 0.532209, 0.792741, 1.52841", \
            "0.441831, 0.603006, 0.865442, 1.60111", \
            "0.717396, 0.881292, 1.14456, 1.87988", \
            "1.899, 2.06735, 2.33012, 3.06551" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0580417, 0.232844, 0.613131, 1.67798", \
            "0.0580481, 0.232659, 0.61308, 1.67797", \
            "0.0601197, 0.232898, 0.613149, 1.67797", \
            "0.0728966, 0.233435, 0.613275, 1.67817" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.230108, 0.370704, 0.601048, 1.24093", \
            "0.296364, 0.439751, 0.670617, 1.31051", \
            "0.510386, 0.652905, 0.883143, 1.52299", \
            "1.21773, 1.35991, 1.5901, 2.22991" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0328803, 0.196365, 0.507616, 1.37834", \
            "0.0328877, 0.196342, 0.507639, 1.37834", \
            "0.0332843, 0.196441, 0.507608, 1.37834", \
            "0.0338802, 0.19653, 0.507671, 1.37838" \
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
            "0.27475, 0.434119, 0.695094, 1.43046", \
            "0.286476, 0.450375, 0.713858, 1.44931", \
            "0.303454, 0.469276, 0.732793, 1.46828", \
            "0.223444, 0.395487, 0.65815, 1.39352" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0575208, 0.232824, 0.613042, 1.67796", \
            "0.0574662, 0.23274, 0.613148, 1.67798", \
            "0.0630398, 0.233055, 0.613058, 1.67795", \
            "0.0782668, 0.234018, 0.613253, 1.67788" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155186, 0.296371, 0.526303, 1.16595", \
            "0.232742, 0.373665, 0.603612, 1.24326", \
            "0.461208, 0.606985, 0.837444, 1.47707", \
            "1.1399, 1.29987, 1.53112, 2.17161" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0311668, 0.195925, 0.507443, 1.3782", \
            "0.0311757, 0.196013, 0.507568, 1.37819", \
            "0.0371675, 0.197289, 0.507633, 1.37821", \
            "0.0540561, 0.205829, 0.511943, 1.38052" \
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
            "0.36441, 0.524017, 0.785171, 1.52058", \
            "0.430118, 0.59265, 0.855573, 1.59098", \
            "0.563536, 0.728382, 0.992139, 1.72754", \
            "0.82533, 0.990036, 1.25366, 1.98914" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0580376, 0.232615, 0.613146, 1.67798", \
            "0.058044, 0.232844, 0.613148, 1.67797", \
            "0.0587771, 0.232722, 0.613073, 1.67795", \
            "0.0586601, 0.232692, 0.613035, 1.67794" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.255244, 0.394614, 0.623807, 1.26349", \
            "0.329493, 0.472429, 0.703006, 1.34266", \
            "0.583289, 0.725872, 0.956236, 1.5959", \
            "1.48212, 1.62488, 1.8551, 2.49483" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0328825, 0.196297, 0.507606, 1.37834", \
            "0.0328829, 0.196362, 0.507636, 1.37831", \
            "0.0330538, 0.196352, 0.507659, 1.37834", \
            "0.034622, 0.196658, 0.507574, 1.37835" \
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
            "0.36441, 0.524017, 0.785171, 1.52058", \
            "0.430118, 0.59265, 0.855573, 1.59098", \
            "0.563536, 0.728382, 0.992139, 1.72754", \
            "0.82533, 0.990036, 1.25366, 1.98914" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0580376, 0.232824, 0.613146, 1.67798", \
            "0.058044, 0.232844, 0.613148, 1.67798", \
            "0.0630398, 0.233055, 0.613073, 1.67795", \
            "0.0782668, 0.234018, 0.613253, 1.67794" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.255244, 0.394614, 0.623807, 1.26349", \
            "0.329493, 0.472429, 0.703006, 1.34266", \
            "0.583289, 0.725872, 0.956236, 1.5959", \
            "1.48212, 1.62488, 1.8551, 2.49483" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0328825, 0.196297, 0.507606, 1.37834", \
            "0.0328829, 0.196362, 0.507636, 1.37831", \
            "0.0371675, 0.197289, 0.507659, 1.37834", \
            "0.0540561, 0.205829, 0.511943, 1.38052" \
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
            "0.0143028, 0.0146809, 0.0145699, 0.014532", \
            "0.0145945, 0.0147058, 0.0147402, 0.0147083", \
            "0.0163643, 0.0164207, 0.0164955, 0.0165056", \
            "0.0251634, 0.0248558, 0.0249255, 0.0249956" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0189279, 0.0192598, 0.0191865, 0.0191942", \
            "0.0188917, 0.0192966, 0.0192432, 0.0191751", \
            "0.0199894, 0.0203876, 0.0203657, 0.0203637", \
            "0.0244108, 0.0247656, 0.0247738, 0.0247529" \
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
            "0.0118215, 0.0117274, 0.0117007, 0.0118584", \
            "0.0116931, 0.0118154, 0.0119238, 0.0120071", \
            "0.012166, 0.0122817, 0.0124179, 0.0124796", \
            "0.0144672, 0.014521, 0.0146055, 0.0146336" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0128474, 0.0131398, 0.0131515, 0.0131927", \
            "0.0140906, 0.0145187, 0.0146168, 0.0146655", \
            "0.021505, 0.0218592, 0.0219126, 0.0219477", \
            "0.0473865, 0.0476504, 0.0476995, 0.0477204" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0143028, 0.0146809, 0.0145699, 0.014532", \
            "0.0145945, 0.0147058, 0.0147402, 0.0147083", \
            "0.0163643, 0.0164207, 0.0164955, 0.0165056", \
            "0.0251634, 0.0248558, 0.0249255, 0.0249956" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0189279, 0.0192598, 0.0191865, 0.0191942", \
            "0.0188917, 0.0192966, 0.0192432, 0.0191751", \
            "0.021505, 0.0218592, 0.0219126, 0.0219477", \
            "0.0473865, 0.0476504, 0.0476995, 0.0477204" \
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
            "0.00579927, 0.00590486, 0.00597071, 0.00599158", \
            "0.00563935, 0.00571888, 0.00584461, 0.00587748", \
            "0.00676262, 0.00669178, 0.00679472, 0.00685279", \
            "0.0117103, 0.0113924, 0.0114495, 0.0115328" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0171162, 0.0172132, 0.0170745, 0.0171135", \
            "0.0184762, 0.0187917, 0.0187467, 0.0187339", \
            "0.0241071, 0.0244685, 0.0245172, 0.0245136", \
            "0.0432154, 0.0434033, 0.0434973, 0.0435252" \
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
            "0.0158074, 0.0158095, 0.0158743, 0.0159456", \
            "0.0156115, 0.0155964, 0.015645, 0.0156695", \
            "0.0158038, 0.0159567, 0.0161235, 0.016154", \
            "0.0175366, 0.0176083, 0.0177207, 0.0177644" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0132254, 0.013516, 0.0134699, 0.013464", \
            "0.0137038, 0.0140725, 0.0140973, 0.0140918", \
            "0.0195287, 0.0198168, 0.0198076, 0.0197992", \
            "0.04163, 0.0418965, 0.0419442, 0.041956" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0158074, 0.0158095, 0.0158743, 0.0159456", \
            "0.0156115, 0.0155964, 0.015645, 0.0156695", \
            "0.0158038, 0.0159567, 0.0161235, 0.016154", \
            "0.0175366, 0.0176083, 0.0177207, 0.0177644" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0171162, 0.0172132, 0.0170745, 0.0171135", \
            "0.0184762, 0.0187917, 0.0187467, 0.0187339", \
            "0.0241071, 0.0244685, 0.0245172, 0.0245136", \
            "0.0432154, 0.0434033, 0.0434973, 0.0435252" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00477368;
      rise_capacitance : 0.00477587;
      fall_capacitance : 0.00477149;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00851508;
      rise_capacitance : 0.00605741;
      fall_capacitance : 0.0109727;
    }
  }
}
