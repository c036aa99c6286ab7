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
    cell_leakage_power : 343.685;
    leakage_power () {
      value : 318.263;
      when : "!A&!B";
    }
    leakage_power () {
      value : 342.048;
      when : "!A&B";
    }
    leakage_power () {
      value : 342.049;
      when : "A&!B";
    }
    leakage_power () {
      value : 372.382;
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
            "0.0706704, 0.264955, 0.610443, 1.57295", \
            "0.116273, 0.313257, 0.66071, 1.62366", \
            "0.19339, 0.397246, 0.749318, 1.71554", \
            "0.379053, 0.61763, 0.995913, 1.99723" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0388946, 0.304173, 0.786004, 2.12694", \
            "0.0402664, 0.304176, 0.786011, 2.12694", \
            "0.0484845, 0.306945, 0.786761, 2.12694", \
            "0.0659467, 0.315226, 0.797139, 2.13515" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.176649, 0.418347, 0.75983, 1.58093", \
            "0.239545, 0.486252, 0.830764, 1.65255", \
            "0.347574, 0.616549, 0.970862, 1.80007", \
            "0.609563, 0.919968, 1.30881, 2.20209" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0846342, 0.305961, 0.60061, 1.27564", \
            "0.0850509, 0.306327, 0.600907, 1.27576", \
            "0.092697, 0.32408, 0.608852, 1.27834", \
            "0.12094, 0.360619, 0.649818, 1.33999" \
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
            "0.200322, 0.439327, 0.844227, 1.96125", \
            "0.259387, 0.499499, 0.904602, 2.02133", \
            "0.363054, 0.601558, 1.00627, 2.12225", \
            "0.588393, 0.829676, 1.23476, 2.3501" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.05725, 0.326583, 0.824848, 2.21464", \
            "0.0572796, 0.326602, 0.824807, 2.21463", \
            "0.0575069, 0.32583, 0.824847, 2.21463", \
            "0.0597071, 0.328042, 0.824388, 2.21354" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.139477, 0.387439, 0.730572, 1.55381", \
            "0.214583, 0.46395, 0.812032, 1.63659", \
            "0.490987, 0.740743, 1.09003, 1.91728", \
            "1.40996, 1.81334, 2.2095, 3.03805" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0844385, 0.305489, 0.59992, 1.27497", \
            "0.0841086, 0.306098, 0.600497, 1.27525", \
            "0.123686, 0.31164, 0.602751, 1.27612", \
            "0.29367, 0.499635, 0.701199, 1.29115" \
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
            "0.200322, 0.439327, 0.844227, 1.96125", \
            "0.259387, 0.499499, 0.904602, 2.02133", \
            "0.363054, 0.601558, 1.00627, 2.12225", \
            "0.588393, 0.829676, 1.23476, 2.3501" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.05725, 0.326583, 0.824848, 2.21464", \
            "0.0572796, 0.326602, 0.824807, 2.21463", \
            "0.0575069, 0.32583, 0.824847, 2.21463", \
            "0.0659467, 0.328042, 0.824388, 2.21354" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.176649, 0.418347, 0.75983, 1.58093", \
            "0.239545, 0.486252, 0.830764, 1.65255", \
            "0.490987, 0.740743, 1.09003, 1.91728", \
            "1.40996, 1.81334, 2.2095, 3.03805" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0846342, 0.305961, 0.60061, 1.27564", \
            "0.0850509, 0.306327, 0.600907, 1.27576", \
            "0.123686, 0.32408, 0.608852, 1.27834", \
            "0.29367, 0.499635, 0.701199, 1.33999" \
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
            "0.16794, 0.404893, 0.806752, 1.92099", \
            "0.23518, 0.474081, 0.878345, 1.9932", \
            "0.461516, 0.704446, 1.11004, 2.22713", \
            "1.23766, 1.52899, 1.96688, 3.11247" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0572319, 0.326594, 0.824846, 2.21462", \
            "0.0572372, 0.326517, 0.824848, 2.21463", \
            "0.063984, 0.327092, 0.824842, 2.21464", \
            "0.079211, 0.341248, 0.833194, 2.21466" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.15076, 0.390002, 0.731226, 1.55199", \
            "0.21361, 0.457582, 0.801816, 1.62342", \
            "0.330108, 0.578823, 0.927589, 1.75237", \
            "0.561251, 0.804235, 1.15447, 1.98893" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0811038, 0.305299, 0.600163, 1.27547", \
            "0.0816047, 0.305893, 0.60063, 1.27567", \
            "0.086202, 0.310322, 0.603653, 1.27672", \
            "0.109453, 0.31145, 0.60638, 1.28729" \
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
            "0.06893, 0.266299, 0.613102, 1.57631", \
            "0.145273, 0.341631, 0.689747, 1.65411", \
            "0.315395, 0.573474, 0.923434, 1.88913", \
            "0.84594, 1.31464, 1.82922, 2.8297" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0390643, 0.304208, 0.786013, 2.12694", \
            "0.0442547, 0.304288, 0.785952, 2.12692", \
            "0.0794307, 0.322713, 0.785947, 2.12693", \
            "0.130699, 0.530901, 0.952371, 2.14114" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.108063, 0.356346, 0.701449, 1.5245", \
            "0.0979221, 0.350618, 0.699215, 1.52427", \
            "0.0766296, 0.365466, 0.725001, 1.55522", \
            "-0.0655865, 0.366667, 0.802583, 1.70637" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0832724, 0.30533, 0.600059, 1.27506", \
            "0.0938969, 0.307004, 0.600977, 1.27544", \
            "0.129675, 0.334289, 0.612871, 1.27788", \
            "0.254554, 0.48243, 0.721704, 1.35071" \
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
            "0.16794, 0.404893, 0.806752, 1.92099", \
            "0.23518, 0.474081, 0.878345, 1.9932", \
            "0.461516, 0.704446, 1.11004, 2.22713", \
            "1.23766, 1.52899, 1.96688, 3.11247" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0572319, 0.326594, 0.824846, 2.21462", \
            "0.0572372, 0.326517, 0.824848, 2.21463", \
            "0.0794307, 0.327092, 0.824842, 2.21464", \
            "0.130699, 0.530901, 0.952371, 2.21466" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.15076, 0.390002, 0.731226, 1.55199", \
            "0.21361, 0.457582, 0.801816, 1.62342", \
            "0.330108, 0.578823, 0.927589, 1.75237", \
            "0.561251, 0.804235, 1.15447, 1.98893" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0832724, 0.30533, 0.600163, 1.27547", \
            "0.0938969, 0.307004, 0.600977, 1.27567", \
            "0.129675, 0.334289, 0.612871, 1.27788", \
            "0.254554, 0.48243, 0.721704, 1.35071" \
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
            "0.01297, 0.0226812, 0.0382876, 0.0820347", \
            "0.0147663, 0.0249708, 0.041251, 0.0851445", \
            "0.0244706, 0.0350232, 0.0518359, 0.0964079", \
            "0.0606784, 0.0732524, 0.0917507, 0.13919" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.022436, 0.0228134, 0.022822, 0.023122", \
            "0.021854, 0.0222935, 0.0223629, 0.0225563", \
            "0.0237807, 0.0244245, 0.0245944, 0.0247252", \
            "0.0378104, 0.0380529, 0.0382829, 0.0385441" \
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
            "0.0298569, 0.0424727, 0.0621484, 0.115531", \
            "0.0299603, 0.0429732, 0.0628332, 0.116096", \
            "0.0327692, 0.045494, 0.0652508, 0.1184", \
            "0.0442885, 0.056884, 0.0767649, 0.130007" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00607806, 0.00663448, 0.00673436, 0.00692865", \
            "0.00593414, 0.00614844, 0.00637225, 0.00661476", \
            "0.00959471, 0.00808141, 0.00780817, 0.00783169", \
            "0.0276112, 0.0249285, 0.0214582, 0.0182926" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0298569, 0.0424727, 0.0621484, 0.115531", \
            "0.0299603, 0.0429732, 0.0628332, 0.116096", \
            "0.0327692, 0.045494, 0.0652508, 0.1184", \
            "0.0606784, 0.0732524, 0.0917507, 0.13919" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.022436, 0.0228134, 0.022822, 0.023122", \
            "0.021854, 0.0222935, 0.0223629, 0.0225563", \
            "0.0237807, 0.0244245, 0.0245944, 0.0247252", \
            "0.0378104, 0.0380529, 0.0382829, 0.0385441" \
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
            "0.0181947, 0.0310892, 0.050345, 0.103039", \
            "0.01951, 0.0322945, 0.0519974, 0.104862", \
            "0.0312385, 0.0438506, 0.0637143, 0.117067", \
            "0.0740239, 0.0893755, 0.111395, 0.167319" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0201138, 0.0201116, 0.020107, 0.0204065", \
            "0.0197774, 0.0199935, 0.0200604, 0.0202726", \
            "0.0209642, 0.0211303, 0.02129, 0.0214911", \
            "0.0281657, 0.0273652, 0.0274001, 0.0276117" \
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
            "0.0189229, 0.0292618, 0.0452454, 0.0892274", \
            "0.0224663, 0.0328914, 0.0492937, 0.0935569", \
            "0.0343286, 0.048572, 0.0663295, 0.111393", \
            "0.0791999, 0.102786, 0.130494, 0.184206" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00619508, 0.00669432, 0.00673321, 0.00689348", \
            "0.00667071, 0.0067313, 0.00683444, 0.00698824", \
            "0.0106898, 0.00934472, 0.00897933, 0.00883063", \
            "0.033073, 0.0252499, 0.0221886, 0.0198384" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0189229, 0.0310892, 0.050345, 0.103039", \
            "0.0224663, 0.0328914, 0.0519974, 0.104862", \
            "0.0343286, 0.048572, 0.0663295, 0.117067", \
            "0.0791999, 0.102786, 0.130494, 0.184206" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0201138, 0.0201116, 0.020107, 0.0204065", \
            "0.0197774, 0.0199935, 0.0200604, 0.0202726", \
            "0.0209642, 0.0211303, 0.02129, 0.0214911", \
            "0.033073, 0.0273652, 0.0274001, 0.0276117" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00788961;
      rise_capacitance : 0.00788636;
      fall_capacitance : 0.00789286;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0132728;
      rise_capacitance : 0.0102054;
      fall_capacitance : 0.0163403;
    }
  }
}
