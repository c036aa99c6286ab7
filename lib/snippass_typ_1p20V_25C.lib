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
            "0.393921, 0.560324, 0.820239, 1.55582", \
            "0.455903, 0.622494, 0.885657, 1.62122", \
            "0.746976, 0.914516, 1.17778, 1.91341", \
            "1.94055, 2.11089, 2.37332, 3.10882" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0655539, 0.233167, 0.612829, 1.67765", \
            "0.0655539, 0.233123, 0.612722, 1.67763", \
            "0.0656544, 0.233253, 0.612784, 1.67765", \
            "0.0800061, 0.234062, 0.612819, 1.67765" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.229312, 0.376597, 0.607105, 1.24701", \
            "0.296998, 0.445511, 0.676851, 1.31676", \
            "0.429785, 0.577868, 0.809242, 1.44917", \
            "0.69112, 0.838747, 1.0699, 1.70984" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0341817, 0.198404, 0.509114, 1.37984", \
            "0.0341839, 0.198254, 0.509112, 1.37984", \
            "0.0342019, 0.198353, 0.509221, 1.37982", \
            "0.0344369, 0.198495, 0.509186, 1.37981" \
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
            "0.414904, 0.577601, 0.838676, 1.57423", \
            "0.482066, 0.64642, 0.908673, 1.64423", \
            "0.631818, 0.800142, 1.06381, 1.79943", \
            "0.906275, 1.07533, 1.33881, 2.07445" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0650982, 0.23316, 0.612788, 1.67765", \
            "0.0650991, 0.233241, 0.612781, 1.67765", \
            "0.0662509, 0.2333, 0.612844, 1.67765", \
            "0.0674817, 0.233164, 0.612742, 1.67763" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.236772, 0.382855, 0.613609, 1.25359", \
            "0.303445, 0.452229, 0.683543, 1.32352", \
            "0.516731, 0.664688, 0.895521, 1.53554", \
            "1.22682, 1.37451, 1.60532, 2.24544" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0359467, 0.19869, 0.50927, 1.37986", \
            "0.03595, 0.198883, 0.509259, 1.37986", \
            "0.0363879, 0.198979, 0.509287, 1.37987", \
            "0.0368479, 0.199078, 0.509149, 1.37986" \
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
            "0.414904, 0.577601, 0.838676, 1.57423", \
            "0.482066, 0.64642, 0.908673, 1.64423", \
            "0.746976, 0.914516, 1.17778, 1.91341", \
            "1.94055, 2.11089, 2.37332, 3.10882" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0655539, 0.233167, 0.612829, 1.67765", \
            "0.0655539, 0.233241, 0.612781, 1.67765", \
            "0.0662509, 0.2333, 0.612844, 1.67765", \
            "0.0800061, 0.234062, 0.612819, 1.67765" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.236772, 0.382855, 0.613609, 1.25359", \
            "0.303445, 0.452229, 0.683543, 1.32352", \
            "0.516731, 0.664688, 0.895521, 1.53554", \
            "1.22682, 1.37451, 1.60532, 2.24544" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0359467, 0.19869, 0.50927, 1.37986", \
            "0.03595, 0.198883, 0.509259, 1.37986", \
            "0.0363879, 0.198979, 0.509287, 1.37987", \
            "0.0368479, 0.199078, 0.509186, 1.37986" \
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
            "0.313886, 0.478441, 0.740019, 1.47556", \
            "0.322018, 0.489485, 0.752837, 1.48846", \
            "0.338859, 0.507723, 0.771047, 1.50669", \
            "0.266558, 0.440222, 0.702451, 1.43788" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0650833, 0.233173, 0.612794, 1.67765", \
            "0.065041, 0.233085, 0.612831, 1.67765", \
            "0.0700326, 0.233373, 0.612797, 1.67761", \
            "0.0860573, 0.234722, 0.612983, 1.67768" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.167484, 0.313904, 0.544562, 1.18446", \
            "0.244869, 0.391449, 0.622045, 1.26196", \
            "0.47712, 0.628019, 0.859111, 1.49908", \
            "1.16937, 1.33748, 1.56982, 2.21101" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0341801, 0.198226, 0.509128, 1.37985", \
            "0.0341865, 0.198346, 0.509213, 1.37983", \
            "0.040384, 0.199515, 0.509288, 1.37986", \
            "0.0602796, 0.211028, 0.515039, 1.38283" \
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
            "0.395462, 0.55907, 0.820325, 1.55589", \
            "0.460446, 0.626958, 0.88996, 1.62553", \
            "0.590881, 0.759252, 1.02295, 1.75856", \
            "0.849776, 1.01813, 1.28154, 2.01714" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0655543, 0.233105, 0.612799, 1.67765", \
            "0.0655552, 0.233272, 0.612801, 1.67765", \
            "0.0661608, 0.233036, 0.612839, 1.67765", \
            "0.0662366, 0.233312, 0.612678, 1.67753" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.267919, 0.413083, 0.643025, 1.28301", \
            "0.341705, 0.490333, 0.721634, 1.36161", \
            "0.5942, 0.742264, 0.973338, 1.61336", \
            "1.49401, 1.64219, 1.873, 2.51301" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0359492, 0.198676, 0.509222, 1.37987", \
            "0.0359543, 0.198797, 0.509237, 1.37984", \
            "0.0360593, 0.19885, 0.509264, 1.37986", \
            "0.0375625, 0.199076, 0.509014, 1.37979" \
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
            "0.395462, 0.55907, 0.820325, 1.55589", \
            "0.460446, 0.626958, 0.88996, 1.62553", \
            "0.590881, 0.759252, 1.02295, 1.75856", \
            "0.849776, 1.01813, 1.28154, 2.01714" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0655543, 0.233173, 0.612799, 1.67765", \
            "0.0655552, 0.233272, 0.612831, 1.67765", \
            "0.0700326, 0.233373, 0.612839, 1.67765", \
            "0.0860573, 0.234722, 0.612983, 1.67768" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.267919, 0.413083, 0.643025, 1.28301", \
            "0.341705, 0.490333, 0.721634, 1.36161", \
            "0.5942, 0.742264, 0.973338, 1.61336", \
            "1.49401, 1.64219, 1.873, 2.51301" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0359492, 0.198676, 0.509222, 1.37987", \
            "0.0359543, 0.198797, 0.509237, 1.37984", \
            "0.040384, 0.199515, 0.509288, 1.37986", \
            "0.0602796, 0.211028, 0.515039, 1.38283" \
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
            "0.0154869, 0.0158635, 0.0158995, 0.015984", \
            "0.0158951, 0.0159974, 0.0161298, 0.0162155", \
            "0.0177065, 0.0177673, 0.0179271, 0.018032", \
            "0.0266889, 0.0263321, 0.0264243, 0.026558" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0201746, 0.0208018, 0.0207611, 0.0208547", \
            "0.0200657, 0.0207151, 0.0207511, 0.0207764", \
            "0.0211987, 0.0218726, 0.0219522, 0.0220129", \
            "0.0256665, 0.0262326, 0.0263044, 0.0263367" \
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
            "0.0129117, 0.0128269, 0.0128851, 0.0130392", \
            "0.0127283, 0.0128206, 0.0129906, 0.0130739", \
            "0.0131189, 0.0131906, 0.0133743, 0.0134684", \
            "0.0152331, 0.0152743, 0.0154359, 0.0155348" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0142544, 0.0147037, 0.0147324, 0.0147698", \
            "0.0155029, 0.0161203, 0.016243, 0.0162825", \
            "0.0229193, 0.0234171, 0.0235211, 0.0235713", \
            "0.0489415, 0.0493581, 0.0494685, 0.0495368" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0154869, 0.0158635, 0.0158995, 0.015984", \
            "0.0158951, 0.0159974, 0.0161298, 0.0162155", \
            "0.0177065, 0.0177673, 0.0179271, 0.018032", \
            "0.0266889, 0.0263321, 0.0264243, 0.026558" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0201746, 0.0208018, 0.0207611, 0.0208547", \
            "0.0200657, 0.0207151, 0.0207511, 0.0207764", \
            "0.0229193, 0.0234171, 0.0235211, 0.0235713", \
            "0.0489415, 0.0493581, 0.0494685, 0.0495368" \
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
            "0.00664647, 0.0067559, 0.00690071, 0.00697798", \
            "0.00645357, 0.00653572, 0.00670381, 0.00679668", \
            "0.00751996, 0.0074383, 0.00760952, 0.00773119", \
            "0.0123399, 0.0119717, 0.0120783, 0.012212" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0180999, 0.0184033, 0.0183706, 0.0184469", \
            "0.019446, 0.0200277, 0.0200617, 0.0200857", \
            "0.0252669, 0.0257799, 0.0259134, 0.0259689", \
            "0.0448522, 0.0450851, 0.0452543, 0.0453481" \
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
            "0.0166862, 0.0166573, 0.0167959, 0.0169308", \
            "0.0164608, 0.0164457, 0.0165666, 0.0166523", \
            "0.0166229, 0.0167447, 0.0169311, 0.0170228", \
            "0.0183448, 0.0183936, 0.0185535, 0.0186572" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0142848, 0.0148097, 0.0148667, 0.0149056", \
            "0.014708, 0.0152895, 0.0154061, 0.0154462", \
            "0.0204449, 0.0209249, 0.0210064, 0.0210532", \
            "0.0425935, 0.0430115, 0.04313, 0.043199" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0166862, 0.0166573, 0.0167959, 0.0169308", \
            "0.0164608, 0.0164457, 0.0165666, 0.0166523", \
            "0.0166229, 0.0167447, 0.0169311, 0.0170228", \
            "0.0183448, 0.0183936, 0.0185535, 0.0186572" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0180999, 0.0184033, 0.0183706, 0.0184469", \
            "0.019446, 0.0200277, 0.0200617, 0.0200857", \
            "0.0252669, 0.0257799, 0.0259134, 0.0259689", \
            "0.0448522, 0.0450851, 0.0452543, 0.0453481" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00459075;
      rise_capacitance : 0.00459171;
      fall_capacitance : 0.00458979;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00876685;
      rise_capacitance : 0.0061972;
      fall_capacitance : 0.0113365;
    }
  }
}
