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
  cell (leap_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 159.46;
    leakage_power () {
      value : 137.447;
      when : "!A&!B";
    }
    leakage_power () {
      value : 169.503;
      when : "!A&B";
    }
    leakage_power () {
      value : 169.503;
      when : "A&!B";
    }
    leakage_power () {
      value : 161.386;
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
            "0.106426, 0.412626, 0.961051, 2.4877", \
            "0.16326, 0.473946, 1.02405, 2.55097", \
            "0.278836, 0.594592, 1.14823, 2.67764", \
            "0.585849, 0.941133, 1.52263, 3.08058" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0604938, 0.478174, 1.23679, 3.34846", \
            "0.0611183, 0.478172, 1.23677, 3.34846", \
            "0.0678638, 0.479432, 1.23678, 3.34846", \
            "0.0900831, 0.488915, 1.24619, 3.35071" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.317408, 0.797999, 1.45816, 3.00141", \
            "0.384024, 0.86612, 1.53106, 3.08073", \
            "0.556612, 1.05382, 1.72716, 3.29087", \
            "0.866319, 1.39268, 2.13033, 3.75685" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.167671, 0.588912, 1.1306, 2.33038", \
            "0.167812, 0.588956, 1.13048, 2.33008", \
            "0.182907, 0.592127, 1.13207, 2.33064", \
            "0.189296, 0.628913, 1.20805, 2.37786" \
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
            "0.308167, 0.676238, 1.30539, 3.04538", \
            "0.375397, 0.744469, 1.37346, 3.11297", \
            "0.525034, 0.894047, 1.52351, 3.26203", \
            "0.838402, 1.2092, 1.83864, 3.57666" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0849324, 0.506033, 1.28569, 3.45882", \
            "0.0849292, 0.505967, 1.28571, 3.45881", \
            "0.0843869, 0.506046, 1.2857, 3.45881", \
            "0.0873397, 0.506089, 1.28441, 3.45852" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.252384, 0.74384, 1.41418, 2.97958", \
            "0.325712, 0.815754, 1.48813, 3.05424", \
            "0.603285, 1.09045, 1.76572, 3.33469", \
            "1.68933, 2.2534, 2.92875, 4.50631" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.165665, 0.586882, 1.12863, 2.32833", \
            "0.165424, 0.587012, 1.1287, 2.32835", \
            "0.171742, 0.58868, 1.12968, 2.32883", \
            "0.368785, 0.665565, 1.14649, 2.33514" \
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
            "0.308167, 0.676238, 1.30539, 3.04538", \
            "0.375397, 0.744469, 1.37346, 3.11297", \
            "0.525034, 0.894047, 1.52351, 3.26203", \
            "0.838402, 1.2092, 1.83864, 3.57666" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0849324, 0.506033, 1.28569, 3.45882", \
            "0.0849292, 0.505967, 1.28571, 3.45881", \
            "0.0843869, 0.506046, 1.2857, 3.45881", \
            "0.0900831, 0.506089, 1.28441, 3.45852" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.317408, 0.797999, 1.45816, 3.00141", \
            "0.384024, 0.86612, 1.53106, 3.08073", \
            "0.603285, 1.09045, 1.76572, 3.33469", \
            "1.68933, 2.2534, 2.92875, 4.50631" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.167671, 0.588912, 1.1306, 2.33038", \
            "0.167812, 0.588956, 1.13048, 2.33008", \
            "0.182907, 0.592127, 1.13207, 2.33064", \
            "0.368785, 0.665565, 1.20805, 2.37786" \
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
            "0.25334, 0.621137, 1.24656, 2.98226", \
            "0.322342, 0.691994, 1.32001, 3.05603", \
            "0.570586, 0.938396, 1.56846, 3.30721", \
            "1.48113, 1.89897, 2.54974, 4.30305" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0848985, 0.506042, 1.28569, 3.45881", \
            "0.0848857, 0.506012, 1.2857, 3.45882", \
            "0.0874528, 0.506062, 1.2857, 3.45882", \
            "0.109061, 0.515321, 1.28721, 3.45882" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.271904, 0.747401, 1.40423, 2.94048", \
            "0.338446, 0.819034, 1.48321, 3.02679", \
            "0.50593, 0.995949, 1.66745, 3.2281", \
            "0.840398, 1.32663, 2.01049, 3.59229" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.163878, 0.588498, 1.13057, 2.33054", \
            "0.163971, 0.588403, 1.13027, 2.33013", \
            "0.167742, 0.590416, 1.13126, 2.33028", \
            "0.184314, 0.596719, 1.14528, 2.34385" \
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
            "0.102151, 0.414359, 0.965079, 2.49293", \
            "0.18212, 0.492767, 1.04459, 2.57384", \
            "0.39165, 0.736717, 1.29004, 2.82075", \
            "1.00176, 1.62646, 2.26828, 3.80887" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0606722, 0.478169, 1.23677, 3.34846", \
            "0.0609025, 0.478175, 1.23678, 3.34845", \
            "0.100442, 0.479018, 1.23677, 3.34845", \
            "0.17327, 0.6846, 1.30355, 3.34846" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.212148, 0.699532, 1.36814, 2.93233", \
            "0.196826, 0.688885, 1.36173, 2.92799", \
            "0.181672, 0.707746, 1.38737, 2.96029", \
            "0.0749009, 0.745206, 1.51402, 3.13247" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.16442, 0.586406, 1.12842, 2.32815", \
            "0.168807, 0.587363, 1.12903, 2.32852", \
            "0.211482, 0.603847, 1.13304, 2.33036", \
            "0.335772, 0.733341, 1.24306, 2.37095" \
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
            "0.25334, 0.621137, 1.24656, 2.98226", \
            "0.322342, 0.691994, 1.32001, 3.05603", \
            "0.570586, 0.938396, 1.56846, 3.30721", \
            "1.48113, 1.89897, 2.54974, 4.30305" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0848985, 0.506042, 1.28569, 3.45881", \
            "0.0848857, 0.506012, 1.2857, 3.45882", \
            "0.100442, 0.506062, 1.2857, 3.45882", \
            "0.17327, 0.6846, 1.30355, 3.45882" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.271904, 0.747401, 1.40423, 2.94048", \
            "0.338446, 0.819034, 1.48321, 3.02679", \
            "0.50593, 0.995949, 1.66745, 3.2281", \
            "0.840398, 1.32663, 2.01049, 3.59229" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.16442, 0.588498, 1.13057, 2.33054", \
            "0.168807, 0.588403, 1.13027, 2.33013", \
            "0.211482, 0.603847, 1.13304, 2.33036", \
            "0.335772, 0.733341, 1.24306, 2.37095" \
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
            "0.010986, 0.0181749, 0.0300044, 0.0624013", \
            "0.011252, 0.019076, 0.0313387, 0.0642036", \
            "0.0161933, 0.0243328, 0.037222, 0.0713746", \
            "0.0347078, 0.0444351, 0.0585354, 0.0947411" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183602, 0.0188362, 0.0188492, 0.0191378", \
            "0.0175294, 0.0178818, 0.0179432, 0.0182866", \
            "0.0178143, 0.0182159, 0.0183257, 0.0185879", \
            "0.0207996, 0.0211946, 0.0215399, 0.0217067" \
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
            "0.0244892, 0.034126, 0.0485335, 0.0873708", \
            "0.024248, 0.0342087, 0.0490602, 0.0882563", \
            "0.0251968, 0.0351732, 0.0503763, 0.0908048", \
            "0.0300202, 0.0399616, 0.0552723, 0.0963188" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00495226, 0.00544517, 0.00554226, 0.00563258", \
            "0.00461868, 0.00487291, 0.00504122, 0.00517357", \
            "0.00522368, 0.00498815, 0.00508047, 0.0052306", \
            "0.0116092, 0.00914624, 0.00809005, 0.00746721" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0244892, 0.034126, 0.0485335, 0.0873708", \
            "0.024248, 0.0342087, 0.0490602, 0.0882563", \
            "0.0251968, 0.0351732, 0.0503763, 0.0908048", \
            "0.0347078, 0.0444351, 0.0585354, 0.0963188" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183602, 0.0188362, 0.0188492, 0.0191378", \
            "0.0175294, 0.0178818, 0.0179432, 0.0182866", \
            "0.0178143, 0.0182159, 0.0183257, 0.0185879", \
            "0.0207996, 0.0211946, 0.0215399, 0.0217067" \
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
            "0.0148799, 0.0249023, 0.0390139, 0.0773244", \
            "0.0148945, 0.024957, 0.0397374, 0.0785951", \
            "0.0201554, 0.0299371, 0.0452175, 0.0856604", \
            "0.0429413, 0.0545184, 0.0708747, 0.112941" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.01634, 0.0164716, 0.0165615, 0.016825", \
            "0.0159652, 0.0162144, 0.016358, 0.0167665", \
            "0.0160102, 0.0162825, 0.0164028, 0.01678", \
            "0.0177665, 0.0176448, 0.017798, 0.0179531" \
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
            "0.0157255, 0.0237203, 0.0358148, 0.0684121", \
            "0.0171327, 0.0249333, 0.0374455, 0.070614", \
            "0.0230043, 0.0328552, 0.0460552, 0.0804682", \
            "0.0435702, 0.0605748, 0.0794322, 0.117833" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.00499359, 0.0054958, 0.00552579, 0.00559513", \
            "0.00489394, 0.00517231, 0.00527917, 0.00536026", \
            "0.00606144, 0.0056402, 0.00564883, 0.00569221", \
            "0.0122658, 0.00996669, 0.00915466, 0.00848611" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0157255, 0.0249023, 0.0390139, 0.0773244", \
            "0.0171327, 0.024957, 0.0397374, 0.0785951", \
            "0.0230043, 0.0328552, 0.0460552, 0.0856604", \
            "0.0435702, 0.0605748, 0.0794322, 0.117833" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.01634, 0.0164716, 0.0165615, 0.016825", \
            "0.0159652, 0.0162144, 0.016358, 0.0167665", \
            "0.0160102, 0.0162825, 0.0164028, 0.01678", \
            "0.0177665, 0.0176448, 0.017798, 0.0179531" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00769511;
      rise_capacitance : 0.00769353;
      fall_capacitance : 0.00769668;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0129761;
      rise_capacitance : 0.00992667;
      fall_capacitance : 0.0160255;
    }
  }
}
