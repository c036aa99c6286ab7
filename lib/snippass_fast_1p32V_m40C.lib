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
            "0.208841, 0.308021, 0.47083, 0.936959", \
            "0.280329, 0.384636, 0.55145, 1.01762", \
            "0.573735, 0.679519, 0.846769, 1.31305", \
            "1.59423, 1.70132, 1.86637, 2.33214" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0353541, 0.150382, 0.392565, 1.07403", \
            "0.0353659, 0.15013, 0.392505, 1.07397", \
            "0.036468, 0.150657, 0.392639, 1.07402", \
            "0.0516184, 0.151891, 0.392539, 1.07401" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.144814, 0.243896, 0.397321, 0.820852", \
            "0.201316, 0.299656, 0.452572, 0.876159", \
            "0.288776, 0.387478, 0.540368, 0.96394", \
            "0.476026, 0.574187, 0.727132, 1.15073" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0223099, 0.134223, 0.344847, 0.936172", \
            "0.022317, 0.134096, 0.344894, 0.936163", \
            "0.0223548, 0.134282, 0.344866, 0.936149", \
            "0.0226836, 0.134389, 0.344795, 0.936065" \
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
            "0.21835, 0.317568, 0.480988, 0.947157", \
            "0.278374, 0.385133, 0.552821, 1.019", \
            "0.368555, 0.474901, 0.64219, 1.10838", \
            "0.614454, 0.722242, 0.889128, 1.35522" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0350652, 0.150372, 0.392548, 1.07398", \
            "0.0350633, 0.150148, 0.392543, 1.07398", \
            "0.0359494, 0.150312, 0.392579, 1.07398", \
            "0.0410335, 0.150903, 0.392723, 1.07403" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155638, 0.252578, 0.405544, 0.829159", \
            "0.223582, 0.32195, 0.474687, 0.898338", \
            "0.414207, 0.512237, 0.664731, 1.0884", \
            "1.03682, 1.1339, 1.28604, 1.70971" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238566, 0.134562, 0.344877, 0.936224", \
            "0.0238723, 0.134742, 0.344921, 0.936206", \
            "0.0242985, 0.134719, 0.344959, 0.936213", \
            "0.0247873, 0.134701, 0.344849, 0.936083" \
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
            "0.21835, 0.317568, 0.480988, 0.947157", \
            "0.280329, 0.385133, 0.552821, 1.019", \
            "0.573735, 0.679519, 0.846769, 1.31305", \
            "1.59423, 1.70132, 1.86637, 2.33214" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0353541, 0.150382, 0.392565, 1.07403", \
            "0.0353659, 0.150148, 0.392543, 1.07398", \
            "0.036468, 0.150657, 0.392639, 1.07402", \
            "0.0516184, 0.151891, 0.392723, 1.07403" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.155638, 0.252578, 0.405544, 0.829159", \
            "0.223582, 0.32195, 0.474687, 0.898338", \
            "0.414207, 0.512237, 0.664731, 1.0884", \
            "1.03682, 1.1339, 1.28604, 1.70971" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238566, 0.134562, 0.344877, 0.936224", \
            "0.0238723, 0.134742, 0.344921, 0.936206", \
            "0.0242985, 0.134719, 0.344959, 0.936213", \
            "0.0247873, 0.134701, 0.344849, 0.936083" \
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
            "0.155338, 0.25931, 0.425479, 0.891666", \
            "0.161526, 0.267119, 0.434298, 0.900546", \
            "0.155533, 0.26213, 0.428851, 0.895053", \
            "0.0563875, 0.169483, 0.33471, 0.80039" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0350458, 0.150415, 0.392592, 1.074", \
            "0.0347548, 0.150111, 0.392576, 1.07399", \
            "0.0402708, 0.151129, 0.392724, 1.07406", \
            "0.0569947, 0.153863, 0.392912, 1.07407" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.109297, 0.206723, 0.359162, 0.782674", \
            "0.185057, 0.282759, 0.435541, 0.859177", \
            "0.379886, 0.483609, 0.637044, 1.06043", \
            "0.967612, 1.0816, 1.23542, 1.65966" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0223025, 0.134253, 0.344893, 0.936148", \
            "0.0223405, 0.133996, 0.344876, 0.936188", \
            "0.0302739, 0.137453, 0.345828, 0.936162", \
            "0.0421159, 0.145218, 0.349604, 0.939447" \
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
            "0.210406, 0.311146, 0.475571, 0.941703", \
            "0.265778, 0.371208, 0.538191, 1.00438", \
            "0.354176, 0.459911, 0.626901, 1.0931", \
            "0.542078, 0.647851, 0.814794, 1.28092" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0353469, 0.150531, 0.392571, 1.07403", \
            "0.0353557, 0.150402, 0.392636, 1.07402", \
            "0.0355838, 0.150263, 0.392602, 1.07402", \
            "0.0365659, 0.150695, 0.392448, 1.07387" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.17676, 0.27212, 0.424294, 0.847924", \
            "0.248797, 0.34806, 0.50123, 0.924827", \
            "0.472766, 0.570762, 0.723395, 1.14708", \
            "1.2395, 1.33732, 1.48962, 1.91317" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238551, 0.13471, 0.344923, 0.936204", \
            "0.0238606, 0.134503, 0.344804, 0.936225", \
            "0.0243996, 0.134603, 0.345045, 0.936204", \
            "0.0257266, 0.135202, 0.344744, 0.935999" \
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
            "0.210406, 0.311146, 0.475571, 0.941703", \
            "0.265778, 0.371208, 0.538191, 1.00438", \
            "0.354176, 0.459911, 0.626901, 1.0931", \
            "0.542078, 0.647851, 0.814794, 1.28092" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0353469, 0.150531, 0.392592, 1.07403", \
            "0.0353557, 0.150402, 0.392636, 1.07402", \
            "0.0402708, 0.151129, 0.392724, 1.07406", \
            "0.0569947, 0.153863, 0.392912, 1.07407" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.17676, 0.27212, 0.424294, 0.847924", \
            "0.248797, 0.34806, 0.50123, 0.924827", \
            "0.472766, 0.570762, 0.723395, 1.14708", \
            "1.2395, 1.33732, 1.48962, 1.91317" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238551, 0.13471, 0.344923, 0.936204", \
            "0.0238606, 0.134503, 0.344876, 0.936225", \
            "0.0302739, 0.137453, 0.345828, 0.936204", \
            "0.0421159, 0.145218, 0.349604, 0.939447" \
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
            "0.019294, 0.0193604, 0.0189594, 0.0190305", \
            "0.0203953, 0.02046, 0.0205142, 0.0205918", \
            "0.026188, 0.026209, 0.0265816, 0.0267147", \
            "0.0509557, 0.0497145, 0.0495497, 0.0496154" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0245868, 0.0255592, 0.025816, 0.0259262", \
            "0.0250012, 0.0257561, 0.025797, 0.0258308", \
            "0.0277216, 0.0285542, 0.0286032, 0.0284876", \
            "0.0404452, 0.0410598, 0.0411015, 0.041148" \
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
            "0.0158471, 0.0153753, 0.015245, 0.0153991", \
            "0.015962, 0.0161085, 0.0162017, 0.0162754", \
            "0.0176828, 0.0176608, 0.0179303, 0.0178918", \
            "0.026912, 0.0266056, 0.0267256, 0.0268296" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0173319, 0.0176941, 0.0177705, 0.0178195", \
            "0.0211339, 0.0216338, 0.0217311, 0.0217853", \
            "0.0358794, 0.0362742, 0.0363763, 0.0364494", \
            "0.0864881, 0.086724, 0.0868272, 0.0869239" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.019294, 0.0193604, 0.0189594, 0.0190305", \
            "0.0203953, 0.02046, 0.0205142, 0.0205918", \
            "0.026188, 0.026209, 0.0265816, 0.0267147", \
            "0.0509557, 0.0497145, 0.0495497, 0.0496154" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0245868, 0.0255592, 0.025816, 0.0259262", \
            "0.0250012, 0.0257561, 0.025797, 0.0258308", \
            "0.0358794, 0.0362742, 0.0363763, 0.0364494", \
            "0.0864881, 0.086724, 0.0868272, 0.0869239" \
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
            "0.00815033, 0.00819936, 0.0082384, 0.00830019", \
            "0.00851225, 0.00874893, 0.00896814, 0.00906822", \
            "0.012117, 0.0117847, 0.0119784, 0.0121049", \
            "0.0300398, 0.0289205, 0.0288336, 0.0289284" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0223226, 0.0224052, 0.0223372, 0.0224336", \
            "0.0257141, 0.026283, 0.0263493, 0.0263853", \
            "0.0372628, 0.0375788, 0.0377549, 0.0378242", \
            "0.0784624, 0.0781569, 0.0783265, 0.078452" \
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
            "0.0210893, 0.0209095, 0.0208088, 0.0209445", \
            "0.0209731, 0.0211165, 0.0212481, 0.0213297", \
            "0.0222121, 0.0222547, 0.0224289, 0.0225633", \
            "0.0292637, 0.0291994, 0.0293603, 0.0294722" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0174873, 0.0179528, 0.0179774, 0.0180261", \
            "0.0195252, 0.020148, 0.0202791, 0.0203365", \
            "0.031183, 0.0316225, 0.0317472, 0.0318231", \
            "0.0723161, 0.0725466, 0.0726487, 0.072745" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0210893, 0.0209095, 0.0208088, 0.0209445", \
            "0.0209731, 0.0211165, 0.0212481, 0.0213297", \
            "0.0222121, 0.0222547, 0.0224289, 0.0225633", \
            "0.0300398, 0.0291994, 0.0293603, 0.0294722" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0223226, 0.0224052, 0.0223372, 0.0224336", \
            "0.0257141, 0.026283, 0.0263493, 0.0263853", \
            "0.0372628, 0.0375788, 0.0377549, 0.0378242", \
            "0.0784624, 0.0781569, 0.0783265, 0.078452" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00462874;
      rise_capacitance : 0.00462952;
      fall_capacitance : 0.00462797;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00905673;
      rise_capacitance : 0.00644963;
      fall_capacitance : 0.0116638;
    }
  }
}
