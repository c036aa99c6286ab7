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
            "0.20863, 0.30836, 0.471316, 0.93745", \
            "0.27966, 0.38375, 0.550586, 1.01675", \
            "0.572862, 0.678389, 0.845644, 1.31194", \
            "1.59149, 1.69817, 1.86314, 2.32894" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0352769, 0.1504, 0.392604, 1.07409", \
            "0.0352817, 0.150123, 0.392523, 1.07404", \
            "0.0364294, 0.150603, 0.392674, 1.07407", \
            "0.0515108, 0.152138, 0.392587, 1.07406" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.146223, 0.245164, 0.398772, 0.822308", \
            "0.203187, 0.301496, 0.45447, 0.878083", \
            "0.291659, 0.390355, 0.54328, 0.96686", \
            "0.480095, 0.578327, 0.731185, 1.15478" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0223811, 0.13425, 0.344967, 0.936244", \
            "0.0223786, 0.134273, 0.344979, 0.936271", \
            "0.0224218, 0.134362, 0.344966, 0.936269", \
            "0.0227531, 0.134475, 0.344929, 0.93614" \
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
            "0.220143, 0.319481, 0.483092, 0.949294", \
            "0.280849, 0.387369, 0.554947, 1.02116", \
            "0.373623, 0.47975, 0.646997, 1.11319", \
            "0.621375, 0.728876, 0.895708, 1.36181" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.034988, 0.150205, 0.392641, 1.07406", \
            "0.0350052, 0.150335, 0.392639, 1.07405", \
            "0.0359214, 0.150586, 0.392687, 1.07408", \
            "0.0407959, 0.151246, 0.392615, 1.07403" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.15494, 0.251875, 0.404836, 0.828459", \
            "0.222831, 0.321164, 0.473934, 0.897585", \
            "0.413071, 0.511049, 0.663539, 1.08722", \
            "1.03524, 1.13226, 1.28439, 1.70808" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238989, 0.134583, 0.344979, 0.936311", \
            "0.0239158, 0.134816, 0.345016, 0.936292", \
            "0.0243325, 0.134836, 0.345057, 0.936297", \
            "0.0248209, 0.134709, 0.344977, 0.936174" \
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
            "0.220143, 0.319481, 0.483092, 0.949294", \
            "0.280849, 0.387369, 0.554947, 1.02116", \
            "0.572862, 0.678389, 0.845644, 1.31194", \
            "1.59149, 1.69817, 1.86314, 2.32894" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0352769, 0.1504, 0.392641, 1.07409", \
            "0.0352817, 0.150335, 0.392639, 1.07405", \
            "0.0364294, 0.150603, 0.392687, 1.07408", \
            "0.0515108, 0.152138, 0.392615, 1.07406" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.15494, 0.251875, 0.404836, 0.828459", \
            "0.222831, 0.321164, 0.473934, 0.897585", \
            "0.413071, 0.511049, 0.663539, 1.08722", \
            "1.03524, 1.13226, 1.28439, 1.70808" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0238989, 0.134583, 0.344979, 0.936311", \
            "0.0239158, 0.134816, 0.345016, 0.936292", \
            "0.0243325, 0.134836, 0.345057, 0.936297", \
            "0.0248209, 0.134709, 0.344977, 0.936174" \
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
            "0.154961, 0.258572, 0.424735, 0.890918", \
            "0.16158, 0.266931, 0.434098, 0.900351", \
            "0.155625, 0.261957, 0.428661, 0.894863", \
            "0.0560676, 0.168787, 0.333977, 0.799657" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0349741, 0.150371, 0.392624, 1.07405", \
            "0.0347, 0.15013, 0.392618, 1.07405", \
            "0.0403911, 0.151131, 0.392763, 1.07411", \
            "0.0571399, 0.153849, 0.392973, 1.07412" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.108907, 0.206322, 0.358748, 0.782263", \
            "0.184683, 0.2824, 0.435179, 0.858822", \
            "0.379328, 0.483011, 0.636431, 1.05981", \
            "0.966797, 1.08072, 1.23453, 1.65873" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0223581, 0.134329, 0.344985, 0.936236", \
            "0.0224242, 0.134058, 0.344971, 0.936277", \
            "0.0303888, 0.137582, 0.345896, 0.936261", \
            "0.0423066, 0.145258, 0.349697, 0.93948" \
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
            "0.209141, 0.309541, 0.473964, 0.940106", \
            "0.264445, 0.369567, 0.536564, 1.00277", \
            "0.352493, 0.457957, 0.624944, 1.09117", \
            "0.539835, 0.645298, 0.812278, 1.27841" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0352627, 0.150466, 0.392651, 1.07409", \
            "0.0352738, 0.150277, 0.392666, 1.07407", \
            "0.0354924, 0.150255, 0.392636, 1.07406", \
            "0.0364278, 0.150616, 0.392573, 1.07395" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.17596, 0.271322, 0.423502, 0.847131", \
            "0.248055, 0.34729, 0.500452, 0.924057", \
            "0.471789, 0.569755, 0.722397, 1.14608", \
            "1.2379, 1.33567, 1.48795, 1.91152" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.023902, 0.134752, 0.345018, 0.93629", \
            "0.0239053, 0.134512, 0.344915, 0.936317", \
            "0.0244379, 0.1346, 0.345139, 0.936288", \
            "0.0257507, 0.135184, 0.344834, 0.936109" \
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
            "0.209141, 0.309541, 0.473964, 0.940106", \
            "0.264445, 0.369567, 0.536564, 1.00277", \
            "0.352493, 0.457957, 0.624944, 1.09117", \
            "0.539835, 0.645298, 0.812278, 1.27841" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0352627, 0.150466, 0.392651, 1.07409", \
            "0.0352738, 0.150277, 0.392666, 1.07407", \
            "0.0403911, 0.151131, 0.392763, 1.07411", \
            "0.0571399, 0.153849, 0.392973, 1.07412" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.17596, 0.271322, 0.423502, 0.847131", \
            "0.248055, 0.34729, 0.500452, 0.924057", \
            "0.471789, 0.569755, 0.722397, 1.14608", \
            "1.2379, 1.33567, 1.48795, 1.91152" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.023902, 0.134752, 0.345018, 0.93629", \
            "0.0239053, 0.134512, 0.344971, 0.936317", \
            "0.0303888, 0.137582, 0.345896, 0.936288", \
            "0.0423066, 0.145258, 0.349697, 0.93948" \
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
            "0.0194424, 0.0195873, 0.0191984, 0.0192707", \
            "0.0205085, 0.0205958, 0.0206488, 0.0207278", \
            "0.0263009, 0.0263413, 0.0267162, 0.0268519", \
            "0.0510618, 0.0498404, 0.0496658, 0.0497382" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0247228, 0.025668, 0.0260168, 0.0261279", \
            "0.0250993, 0.0258532, 0.0259059, 0.0259406", \
            "0.0277991, 0.0286125, 0.028655, 0.028588", \
            "0.0404249, 0.0410563, 0.0411, 0.0411477" \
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
            "0.0161061, 0.0156562, 0.0155314, 0.0156882", \
            "0.0161886, 0.0163557, 0.0164631, 0.0165381", \
            "0.0179015, 0.0178923, 0.0181428, 0.0181043", \
            "0.027023, 0.0267421, 0.0268694, 0.0269735" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0173033, 0.0176767, 0.0177483, 0.0177983", \
            "0.0210566, 0.0215659, 0.0216731, 0.0217282", \
            "0.0357538, 0.0361544, 0.036254, 0.0363281", \
            "0.0863104, 0.0865534, 0.0866579, 0.0867564" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0194424, 0.0195873, 0.0191984, 0.0192707", \
            "0.0205085, 0.0205958, 0.0206488, 0.0207278", \
            "0.0263009, 0.0263413, 0.0267162, 0.0268519", \
            "0.0510618, 0.0498404, 0.0496658, 0.0497382" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0247228, 0.025668, 0.0260168, 0.0261279", \
            "0.0250993, 0.0258532, 0.0259059, 0.0259406", \
            "0.0357538, 0.0361544, 0.036254, 0.0363281", \
            "0.0863104, 0.0865534, 0.0866579, 0.0867564" \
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
            "0.00821253, 0.00827288, 0.00830308, 0.00836751", \
            "0.00858499, 0.00882866, 0.00904866, 0.00915006", \
            "0.0122004, 0.0118701, 0.0120655, 0.0121933", \
            "0.0301171, 0.0289997, 0.0289181, 0.0290155" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0222439, 0.0223396, 0.0222696, 0.0223663", \
            "0.0256393, 0.0262202, 0.0262917, 0.0263286", \
            "0.0371786, 0.0374997, 0.0376774, 0.0377501", \
            "0.0783626, 0.0780598, 0.078232, 0.0783594" \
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
            "0.020994, 0.0208332, 0.0207335, 0.0208692", \
            "0.0208808, 0.0210305, 0.0211847, 0.0212677", \
            "0.0221238, 0.0221887, 0.0223378, 0.0225025", \
            "0.0291812, 0.0291231, 0.0293128, 0.029426" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0174016, 0.0178782, 0.0179056, 0.0179553", \
            "0.0194501, 0.0200784, 0.0202104, 0.0202687", \
            "0.031102, 0.0315465, 0.0316711, 0.031748", \
            "0.0721977, 0.0724357, 0.072541, 0.0726387" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.020994, 0.0208332, 0.0207335, 0.0208692", \
            "0.0208808, 0.0210305, 0.0211847, 0.0212677", \
            "0.0221238, 0.0221887, 0.0223378, 0.0225025", \
            "0.0301171, 0.0291231, 0.0293128, 0.029426" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0222439, 0.0223396, 0.0222696, 0.0223663", \
            "0.0256393, 0.0262202, 0.0262917, 0.0263286", \
            "0.0371786, 0.0374997, 0.0376774, 0.0377501", \
            "0.0783626, 0.0780598, 0.078232, 0.0783594" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00475467;
      rise_capacitance : 0.00475542;
      fall_capacitance : 0.00475392;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00899827;
      rise_capacitance : 0.00641704;
      fall_capacitance : 0.0115795;
    }
  }
}
