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
  cell (leap_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 1095.46;
    leakage_power () {
      value : 869.97;
      when : "!A&!B";
    }
    leakage_power () {
      value : 978.566;
      when : "!A&B";
    }
    leakage_power () {
      value : 978.312;
      when : "A&!B";
    }
    leakage_power () {
      value : 1555;
      when : "A&B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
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
            "0.118638, 0.296159, 0.612155, 1.49155", \
            "0.194902, 0.37581, 0.692476, 1.57208", \
            "0.401547, 0.591172, 0.910067, 1.79084", \
            "1.03682, 1.27954, 1.6266, 2.53633" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0489507, 0.284582, 0.71626, 1.91812", \
            "0.0493188, 0.284572, 0.716207, 1.91815", \
            "0.0630433, 0.286336, 0.716235, 1.91812", \
            "0.0938101, 0.300465, 0.726309, 1.92184" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "1.03705, 2.44325, 4.26858, 8.22126", \
            "1.10248, 2.50781, 4.33592, 8.28973", \
            "1.26906, 2.67264, 4.50905, 8.46887", \
            "1.56521, 3.07166, 4.94474, 8.95403" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.740543, 1.78246, 3.05727, 5.70571", \
            "0.740543, 1.78252, 3.05731, 5.70573", \
            "0.740756, 1.78321, 3.05786, 5.70608", \
            "0.830471, 1.88164, 3.08472, 5.71771" \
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
            "0.25051, 0.454604, 0.797456, 1.74371", \
            "0.317213, 0.523011, 0.864835, 1.67467", \
            "0.434575, 0.641202, 0.983552, 1.92803", \
            "0.649661, 0.860108, 1.20327, 2.14762" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0669089, 0.300592, 0.736996, 1.95625", \
            "0.0669132, 0.300423, 0.73702, 1.95625", \
            "0.0669442, 0.300031, 0.736985, 1.95623", \
            "0.0698387, 0.300715, 0.735834, 1.95447" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.997785, 2.39361, 4.22165, 8.17915", \
            "1.07281, 2.46791, 4.29738, 8.25548", \
            "1.35433, 2.74925, 4.58204, 8.54284", \
            "2.64528, 3.99914, 5.82524, 9.79304" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.736587, 1.7806, 3.05598, 5.70478", \
            "0.736586, 1.78057, 3.056, 5.70479", \
            "0.736595, 1.78082, 3.0562, 5.70491", \
            "0.737748, 1.78339, 3.05838, 5.70651" \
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
            "0.25051, 0.454604, 0.797456, 1.74371", \
            "0.317213, 0.523011, 0.864835, 1.67467", \
            "0.434575, 0.641202, 0.983552, 1.92803", \
            "1.03682, 1.27954, 1.6266, 2.53633" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0669089, 0.300592, 0.736996, 1.95625", \
            "0.0669132, 0.300423, 0.73702, 1.95625", \
            "0.0669442, 0.300031, 0.736985, 1.95623", \
            "0.0938101, 0.300715, 0.735834, 1.95447" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "1.03705, 2.44325, 4.26858, 8.22126", \
            "1.10248, 2.50781, 4.33592, 8.28973", \
            "1.35433, 2.74925, 4.58204, 8.54284", \
            "2.64528, 3.99914, 5.82524, 9.79304" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.740543, 1.78246, 3.05727, 5.70571", \
            "0.740543, 1.78252, 3.05731, 5.70573", \
            "0.740756, 1.78321, 3.05786, 5.70608", \
            "0.830471, 1.88164, 3.08472, 5.71771" \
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
            "0.2257, 0.430187, 0.770057, 1.71536", \
            "0.294019, 0.501155, 0.843026, 1.78828", \
            "0.501055, 0.713599, 1.05741, 2.00363", \
            "1.20778, 1.47142, 1.84169, 2.81189" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0668892, 0.300532, 0.737036, 1.95627", \
            "0.0669017, 0.30058, 0.737033, 1.95627", \
            "0.0726694, 0.300855, 0.736973, 1.95625", \
            "0.0984097, 0.316968, 0.745848, 1.95753" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.994854, 2.38277, 4.20284, 8.15604", \
            "1.05184, 2.44964, 4.27541, 8.22901", \
            "1.15528, 2.55458, 4.38673, 8.34416", \
            "1.33451, 2.74728, 4.59263, 8.56754" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.740543, 1.78269, 3.05766, 5.70605", \
            "0.740544, 1.78275, 3.0577, 5.70608", \
            "0.741234, 1.78324, 3.05798, 5.70625", \
            "0.749097, 1.80282, 3.06833, 5.71022" \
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
            "0.117743, 0.297352, 0.614403, 1.49423", \
            "0.20447, 0.386169, 0.703594, 1.48556", \
            "0.462384, 0.65746, 0.97629, 1.85717", \
            "1.27937, 1.63017, 2.04159, 2.94081" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0492235, 0.284529, 0.716259, 1.91813", \
            "0.0493519, 0.284696, 0.716257, 1.91813", \
            "0.0679928, 0.285737, 0.716255, 1.91814", \
            "0.115977, 0.413051, 0.788214, 1.91825" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.960381, 2.36949, 4.19871, 8.15397", \
            "0.940755, 2.34845, 4.18336, 8.14167", \
            "0.991918, 2.37149, 4.20982, 8.17775", \
            "1.26557, 2.62821, 4.43946, 8.41431" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.736582, 1.78012, 3.05551, 5.70437", \
            "0.736563, 1.78034, 3.05568, 5.70448", \
            "0.733729, 1.78186, 3.05694, 5.70535", \
            "0.955758, 1.87076, 3.07691, 5.71416" \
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
            "0.2257, 0.430187, 0.770057, 1.71536", \
            "0.294019, 0.501155, 0.843026, 1.78828", \
            "0.501055, 0.713599, 1.05741, 2.00363", \
            "1.27937, 1.63017, 2.04159, 2.94081" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0668892, 0.300532, 0.737036, 1.95627", \
            "0.0669017, 0.30058, 0.737033, 1.95627", \
            "0.0726694, 0.300855, 0.736973, 1.95625", \
            "0.115977, 0.413051, 0.788214, 1.95753" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.994854, 2.38277, 4.20284, 8.15604", \
            "1.05184, 2.44964, 4.27541, 8.22901", \
            "1.15528, 2.55458, 4.38673, 8.34416", \
            "1.33451, 2.74728, 4.59263, 8.56754" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.740543, 1.78269, 3.05766, 5.70605", \
            "0.740544, 1.78275, 3.0577, 5.70608", \
            "0.741234, 1.78324, 3.05798, 5.70625", \
            "0.955758, 1.87076, 3.07691, 5.71416" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0103279;
      rise_capacitance : 0.010329;
      fall_capacitance : 0.0103269;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0165404;
      rise_capacitance : 0.0129534;
      fall_capacitance : 0.0201273;
    }
  }
}
