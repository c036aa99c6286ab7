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
            "0.394773, 0.561195, 0.820625, 1.5562", \
            "0.457377, 0.624526, 0.887674, 1.62323", \
            "0.748622, 0.916711, 1.17995, 1.91558", \
            "1.94349, 2.11446, 2.37692, 3.11242" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0657707, 0.233208, 0.612756, 1.67757", \
            "0.0657661, 0.233217, 0.612687, 1.67756", \
            "0.0658642, 0.233307, 0.612738, 1.67757", \
            "0.0800995, 0.233995, 0.612788, 1.67757" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.226911, 0.374272, 0.604842, 1.24474", \
            "0.294544, 0.443155, 0.674598, 1.3145", \
            "0.425375, 0.573446, 0.804785, 1.44472", \
            "0.68397, 0.831624, 1.06271, 1.70265" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0340669, 0.19831, 0.509016, 1.3797", \
            "0.0340665, 0.198102, 0.509011, 1.3797", \
            "0.034086, 0.198262, 0.509012, 1.37969", \
            "0.0343271, 0.198143, 0.508909, 1.37964" \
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
            "0.41247, 0.575542, 0.836562, 1.5721", \
            "0.47953, 0.644899, 0.907302, 1.64285", \
            "0.624966, 0.793845, 1.05759, 1.79316", \
            "0.894059, 1.06371, 1.32718, 2.06277" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0652908, 0.233064, 0.612675, 1.67756", \
            "0.0652888, 0.233253, 0.61268, 1.67756", \
            "0.0665755, 0.233045, 0.612706, 1.67756", \
            "0.0677342, 0.233414, 0.612626, 1.67751" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.237942, 0.384039, 0.614785, 1.25476", \
            "0.304519, 0.453346, 0.684637, 1.3246", \
            "0.518413, 0.666413, 0.897227, 1.53724", \
            "1.22898, 1.37674, 1.60753, 2.24764" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0358694, 0.19862, 0.509121, 1.37971", \
            "0.0358734, 0.198752, 0.509115, 1.37971", \
            "0.0363114, 0.198748, 0.509127, 1.37972", \
            "0.036779, 0.198888, 0.509032, 1.37972" \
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
            "0.41247, 0.575542, 0.836562, 1.5721", \
            "0.47953, 0.644899, 0.907302, 1.64285", \
            "0.748622, 0.916711, 1.17995, 1.91558", \
            "1.94349, 2.11446, 2.37692, 3.11242" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0657707, 0.233208, 0.612756, 1.67757", \
            "0.0657661, 0.233253, 0.612687, 1.67756", \
            "0.0665755, 0.233307, 0.612738, 1.67757", \
            "0.0800995, 0.233995, 0.612788, 1.67757" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.237942, 0.384039, 0.614785, 1.25476", \
            "0.304519, 0.453346, 0.684637, 1.3246", \
            "0.518413, 0.666413, 0.897227, 1.53724", \
            "1.22898, 1.37674, 1.60753, 2.24764" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0358694, 0.19862, 0.509121, 1.37971", \
            "0.0358734, 0.198752, 0.509115, 1.37971", \
            "0.0363114, 0.198748, 0.509127, 1.37972", \
            "0.036779, 0.198888, 0.509032, 1.37972" \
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
            "0.31486, 0.480036, 0.741649, 1.47718", \
            "0.322274, 0.490271, 0.753605, 1.48922", \
            "0.33844, 0.507906, 0.77123, 1.50686", \
            "0.266912, 0.441147, 0.703423, 1.43885" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0652728, 0.23322, 0.612739, 1.67757", \
            "0.0652283, 0.233125, 0.612761, 1.67757", \
            "0.070192, 0.233381, 0.612722, 1.67753", \
            "0.0858089, 0.234677, 0.612911, 1.6776" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.168157, 0.314574, 0.545207, 1.1851", \
            "0.245484, 0.392059, 0.622638, 1.26254", \
            "0.477922, 0.628839, 0.859906, 1.49987", \
            "1.17062, 1.3388, 1.57118, 2.21243" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0340631, 0.198062, 0.508963, 1.37969", \
            "0.0340657, 0.198175, 0.509073, 1.37968", \
            "0.0402048, 0.199355, 0.509125, 1.37971", \
            "0.0600024, 0.210785, 0.514916, 1.38273" \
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
            "0.39805, 0.562279, 0.823521, 1.55909", \
            "0.463058, 0.63006, 0.893032, 1.62861", \
            "0.593913, 0.762854, 1.02652, 1.7621", \
            "0.85389, 1.02277, 1.28623, 2.02179" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0657638, 0.233243, 0.612757, 1.67757", \
            "0.0657651, 0.233281, 0.612757, 1.67757", \
            "0.066357, 0.233172, 0.612768, 1.67756", \
            "0.0664872, 0.233152, 0.612568, 1.67741" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.269204, 0.414399, 0.644318, 1.2843", \
            "0.342921, 0.49157, 0.722843, 1.36281", \
            "0.595514, 0.743625, 0.974669, 1.61469", \
            "1.49618, 1.64443, 1.87521, 2.5152" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0358711, 0.198479, 0.509049, 1.37972", \
            "0.0358734, 0.198615, 0.509099, 1.3797", \
            "0.0359804, 0.198712, 0.509119, 1.37971", \
            "0.0374967, 0.198841, 0.508837, 1.37963" \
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
            "0.39805, 0.562279, 0.823521, 1.55909", \
            "0.463058, 0.63006, 0.893032, 1.62861", \
            "0.593913, 0.762854, 1.02652, 1.7621", \
            "0.85389, 1.02277, 1.28623, 2.02179" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0657638, 0.233243, 0.612757, 1.67757", \
            "0.0657651, 0.233281, 0.612761, 1.67757", \
            "0.070192, 0.233381, 0.612768, 1.67756", \
            "0.0858089, 0.234677, 0.612911, 1.6776" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.269204, 0.414399, 0.644318, 1.2843", \
            "0.342921, 0.49157, 0.722843, 1.36281", \
            "0.595514, 0.743625, 0.974669, 1.61469", \
            "1.49618, 1.64443, 1.87521, 2.5152" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0358711, 0.198479, 0.509049, 1.37972", \
            "0.0358734, 0.198615, 0.509099, 1.3797", \
            "0.0402048, 0.199355, 0.509125, 1.37971", \
            "0.0600024, 0.210785, 0.514916, 1.38273" \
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
            "0.0153512, 0.0156897, 0.0157087, 0.015792", \
            "0.0157879, 0.015886, 0.0160158, 0.0161015", \
            "0.0175991, 0.017652, 0.0178071, 0.017912", \
            "0.0265715, 0.0262116, 0.0263019, 0.0264332" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0200591, 0.0206808, 0.0206662, 0.0207584", \
            "0.0199827, 0.0206195, 0.0206735, 0.0206979", \
            "0.0211309, 0.0217897, 0.0218551, 0.0219351", \
            "0.0256419, 0.0262028, 0.0262708, 0.0263028" \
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
            "0.012691, 0.0125844, 0.0126379, 0.0127908", \
            "0.0125306, 0.0126291, 0.0128022, 0.0128843", \
            "0.0129326, 0.0129951, 0.0131847, 0.0132776", \
            "0.0150678, 0.0150997, 0.0152607, 0.0153584" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.014279, 0.0147148, 0.0147457, 0.0147825", \
            "0.0155506, 0.0161578, 0.0162809, 0.0163196", \
            "0.0230144, 0.0235049, 0.0236081, 0.0236572", \
            "0.049061, 0.0494712, 0.0495806, 0.049648" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0153512, 0.0156897, 0.0157087, 0.015792", \
            "0.0157879, 0.015886, 0.0160158, 0.0161015", \
            "0.0175991, 0.017652, 0.0178071, 0.017912", \
            "0.0265715, 0.0262116, 0.0263019, 0.0264332" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0200591, 0.0206808, 0.0206662, 0.0207584", \
            "0.0199827, 0.0206195, 0.0206735, 0.0206979", \
            "0.0230144, 0.0235049, 0.0236081, 0.0236572", \
            "0.049061, 0.0494712, 0.0495806, 0.049648" \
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
            "0.00659466, 0.00669842, 0.00684071, 0.00691678", \
            "0.00639619, 0.00646996, 0.00663661, 0.00672708", \
            "0.00745645, 0.0073711, 0.00753992, 0.00765919", \
            "0.0122717, 0.0119017, 0.0120063, 0.0121376" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0181708, 0.0184654, 0.0184259, 0.0185016", \
            "0.0195112, 0.0200833, 0.0201148, 0.0201379", \
            "0.0253397, 0.0258473, 0.0259786, 0.0260328", \
            "0.0449388, 0.0451674, 0.0453343, 0.0454267" \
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
            "0.0167619, 0.0167214, 0.0168619, 0.0169968", \
            "0.0165361, 0.0165108, 0.0166326, 0.0167183", \
            "0.0166946, 0.0168057, 0.0169899, 0.0170792", \
            "0.0184138, 0.0184532, 0.0186147, 0.0187184" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0143605, 0.0148786, 0.0149341, 0.0149723", \
            "0.014778, 0.0153511, 0.015466, 0.0155053", \
            "0.0205103, 0.0209844, 0.0210654, 0.0211114", \
            "0.0426812, 0.0430928, 0.0432098, 0.0432778" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0167619, 0.0167214, 0.0168619, 0.0169968", \
            "0.0165361, 0.0165108, 0.0166326, 0.0167183", \
            "0.0166946, 0.0168057, 0.0169899, 0.0170792", \
            "0.0184138, 0.0184532, 0.0186147, 0.0187184" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0181708, 0.0184654, 0.0184259, 0.0185016", \
            "0.0195112, 0.0200833, 0.0201148, 0.0201379", \
            "0.0253397, 0.0258473, 0.0259786, 0.0260328", \
            "0.0449388, 0.0451674, 0.0453343, 0.0454267" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00446478;
      rise_capacitance : 0.00446573;
      fall_capacitance : 0.00446384;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00882699;
      rise_capacitance : 0.00622941;
      fall_capacitance : 0.0114246;
    }
  }
}
