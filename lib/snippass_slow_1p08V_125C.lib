library (snippass_slow_1p08V_125C) {
  comment : "snip-pass cells, characterised with ngspice (PSP103, mos_ss, 1.08 V, 125 C)";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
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
    cell_leakage_power : 826.742;
    leakage_power () {
      value : 422.852;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1161.78;
      when : "!A&B";
    }
    leakage_power () {
      value : 1161.62;
      when : "A&!B";
    }
    leakage_power () {
      value : 560.724;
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
            "0.657319, 0.88245, 1.21151, 2.13546", \
            "0.72656, 0.952844, 1.2826, 2.20655", \
            "0.918696, 1.14738, 1.47834, 2.4023", \
            "1.29774, 1.52834, 1.85915, 2.78314" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.101211, 0.293799, 0.762556, 2.08541", \
            "0.101212, 0.293677, 0.762549, 2.08541", \
            "0.10125, 0.293836, 0.762609, 2.08538", \
            "0.103907, 0.294141, 0.762558, 2.0854" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.264631, 0.47001, 0.789277, 1.67523", \
            "0.331534, 0.540223, 0.860156, 1.74613", \
            "0.501399, 0.710144, 1.03036, 1.91638", \
            "1.03088, 1.23968, 1.55982, 2.44584" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0526002, 0.274554, 0.698946, 1.89133", \
            "0.0525986, 0.274545, 0.698927, 1.89134", \
            "0.0528542, 0.274643, 0.698949, 1.89134", \
            "0.0540176, 0.274843, 0.698596, 1.89122" \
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
            "0.58042, 0.804766, 1.13378, 2.05774", \
            "0.656097, 0.881946, 1.21168, 2.13564", \
            "0.934158, 1.16235, 1.49304, 2.41702", \
            "2.1407, 2.37128, 2.70172, 3.62574" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.100953, 0.293723, 0.762579, 2.0854", \
            "0.100955, 0.293715, 0.76262, 2.08539", \
            "0.100994, 0.293818, 0.762543, 2.0854", \
            "0.108933, 0.294539, 0.76265, 2.08541" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.568013, 0.777383, 1.0967, 1.98262", \
            "0.638864, 0.849661, 1.16983, 2.05584", \
            "0.815531, 1.02729, 1.34799, 2.23409", \
            "1.20456, 1.41596, 1.73649, 2.62271" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0563109, 0.275676, 0.699072, 1.89135", \
            "0.0563087, 0.275632, 0.69906, 1.89136", \
            "0.0563121, 0.275598, 0.699031, 1.89135", \
            "0.0563899, 0.27576, 0.699036, 1.89145" \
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
            "0.657319, 0.88245, 1.21151, 2.13546", \
            "0.72656, 0.952844, 1.2826, 2.20655", \
            "0.934158, 1.16235, 1.49304, 2.41702", \
            "2.1407, 2.37128, 2.70172, 3.62574" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.101211, 0.293799, 0.762579, 2.08541", \
            "0.101212, 0.293715, 0.76262, 2.08541", \
            "0.10125, 0.293836, 0.762609, 2.0854", \
            "0.108933, 0.294539, 0.76265, 2.08541" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.568013, 0.777383, 1.0967, 1.98262", \
            "0.638864, 0.849661, 1.16983, 2.05584", \
            "0.815531, 1.02729, 1.34799, 2.23409", \
            "1.20456, 1.41596, 1.73649, 2.62271" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0563109, 0.275676, 0.699072, 1.89135", \
            "0.0563087, 0.275632, 0.69906, 1.89136", \
            "0.0563121, 0.275598, 0.699031, 1.89135", \
            "0.0563899, 0.27576, 0.699036, 1.89145" \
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
            "0.594046, 0.818546, 1.14741, 2.07136", \
            "0.663998, 0.890101, 1.21979, 2.14374", \
            "0.854542, 1.08296, 1.41375, 2.33771", \
            "1.24809, 1.47762, 1.80847, 2.7325" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.101179, 0.293685, 0.762607, 2.08541", \
            "0.101177, 0.293794, 0.762586, 2.08541", \
            "0.101232, 0.293848, 0.762556, 2.0854", \
            "0.102347, 0.293957, 0.762488, 2.08541" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.503822, 0.711738, 1.03058, 1.91668", \
            "0.575288, 0.785716, 1.10579, 1.99188", \
            "0.835381, 1.04645, 1.36684, 2.25295", \
            "1.91997, 2.13113, 2.45149, 3.33768" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0563087, 0.275685, 0.699043, 1.89134", \
            "0.0563135, 0.275589, 0.699072, 1.89135", \
            "0.0563161, 0.275671, 0.699016, 1.89135", \
            "0.0574328, 0.27586, 0.699134, 1.89135" \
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
            "0.53256, 0.75894, 1.08833, 2.01229", \
            "0.509874, 0.738003, 1.06868, 1.99265", \
            "0.514338, 0.743549, 1.07438, 1.99841", \
            "0.401892, 0.64338, 0.97284, 1.89646" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.100938, 0.293757, 0.762603, 2.08541", \
            "0.100974, 0.293721, 0.762604, 2.08538", \
            "0.104301, 0.293926, 0.762579, 2.0854", \
            "0.128508, 0.296442, 0.762683, 2.08535" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.262157, 0.467565, 0.786619, 1.67239", \
            "0.34439, 0.552414, 0.872208, 1.75809", \
            "0.603114, 0.81161, 1.13192, 2.01801", \
            "1.45104, 1.68325, 2.00599, 2.89183" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0525995, 0.274562, 0.69892, 1.89135", \
            "0.0525983, 0.274523, 0.698925, 1.89137", \
            "0.0529865, 0.274533, 0.698947, 1.89134", \
            "0.080598, 0.288215, 0.704673, 1.89226" \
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
            "0.594046, 0.818546, 1.14741, 2.07136", \
            "0.663998, 0.890101, 1.21979, 2.14374", \
            "0.854542, 1.08296, 1.41375, 2.33771", \
            "1.24809, 1.47762, 1.80847, 2.7325" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.101179, 0.293757, 0.762607, 2.08541", \
            "0.101177, 0.293794, 0.762604, 2.08541", \
            "0.104301, 0.293926, 0.762579, 2.0854", \
            "0.128508, 0.296442, 0.762683, 2.08541" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.503822, 0.711738, 1.03058, 1.91668", \
            "0.575288, 0.785716, 1.10579, 1.99188", \
            "0.835381, 1.04645, 1.36684, 2.25295", \
            "1.91997, 2.13113, 2.45149, 3.33768" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0563087, 0.275685, 0.699043, 1.89135", \
            "0.0563135, 0.275589, 0.699072, 1.89137", \
            "0.0563161, 0.275671, 0.699016, 1.89135", \
            "0.080598, 0.288215, 0.704673, 1.89226" \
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
            "0.0138898, 0.0138005, 0.0138731, 0.0139679", \
            "0.0135101, 0.0135166, 0.0136255, 0.0136727", \
            "0.0135081, 0.013537, 0.0136569, 0.0137279", \
            "0.0142678, 0.0142772, 0.0143949, 0.0144724" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.011601, 0.0119243, 0.0119406, 0.0119624", \
            "0.0117033, 0.0121606, 0.0122067, 0.0122315", \
            "0.0144385, 0.0148571, 0.0149414, 0.0149743", \
            "0.0250165, 0.0253571, 0.0254548, 0.0255067" \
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
            "0.00771078, 0.00778528, 0.00789698, 0.00794237", \
            "0.00752869, 0.00756506, 0.00768163, 0.00773242", \
            "0.00756665, 0.00760124, 0.00772029, 0.00779267", \
            "0.00957653, 0.00944953, 0.0095446, 0.00964291" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.018981, 0.0192875, 0.0193681, 0.0194668", \
            "0.0188262, 0.0191498, 0.0192409, 0.0192983", \
            "0.0191399, 0.0195214, 0.019637, 0.0196875", \
            "0.021413, 0.0217746, 0.0218824, 0.0219328" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0138898, 0.0138005, 0.0138731, 0.0139679", \
            "0.0135101, 0.0135166, 0.0136255, 0.0136727", \
            "0.0135081, 0.013537, 0.0136569, 0.0137279", \
            "0.0142678, 0.0142772, 0.0143949, 0.0144724" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.018981, 0.0192875, 0.0193681, 0.0194668", \
            "0.0188262, 0.0191498, 0.0192409, 0.0192983", \
            "0.0191399, 0.0195214, 0.019637, 0.0196875", \
            "0.0250165, 0.0253571, 0.0254548, 0.0255067" \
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
            "0.013222, 0.0131524, 0.0132403, 0.013321", \
            "0.0130456, 0.013062, 0.0131697, 0.013217", \
            "0.0129875, 0.0130218, 0.0131417, 0.0132127", \
            "0.0135061, 0.0135208, 0.0136357, 0.0137175" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0144917, 0.014858, 0.0149405, 0.0149877", \
            "0.0144156, 0.014761, 0.0148555, 0.014903", \
            "0.0166765, 0.0170369, 0.0171438, 0.0171923", \
            "0.029484, 0.029794, 0.0299066, 0.029969" \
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
            "0.00758486, 0.00760146, 0.00770366, 0.00774689", \
            "0.00740998, 0.00745091, 0.00757255, 0.00762766", \
            "0.00779146, 0.0077641, 0.00789201, 0.00797951", \
            "0.00994113, 0.00969706, 0.0097714, 0.00986647" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0136057, 0.0138562, 0.0138769, 0.0139384", \
            "0.0140304, 0.0143912, 0.0144338, 0.0144658", \
            "0.0172096, 0.0175904, 0.0176829, 0.0177257", \
            "0.0280704, 0.0282682, 0.0284025, 0.0284792" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.013222, 0.0131524, 0.0132403, 0.013321", \
            "0.0130456, 0.013062, 0.0131697, 0.013217", \
            "0.0129875, 0.0130218, 0.0131417, 0.0132127", \
            "0.0135061, 0.0135208, 0.0136357, 0.0137175" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0144917, 0.014858, 0.0149405, 0.0149877", \
            "0.0144156, 0.014761, 0.0148555, 0.014903", \
            "0.0172096, 0.0175904, 0.0176829, 0.0177257", \
            "0.029484, 0.029794, 0.0299066, 0.029969" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00390989;
      rise_capacitance : 0.00390877;
      fall_capacitance : 0.003911;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00896431;
      rise_capacitance : 0.00604863;
      fall_capacitance : 0.01188;
    }
  }
  cell (leap_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 695.929;
    leakage_power () {
      value : 856.942;
      when : "!A&!B";
    }
    leakage_power () {
      value : 466.045;
      when : "!A&B";
    }
    leakage_power () {
      value : 465.901;
      when : "A&!B";
    }
    leakage_power () {
      value : 994.828;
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
            "0.712677, 0.983395, 1.39379, 2.54449", \
            "0.772318, 1.04096, 1.45185, 2.60257", \
            "1.04071, 1.31166, 1.72362, 2.87438", \
            "2.26448, 2.53594, 2.9479, 4.09879" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.116909, 0.360469, 0.94693, 2.59248", \
            "0.116909, 0.360552, 0.94694, 2.59248", \
            "0.116938, 0.360593, 0.946923, 2.59247", \
            "0.119575, 0.360786, 0.946928, 2.59248" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.361604, 0.602908, 0.990474, 2.06714", \
            "0.433242, 0.676593, 1.06555, 2.1429", \
            "0.613819, 0.857222, 1.24648, 2.32496", \
            "0.990295, 1.233, 1.622, 2.70068" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0536447, 0.328345, 0.849531, 2.30616", \
            "0.0536453, 0.328289, 0.849534, 2.30615", \
            "0.0536566, 0.328297, 0.849511, 2.30616", \
            "0.0538394, 0.328344, 0.849251, 2.30616" \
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
            "0.742911, 1.00976, 1.41979, 2.57044", \
            "0.812114, 1.07981, 1.49036, 2.64104", \
            "1.00243, 1.27342, 1.68563, 2.83638", \
            "1.37582, 1.64877, 2.06091, 3.21169" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.116236, 0.360524, 0.946948, 2.59249", \
            "0.116238, 0.360416, 0.946946, 2.59248", \
            "0.116274, 0.360495, 0.946905, 2.59246", \
            "0.119598, 0.360686, 0.946884, 2.59248" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.406398, 0.648732, 1.03727, 2.116", \
            "0.467133, 0.711634, 1.10083, 2.17955", \
            "0.707281, 0.951247, 1.34026, 2.41902", \
            "1.56486, 1.80902, 2.19812, 3.27699" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0567679, 0.328889, 0.849556, 2.30617", \
            "0.0567699, 0.328888, 0.849565, 2.30616", \
            "0.0568046, 0.328898, 0.84952, 2.30618", \
            "0.0577479, 0.328985, 0.849568, 2.30618" \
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
            "0.742911, 1.00976, 1.41979, 2.57044", \
            "0.812114, 1.07981, 1.49036, 2.64104", \
            "1.04071, 1.31166, 1.72362, 2.87438", \
            "2.26448, 2.53594, 2.9479, 4.09879" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.116909, 0.360524, 0.946948, 2.59249", \
            "0.116909, 0.360552, 0.946946, 2.59248", \
            "0.116938, 0.360593, 0.946923, 2.59247", \
            "0.119598, 0.360786, 0.946928, 2.59248" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.406398, 0.648732, 1.03727, 2.116", \
            "0.467133, 0.711634, 1.10083, 2.17955", \
            "0.707281, 0.951247, 1.34026, 2.41902", \
            "1.56486, 1.80902, 2.19812, 3.27699" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0567679, 0.328889, 0.849556, 2.30617", \
            "0.0567699, 0.328888, 0.849565, 2.30616", \
            "0.0568046, 0.328898, 0.84952, 2.30618", \
            "0.0577479, 0.328985, 0.849568, 2.30618" \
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
            "0.603759, 0.870172, 1.27973, 2.4304", \
            "0.608564, 0.879111, 1.29105, 2.44178", \
            "0.635762, 0.906608, 1.31897, 2.46983", \
            "0.604887, 0.883344, 1.29442, 2.44524" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.116225, 0.360454, 0.946948, 2.59249", \
            "0.116261, 0.36044, 0.946944, 2.59248", \
            "0.115927, 0.360485, 0.946949, 2.59248", \
            "0.142346, 0.361848, 0.946923, 2.59265" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.26829, 0.509029, 0.896411, 1.97308", \
            "0.344234, 0.586269, 0.974616, 2.05204", \
            "0.599374, 0.84182, 1.23093, 2.30954", \
            "1.4363, 1.69975, 2.09107, 3.1689" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0536429, 0.328252, 0.849527, 2.30615", \
            "0.0536405, 0.328278, 0.849479, 2.30617", \
            "0.0541771, 0.328308, 0.84954, 2.30614", \
            "0.081858, 0.339549, 0.854159, 2.30636" \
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
            "0.722797, 0.990779, 1.40128, 2.55192", \
            "0.792358, 1.06141, 1.47235, 2.62305", \
            "0.968188, 1.23932, 1.65145, 2.80217", \
            "1.34863, 1.62054, 2.03263, 3.18341" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.116906, 0.360589, 0.946944, 2.59248", \
            "0.116907, 0.360486, 0.946938, 2.59248", \
            "0.116942, 0.360518, 0.94691, 2.59248", \
            "0.117804, 0.360521, 0.946789, 2.59248" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.459723, 0.700791, 1.08848, 2.16722", \
            "0.533797, 0.777573, 1.16636, 2.24509", \
            "0.797524, 1.04174, 1.43087, 2.5096", \
            "1.86906, 2.11314, 2.50229, 3.58114" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0567717, 0.328906, 0.849546, 2.30617", \
            "0.0567711, 0.328883, 0.84956, 2.30617", \
            "0.0567761, 0.328851, 0.849569, 2.30615", \
            "0.0579402, 0.32897, 0.849555, 2.30617" \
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
            "0.722797, 0.990779, 1.40128, 2.55192", \
            "0.792358, 1.06141, 1.47235, 2.62305", \
            "0.968188, 1.23932, 1.65145, 2.80217", \
            "1.34863, 1.62054, 2.03263, 3.18341" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.116906, 0.360589, 0.946948, 2.59249", \
            "0.116907, 0.360486, 0.946944, 2.59248", \
            "0.116942, 0.360518, 0.946949, 2.59248", \
            "0.142346, 0.361848, 0.946923, 2.59265" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.459723, 0.700791, 1.08848, 2.16722", \
            "0.533797, 0.777573, 1.16636, 2.24509", \
            "0.797524, 1.04174, 1.43087, 2.5096", \
            "1.86906, 2.11314, 2.50229, 3.58114" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0567717, 0.328906, 0.849546, 2.30617", \
            "0.0567711, 0.328883, 0.84956, 2.30617", \
            "0.0567761, 0.328851, 0.849569, 2.30615", \
            "0.081858, 0.339549, 0.854159, 2.30636" \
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
            "0.0120426, 0.0120607, 0.0121817, 0.0120451", \
            "0.012345, 0.0123429, 0.0123865, 0.0122586", \
            "0.0132414, 0.0132937, 0.0134082, 0.0134282", \
            "0.0170295, 0.01699, 0.017091, 0.0171855" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0159925, 0.0165762, 0.0165008, 0.0165489", \
            "0.0158754, 0.0163652, 0.0164255, 0.0164877", \
            "0.016313, 0.0167901, 0.0168277, 0.0168806", \
            "0.0186755, 0.0191035, 0.019148, 0.019162" \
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
            "0.00991091, 0.00962209, 0.0097301, 0.00964751", \
            "0.00974603, 0.00976299, 0.00980858, 0.00967091", \
            "0.00979052, 0.00984777, 0.00996518, 0.0099841", \
            "0.0105038, 0.0105454, 0.0106618, 0.0107314" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0121205, 0.0125271, 0.0125687, 0.0125909", \
            "0.0123781, 0.0127976, 0.012869, 0.0128919", \
            "0.0162077, 0.0165877, 0.0166559, 0.0166826", \
            "0.0311565, 0.0315027, 0.031586, 0.0316251" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0120426, 0.0120607, 0.0121817, 0.0120451", \
            "0.012345, 0.0123429, 0.0123865, 0.0122586", \
            "0.0132414, 0.0132937, 0.0134082, 0.0134282", \
            "0.0170295, 0.01699, 0.017091, 0.0171855" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0159925, 0.0165762, 0.0165008, 0.0165489", \
            "0.0158754, 0.0163652, 0.0164255, 0.0164877", \
            "0.016313, 0.0167901, 0.0168277, 0.0168806", \
            "0.0311565, 0.0315027, 0.031586, 0.0316251" \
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
            "0.00519068, 0.00520133, 0.00525782, 0.00510395", \
            "0.00495115, 0.00500916, 0.00509762, 0.00498695", \
            "0.00523324, 0.00524643, 0.00536978, 0.00541894", \
            "0.00716876, 0.00699191, 0.00708048, 0.00717501" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0147312, 0.0151336, 0.0151233, 0.0151776", \
            "0.0151109, 0.0154631, 0.0154697, 0.0155218", \
            "0.0182583, 0.0186607, 0.0187153, 0.0187559", \
            "0.0288895, 0.0291769, 0.0292887, 0.0293394" \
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
            "0.013373, 0.013129, 0.0132325, 0.0131359", \
            "0.0132061, 0.0132374, 0.0132937, 0.0131604", \
            "0.0131414, 0.0131995, 0.0133175, 0.0133407", \
            "0.0136107, 0.0136572, 0.0137722, 0.0138451" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0121271, 0.0125379, 0.0125934, 0.0126165", \
            "0.0120696, 0.0124589, 0.0125158, 0.0125395", \
            "0.0143484, 0.0147433, 0.0148122, 0.014837", \
            "0.0268327, 0.0271812, 0.0272662, 0.0273044" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.013373, 0.013129, 0.0132325, 0.0131359", \
            "0.0132061, 0.0132374, 0.0132937, 0.0131604", \
            "0.0131414, 0.0131995, 0.0133175, 0.0133407", \
            "0.0136107, 0.0136572, 0.0137722, 0.0138451" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0147312, 0.0151336, 0.0151233, 0.0151776", \
            "0.0151109, 0.0154631, 0.0154697, 0.0155218", \
            "0.0182583, 0.0186607, 0.0187153, 0.0187559", \
            "0.0288895, 0.0291769, 0.0292887, 0.0293394" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00418184;
      rise_capacitance : 0.00418306;
      fall_capacitance : 0.00418062;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0089688;
      rise_capacitance : 0.00628228;
      fall_capacitance : 0.0116553;
    }
  }
}
