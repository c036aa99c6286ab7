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
            "0.718064, 0.986891, 1.3975, 2.54829", \
            "0.776449, 1.04294, 1.45377, 2.60458", \
            "1.04399, 1.3129, 1.72486, 2.87569", \
            "2.26624, 2.53558, 2.94751, 4.09845" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.118439, 0.360959, 0.947537, 2.5931", \
            "0.11844, 0.360916, 0.947518, 2.59309", \
            "0.11847, 0.361004, 0.9475, 2.59307", \
            "0.121155, 0.361219, 0.947516, 2.59309" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.367287, 0.60995, 0.997676, 2.07444", \
            "0.438487, 0.683148, 1.07234, 2.14979", \
            "0.620132, 0.864844, 1.25429, 2.33286", \
            "0.998854, 1.24283, 1.63207, 2.71083" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0552731, 0.329847, 0.850991, 2.3076", \
            "0.0552743, 0.329945, 0.850938, 2.30761", \
            "0.0552879, 0.329875, 0.851001, 2.3076", \
            "0.0554582, 0.329854, 0.850717, 2.3076" \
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
            "0.749017, 1.01393, 1.42395, 2.57468", \
            "0.817799, 1.08361, 1.49422, 2.645", \
            "1.00996, 1.279, 1.6912, 2.84199", \
            "1.38735, 1.65824, 2.0704, 3.22122" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117768, 0.360861, 0.947521, 2.59309", \
            "0.117771, 0.36092, 0.947515, 2.59308", \
            "0.117805, 0.360965, 0.947503, 2.59309", \
            "0.121335, 0.361228, 0.947514, 2.59312" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.406277, 0.649812, 1.03859, 2.11742", \
            "0.467054, 0.712761, 1.1022, 2.18103", \
            "0.706945, 0.952059, 1.3413, 2.42017", \
            "1.563, 1.80827, 2.1976, 3.27659" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0582648, 0.330503, 0.851014, 2.30762", \
            "0.0582662, 0.330504, 0.851039, 2.30759", \
            "0.0582999, 0.330513, 0.85097, 2.30762", \
            "0.0592228, 0.330584, 0.851043, 2.30762" \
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
            "0.749017, 1.01393, 1.42395, 2.57468", \
            "0.817799, 1.08361, 1.49422, 2.645", \
            "1.04399, 1.3129, 1.72486, 2.87569", \
            "2.26624, 2.53558, 2.94751, 4.09845" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.118439, 0.360959, 0.947537, 2.5931", \
            "0.11844, 0.36092, 0.947518, 2.59309", \
            "0.11847, 0.361004, 0.947503, 2.59309", \
            "0.121335, 0.361228, 0.947516, 2.59312" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.406277, 0.649812, 1.03859, 2.11742", \
            "0.467054, 0.712761, 1.1022, 2.18103", \
            "0.706945, 0.952059, 1.3413, 2.42017", \
            "1.563, 1.80827, 2.1976, 3.27659" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0582648, 0.330503, 0.851014, 2.30762", \
            "0.0582662, 0.330504, 0.851039, 2.30761", \
            "0.0582999, 0.330513, 0.851001, 2.30762", \
            "0.0592228, 0.330584, 0.851043, 2.30762" \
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
            "0.60535, 0.869715, 1.27924, 2.42999", \
            "0.610844, 0.879386, 1.29133, 2.44214", \
            "0.638326, 0.907177, 1.31954, 2.47047", \
            "0.610208, 0.885557, 1.29654, 2.44741" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.117752, 0.360873, 0.947539, 2.5931", \
            "0.11779, 0.360857, 0.947533, 2.59309", \
            "0.117453, 0.360941, 0.947537, 2.5931", \
            "0.143874, 0.362142, 0.947485, 2.59324" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.27086, 0.512871, 0.900505, 1.97726", \
            "0.346961, 0.590238, 0.978787, 2.05629", \
            "0.602196, 0.845912, 1.23523, 2.31394", \
            "1.44092, 1.70555, 2.09693, 3.17476" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0552683, 0.329915, 0.850953, 2.30761", \
            "0.0552701, 0.329835, 0.850994, 2.3076", \
            "0.0557694, 0.329836, 0.850996, 2.3076", \
            "0.0844042, 0.341436, 0.855512, 2.30779" \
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
            "0.72428, 0.990177, 1.40066, 2.55138", \
            "0.793826, 1.06078, 1.4717, 2.62247", \
            "0.968674, 1.23778, 1.64989, 2.80069", \
            "1.34463, 1.61453, 2.02658, 3.17744" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.118436, 0.361015, 0.947534, 2.5931", \
            "0.118437, 0.360908, 0.947529, 2.59309", \
            "0.118472, 0.360895, 0.947484, 2.59309", \
            "0.119373, 0.360922, 0.947346, 2.59308" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.458892, 0.701141, 1.08908, 2.16792", \
            "0.533036, 0.778002, 1.16703, 2.24586", \
            "0.7973, 1.04267, 1.43201, 2.51085", \
            "1.86751, 2.1127, 2.50207, 3.58104" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0582655, 0.330507, 0.851025, 2.3076", \
            "0.0582666, 0.330497, 0.851024, 2.30761", \
            "0.0582729, 0.330421, 0.85104, 2.3076", \
            "0.0594063, 0.330575, 0.851029, 2.30761" \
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
            "0.72428, 0.990177, 1.40066, 2.55138", \
            "0.793826, 1.06078, 1.4717, 2.62247", \
            "0.968674, 1.23778, 1.64989, 2.80069", \
            "1.34463, 1.61453, 2.02658, 3.17744" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.118436, 0.361015, 0.947539, 2.5931", \
            "0.118437, 0.360908, 0.947533, 2.59309", \
            "0.118472, 0.360941, 0.947537, 2.5931", \
            "0.143874, 0.362142, 0.947485, 2.59324" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.458892, 0.701141, 1.08908, 2.16792", \
            "0.533036, 0.778002, 1.16703, 2.24586", \
            "0.7973, 1.04267, 1.43201, 2.51085", \
            "1.86751, 2.1127, 2.50207, 3.58104" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0582655, 0.330507, 0.851025, 2.30761", \
            "0.0582666, 0.330497, 0.851024, 2.30761", \
            "0.0582729, 0.330421, 0.85104, 2.3076", \
            "0.0844042, 0.341436, 0.855512, 2.30779" \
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
            "0.0121433, 0.0121748, 0.0123199, 0.0121931", \
            "0.0123961, 0.0124074, 0.0124632, 0.0123439", \
            "0.0132622, 0.0133314, 0.0134579, 0.0134876", \
            "0.0170345, 0.0170074, 0.0171191, 0.0172233" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0162455, 0.0168791, 0.0168024, 0.016856", \
            "0.0161043, 0.0166372, 0.0167057, 0.0167731", \
            "0.0165332, 0.0170506, 0.0171006, 0.0171604", \
            "0.0188977, 0.0193645, 0.01942, 0.0194398" \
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
            "0.0101129, 0.00983496, 0.00996122, 0.00989051", \
            "0.00992909, 0.00996366, 0.0100203, 0.00989231", \
            "0.00996591, 0.0100423, 0.0101725, 0.0102012", \
            "0.0106771, 0.0107356, 0.0108648, 0.0109442" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0121751, 0.0126259, 0.01268, 0.0127083", \
            "0.0124157, 0.0128717, 0.0129549, 0.012984", \
            "0.0162404, 0.0166558, 0.0167356, 0.0167693", \
            "0.0311729, 0.0315525, 0.0316465, 0.0316928" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0121433, 0.0121748, 0.0123199, 0.0121931", \
            "0.0123961, 0.0124074, 0.0124632, 0.0123439", \
            "0.0132622, 0.0133314, 0.0134579, 0.0134876", \
            "0.0170345, 0.0170074, 0.0171191, 0.0172233" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0162455, 0.0168791, 0.0168024, 0.016856", \
            "0.0161043, 0.0166372, 0.0167057, 0.0167731", \
            "0.0165332, 0.0170506, 0.0171006, 0.0171604", \
            "0.0311729, 0.0315525, 0.0316465, 0.0316928" \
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
            "0.00533742, 0.0053616, 0.00543062, 0.00528539", \
            "0.00510011, 0.00517785, 0.00527906, 0.00517811", \
            "0.0053783, 0.00540929, 0.00554474, 0.00560362", \
            "0.00730704, 0.00714268, 0.0072414, 0.00734673" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0147367, 0.0151837, 0.0151864, 0.0152414", \
            "0.0151237, 0.0155146, 0.0155335, 0.0155906", \
            "0.018287, 0.018726, 0.018793, 0.0188402", \
            "0.0289317, 0.0292438, 0.0293691, 0.029429" \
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
            "0.013256, 0.0130323, 0.0131494, 0.0130581", \
            "0.0130906, 0.0131376, 0.0132073, 0.0130826", \
            "0.0130284, 0.0131039, 0.0132343, 0.0132662", \
            "0.0135022, 0.0135653, 0.0136922, 0.0137749" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0122582, 0.0127037, 0.0127703, 0.0127998", \
            "0.0122065, 0.0126334, 0.012702, 0.0127319", \
            "0.0145137, 0.014944, 0.0150241, 0.0150556", \
            "0.026991, 0.0273726, 0.0274687, 0.0275144" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.013256, 0.0130323, 0.0131494, 0.0130581", \
            "0.0130906, 0.0131376, 0.0132073, 0.0130826", \
            "0.0130284, 0.0131039, 0.0132343, 0.0132662", \
            "0.0135022, 0.0135653, 0.0136922, 0.0137749" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0147367, 0.0151837, 0.0151864, 0.0152414", \
            "0.0151237, 0.0155146, 0.0155335, 0.0155906", \
            "0.018287, 0.018726, 0.018793, 0.0188402", \
            "0.0289317, 0.0292438, 0.0293691, 0.029429" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00431329;
      rise_capacitance : 0.00431456;
      fall_capacitance : 0.00431201;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00871956;
      rise_capacitance : 0.00607134;
      fall_capacitance : 0.0113678;
    }
  }
}
