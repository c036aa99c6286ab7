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
            "0.370609, 0.507918, 0.717507, 1.30777", \
            "0.437982, 0.576543, 0.787035, 1.37729", \
            "0.582044, 0.724596, 0.936465, 1.52673", \
            "0.853357, 0.996369, 1.20789, 1.79811" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0562026, 0.189898, 0.493467, 1.34963", \
            "0.0562025, 0.189855, 0.493505, 1.34964", \
            "0.0580274, 0.18999, 0.493507, 1.34964", \
            "0.0583432, 0.190174, 0.493531, 1.34956" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.165155, 0.289963, 0.480501, 1.00813", \
            "0.224967, 0.352509, 0.543499, 1.07114", \
            "0.359552, 0.486877, 0.677808, 1.20547", \
            "0.777292, 0.904424, 1.09516, 1.62281" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0324612, 0.166388, 0.420082, 1.13577", \
            "0.0324656, 0.166373, 0.419996, 1.13575", \
            "0.0328481, 0.166088, 0.419985, 1.13573", \
            "0.0336877, 0.166682, 0.420003, 1.13545" \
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
            "0.324017, 0.459049, 0.666853, 1.25712", \
            "0.402875, 0.543068, 0.754189, 1.34451", \
            "0.695942, 0.83696, 1.04823, 1.63857", \
            "1.85045, 1.99928, 2.20934, 2.7993" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.056094, 0.189924, 0.49351, 1.34965", \
            "0.0560875, 0.189881, 0.493394, 1.3496", \
            "0.0562361, 0.189933, 0.493496, 1.34964", \
            "0.07569, 0.192063, 0.493633, 1.34965" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.336985, 0.46481, 0.655281, 1.18295", \
            "0.403685, 0.531985, 0.722881, 1.25056", \
            "0.533711, 0.662846, 0.854026, 1.3817", \
            "0.806602, 0.935722, 1.12687, 1.65464" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0346494, 0.166963, 0.420048, 1.13572", \
            "0.0346466, 0.167036, 0.420119, 1.13575", \
            "0.0346043, 0.167201, 0.420069, 1.13573", \
            "0.0348182, 0.167044, 0.420232, 1.1358" \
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
            "0.370609, 0.507918, 0.717507, 1.30777", \
            "0.437982, 0.576543, 0.787035, 1.37729", \
            "0.695942, 0.83696, 1.04823, 1.63857", \
            "1.85045, 1.99928, 2.20934, 2.7993" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0562026, 0.189924, 0.49351, 1.34965", \
            "0.0562025, 0.189881, 0.493505, 1.34964", \
            "0.0580274, 0.18999, 0.493507, 1.34964", \
            "0.07569, 0.192063, 0.493633, 1.34965" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.336985, 0.46481, 0.655281, 1.18295", \
            "0.403685, 0.531985, 0.722881, 1.25056", \
            "0.533711, 0.662846, 0.854026, 1.3817", \
            "0.806602, 0.935722, 1.12687, 1.65464" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0346494, 0.166963, 0.420082, 1.13577", \
            "0.0346466, 0.167036, 0.420119, 1.13575", \
            "0.0346043, 0.167201, 0.420069, 1.13573", \
            "0.0348182, 0.167044, 0.420232, 1.1358" \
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
            "0.329605, 0.465775, 0.67482, 1.26506", \
            "0.397726, 0.536711, 0.747433, 1.33768", \
            "0.540423, 0.682724, 0.894295, 1.48456", \
            "0.813787, 0.955595, 1.16713, 1.75741" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0561551, 0.189775, 0.493516, 1.34965", \
            "0.0561594, 0.189865, 0.493499, 1.34964", \
            "0.0571626, 0.189969, 0.493523, 1.34965", \
            "0.056745, 0.189971, 0.493521, 1.34957" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.296685, 0.42181, 0.611483, 1.13917", \
            "0.367169, 0.495717, 0.686701, 1.21437", \
            "0.620333, 0.74868, 0.939518, 1.46724", \
            "1.5391, 1.66801, 1.85881, 2.38661" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0346466, 0.167168, 0.420153, 1.13576", \
            "0.034647, 0.166881, 0.420067, 1.13571", \
            "0.0347003, 0.167107, 0.42015, 1.13574", \
            "0.036294, 0.167613, 0.420132, 1.13576" \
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
            "0.289061, 0.42862, 0.638844, 1.2291", \
            "0.274307, 0.415503, 0.626955, 1.21725", \
            "0.265923, 0.410032, 0.621167, 1.21146", \
            "0.135294, 0.287507, 0.497549, 1.08744" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.056084, 0.189917, 0.493488, 1.34964", \
            "0.056122, 0.189921, 0.493509, 1.34964", \
            "0.0624822, 0.190571, 0.493433, 1.34961", \
            "0.0782841, 0.192893, 0.493666, 1.34947" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.164185, 0.289085, 0.479379, 1.00701", \
            "0.245033, 0.371604, 0.562164, 1.0898", \
            "0.480625, 0.611664, 0.80261, 1.33032", \
            "1.18599, 1.3361, 1.52912, 2.05843" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0324639, 0.166369, 0.420077, 1.13576", \
            "0.0324589, 0.166421, 0.420025, 1.13575", \
            "0.038283, 0.167769, 0.420238, 1.13576", \
            "0.0569329, 0.181157, 0.426601, 1.13932" \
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
            "0.329605, 0.465775, 0.67482, 1.26506", \
            "0.397726, 0.536711, 0.747433, 1.33768", \
            "0.540423, 0.682724, 0.894295, 1.48456", \
            "0.813787, 0.955595, 1.16713, 1.75741" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0561551, 0.189917, 0.493516, 1.34965", \
            "0.0561594, 0.189921, 0.493509, 1.34964", \
            "0.0624822, 0.190571, 0.493523, 1.34965", \
            "0.0782841, 0.192893, 0.493666, 1.34957" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.296685, 0.42181, 0.611483, 1.13917", \
            "0.367169, 0.495717, 0.686701, 1.21437", \
            "0.620333, 0.74868, 0.939518, 1.46724", \
            "1.5391, 1.66801, 1.85881, 2.38661" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0346466, 0.167168, 0.420153, 1.13576", \
            "0.034647, 0.166881, 0.420067, 1.13575", \
            "0.038283, 0.167769, 0.420238, 1.13576", \
            "0.0569329, 0.181157, 0.426601, 1.13932" \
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
            "0.017464, 0.0173534, 0.0173922, 0.0175342", \
            "0.0170908, 0.0170357, 0.0171389, 0.0172209", \
            "0.0174966, 0.0175272, 0.0176966, 0.0177869", \
            "0.0201132, 0.0200743, 0.0202308, 0.020326" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141575, 0.0144092, 0.0144345, 0.0144651", \
            "0.0149417, 0.0156049, 0.0157664, 0.0158011", \
            "0.0200002, 0.020479, 0.0205863, 0.0206374", \
            "0.0392732, 0.0396424, 0.0397599, 0.0398349" \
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
            "0.00970273, 0.00980804, 0.00991739, 0.00999928", \
            "0.00953054, 0.00960284, 0.00977087, 0.00985756", \
            "0.0101019, 0.010105, 0.0102337, 0.0103396", \
            "0.0161987, 0.0156366, 0.0156574, 0.0157657" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.022843, 0.0231697, 0.0232478, 0.0233654", \
            "0.0227149, 0.0231371, 0.0232548, 0.0233143", \
            "0.0237493, 0.024235, 0.024377, 0.0244373", \
            "0.0282395, 0.0286838, 0.0288164, 0.0288814" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.017464, 0.0173534, 0.0173922, 0.0175342", \
            "0.0170908, 0.0170357, 0.0171389, 0.0172209", \
            "0.0174966, 0.0175272, 0.0176966, 0.0177869", \
            "0.0201132, 0.0200743, 0.0202308, 0.020326" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.022843, 0.0231697, 0.0232478, 0.0233654", \
            "0.0227149, 0.0231371, 0.0232548, 0.0233143", \
            "0.0237493, 0.024235, 0.024377, 0.0244373", \
            "0.0392732, 0.0396424, 0.0397599, 0.0398349" \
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
            "0.0166317, 0.0165491, 0.0166554, 0.0167818", \
            "0.0164279, 0.0163925, 0.0165125, 0.0165921", \
            "0.0166256, 0.0167178, 0.0169322, 0.0170225", \
            "0.0184122, 0.0183928, 0.0185448, 0.0186496" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0171991, 0.0175541, 0.0176133, 0.017671", \
            "0.0175652, 0.0180041, 0.0181359, 0.0181944", \
            "0.0233634, 0.0237597, 0.0238744, 0.0239405", \
            "0.0463331, 0.0466481, 0.0467831, 0.0468716" \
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
            "0.00955787, 0.00956588, 0.00971099, 0.00979408", \
            "0.00946183, 0.009476, 0.00966167, 0.00975676", \
            "0.0106459, 0.0104932, 0.0106153, 0.0107308", \
            "0.0161604, 0.0156425, 0.015697, 0.0158089" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0167274, 0.016868, 0.0168749, 0.0169529", \
            "0.0180835, 0.0186588, 0.0187473, 0.0187836", \
            "0.0240022, 0.0244105, 0.0245715, 0.0246442", \
            "0.0443255, 0.0443719, 0.0445396, 0.0446502" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0166317, 0.0165491, 0.0166554, 0.0167818", \
            "0.0164279, 0.0163925, 0.0165125, 0.0165921", \
            "0.0166256, 0.0167178, 0.0169322, 0.0170225", \
            "0.0184122, 0.0183928, 0.0185448, 0.0186496" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0171991, 0.0175541, 0.0176133, 0.017671", \
            "0.0180835, 0.0186588, 0.0187473, 0.0187836", \
            "0.0240022, 0.0244105, 0.0245715, 0.0246442", \
            "0.0463331, 0.0466481, 0.0467831, 0.0468716" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00406094;
      rise_capacitance : 0.00405884;
      fall_capacitance : 0.00406304;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00911537;
      rise_capacitance : 0.00622719;
      fall_capacitance : 0.0120035;
    }
  }
  cell (leap_xor2_1) {
    area : 19.9584;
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
            "0.391913, 0.558704, 0.817818, 1.55333", \
            "0.455485, 0.623541, 0.886681, 1.62219", \
            "0.747191, 0.916204, 1.17945, 1.91503", \
            "1.94326, 2.1157, 2.3782, 3.11368" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0648289, 0.232814, 0.61238, 1.6772", \
            "0.0648285, 0.232907, 0.612317, 1.67719", \
            "0.0649251, 0.233031, 0.612383, 1.6772", \
            "0.0789986, 0.233693, 0.612451, 1.6772" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.22354, 0.370099, 0.600636, 1.24046", \
            "0.29123, 0.439043, 0.670422, 1.31025", \
            "0.421268, 0.568578, 0.799721, 1.43958", \
            "0.678747, 0.825568, 1.05655, 1.69643" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0330773, 0.197282, 0.508193, 1.37884", \
            "0.0330792, 0.197287, 0.50819, 1.37884", \
            "0.0330975, 0.197082, 0.508216, 1.37884", \
            "0.0333444, 0.197371, 0.508143, 1.37881" \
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
            "0.409126, 0.57293, 0.83393, 1.56942", \
            "0.476226, 0.642667, 0.90511, 1.64061", \
            "0.619558, 0.789384, 1.05314, 1.78865", \
            "0.887392, 1.05796, 1.32145, 2.05702" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0643545, 0.232696, 0.612328, 1.67718", \
            "0.0643478, 0.232955, 0.612313, 1.67718", \
            "0.0656845, 0.232968, 0.612337, 1.67718", \
            "0.0667303, 0.232865, 0.612351, 1.67717" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.237705, 0.383035, 0.613608, 1.25351", \
            "0.304283, 0.452373, 0.683546, 1.32345", \
            "0.518863, 0.66614, 0.896802, 1.53674", \
            "1.23061, 1.37769, 1.60833, 2.24836" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0349464, 0.197573, 0.50823, 1.37884", \
            "0.034953, 0.197776, 0.508217, 1.37884", \
            "0.0353825, 0.197789, 0.508242, 1.37885", \
            "0.0359018, 0.19788, 0.508157, 1.37886" \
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
            "0.409126, 0.57293, 0.83393, 1.56942", \
            "0.476226, 0.642667, 0.90511, 1.64061", \
            "0.747191, 0.916204, 1.17945, 1.91503", \
            "1.94326, 2.1157, 2.3782, 3.11368" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0648289, 0.232814, 0.61238, 1.6772", \
            "0.0648285, 0.232955, 0.612317, 1.67719", \
            "0.0656845, 0.233031, 0.612383, 1.6772", \
            "0.0789986, 0.233693, 0.612451, 1.6772" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.237705, 0.383035, 0.613608, 1.25351", \
            "0.304283, 0.452373, 0.683546, 1.32345", \
            "0.518863, 0.66614, 0.896802, 1.53674", \
            "1.23061, 1.37769, 1.60833, 2.24836" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0349464, 0.197573, 0.50823, 1.37884", \
            "0.034953, 0.197776, 0.508217, 1.37884", \
            "0.0353825, 0.197789, 0.508242, 1.37885", \
            "0.0359018, 0.19788, 0.508157, 1.37886" \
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
            "0.314202, 0.480346, 0.74197, 1.47746", \
            "0.321046, 0.489927, 0.753257, 1.48882", \
            "0.336629, 0.50719, 0.770534, 1.50611", \
            "0.262913, 0.438792, 0.701117, 1.43655" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0643393, 0.232958, 0.612394, 1.6772", \
            "0.0642864, 0.232833, 0.612411, 1.6772", \
            "0.0692679, 0.233142, 0.61239, 1.67717", \
            "0.0845269, 0.234543, 0.612581, 1.67727" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.166577, 0.312156, 0.542599, 1.18243", \
            "0.243814, 0.389556, 0.619996, 1.25984", \
            "0.475814, 0.626107, 0.85706, 1.49695", \
            "1.1673, 1.33463, 1.56689, 2.20826" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0330714, 0.197191, 0.508146, 1.37884", \
            "0.0330785, 0.19728, 0.50814, 1.37881", \
            "0.0391447, 0.19841, 0.508263, 1.37884", \
            "0.0580964, 0.209404, 0.513864, 1.38191" \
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
            "0.397476, 0.562707, 0.823985, 1.55951", \
            "0.462588, 0.630383, 0.893312, 1.62884", \
            "0.59456, 0.764431, 1.02809, 1.76361", \
            "0.857741, 1.02761, 1.29103, 2.02653" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0648261, 0.232987, 0.612412, 1.6772", \
            "0.0648295, 0.23301, 0.612411, 1.6772", \
            "0.0653875, 0.232969, 0.612412, 1.67719", \
            "0.0655482, 0.232899, 0.61215, 1.67706" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.269403, 0.41384, 0.6436, 1.28352", \
            "0.34302, 0.490886, 0.721985, 1.36189", \
            "0.595679, 0.743055, 0.973955, 1.6139", \
            "1.49765, 1.64525, 1.87587, 2.51578" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0349547, 0.197545, 0.508181, 1.37886", \
            "0.0349528, 0.197675, 0.508197, 1.37883", \
            "0.0350705, 0.197744, 0.508228, 1.37884", \
            "0.0366429, 0.197824, 0.507927, 1.37876" \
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
            "0.397476, 0.562707, 0.823985, 1.55951", \
            "0.462588, 0.630383, 0.893312, 1.62884", \
            "0.59456, 0.764431, 1.02809, 1.76361", \
            "0.857741, 1.02761, 1.29103, 2.02653" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0648261, 0.232987, 0.612412, 1.6772", \
            "0.0648295, 0.23301, 0.612411, 1.6772", \
            "0.0692679, 0.233142, 0.612412, 1.67719", \
            "0.0845269, 0.234543, 0.612581, 1.67727" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.269403, 0.41384, 0.6436, 1.28352", \
            "0.34302, 0.490886, 0.721985, 1.36189", \
            "0.595679, 0.743055, 0.973955, 1.6139", \
            "1.49765, 1.64525, 1.87587, 2.51578" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0349547, 0.197545, 0.508181, 1.37886", \
            "0.0349528, 0.197675, 0.508197, 1.37883", \
            "0.0391447, 0.19841, 0.508263, 1.37884", \
            "0.0580964, 0.209404, 0.513864, 1.38191" \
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
            "0.0152428, 0.0155308, 0.0155203, 0.0155928", \
            "0.0157501, 0.0158302, 0.0159414, 0.0160151", \
            "0.0175932, 0.0176264, 0.0177675, 0.0178592", \
            "0.026577, 0.02621, 0.0262899, 0.026408" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0197462, 0.0203154, 0.0203127, 0.0203971", \
            "0.0197005, 0.0202842, 0.0203316, 0.0203497", \
            "0.0208517, 0.0214581, 0.0215015, 0.0215796", \
            "0.0253653, 0.0258791, 0.0259331, 0.0259578" \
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
            "0.0124499, 0.0123093, 0.0123475, 0.0124896", \
            "0.0123115, 0.0123933, 0.0125526, 0.0126239", \
            "0.012717, 0.0127584, 0.0129351, 0.013016", \
            "0.0148626, 0.0148745, 0.0150219, 0.0151076" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141964, 0.0145744, 0.0145915, 0.0146211", \
            "0.0154862, 0.016048, 0.0161594, 0.0161904", \
            "0.0229715, 0.0234195, 0.0235087, 0.023549", \
            "0.0490482, 0.0494181, 0.0495144, 0.0495725" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0152428, 0.0155308, 0.0155203, 0.0155928", \
            "0.0157501, 0.0158302, 0.0159414, 0.0160151", \
            "0.0175932, 0.0176264, 0.0177675, 0.0178592", \
            "0.026577, 0.02621, 0.0262899, 0.026408" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0197462, 0.0203154, 0.0203127, 0.0203971", \
            "0.0197005, 0.0202842, 0.0203316, 0.0203497", \
            "0.0229715, 0.0234195, 0.0235087, 0.023549", \
            "0.0490482, 0.0494181, 0.0495144, 0.0495725" \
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
            "0.00641414, 0.00649874, 0.00662471, 0.00668998", \
            "0.00621346, 0.00626332, 0.00641461, 0.00649428", \
            "0.0072817, 0.00717586, 0.00732992, 0.00743599", \
            "0.0120948, 0.0117143, 0.0118059, 0.0119252" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0181542, 0.0183913, 0.0183282, 0.0184031", \
            "0.0194812, 0.0199995, 0.0200161, 0.0200328", \
            "0.0252858, 0.0257537, 0.0258687, 0.0259136", \
            "0.0448654, 0.0450735, 0.0452238, 0.0453041" \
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
            "0.0169072, 0.016839, 0.0169639, 0.0170928", \
            "0.0166797, 0.0166307, 0.0167358, 0.0168095", \
            "0.016831, 0.0169197, 0.0170895, 0.0171668", \
            "0.0185445, 0.018565, 0.0187167, 0.0188072" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141793, 0.0146548, 0.0146953, 0.0147262", \
            "0.0145828, 0.0151063, 0.0152042, 0.0152359", \
            "0.0202913, 0.0207222, 0.020789, 0.0208264", \
            "0.0424907, 0.0428628, 0.0429657, 0.0430241" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0169072, 0.016839, 0.0169639, 0.0170928", \
            "0.0166797, 0.0166307, 0.0167358, 0.0168095", \
            "0.016831, 0.0169197, 0.0170895, 0.0171668", \
            "0.0185445, 0.018565, 0.0187167, 0.0188072" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0181542, 0.0183913, 0.0183282, 0.0184031", \
            "0.0194812, 0.0199995, 0.0200161, 0.0200328", \
            "0.0252858, 0.0257537, 0.0258687, 0.0259136", \
            "0.0448654, 0.0450735, 0.0452238, 0.0453041" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00433339;
      rise_capacitance : 0.00433432;
      fall_capacitance : 0.00433245;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00907337;
      rise_capacitance : 0.00644112;
      fall_capacitance : 0.0117056;
    }
  }
}
