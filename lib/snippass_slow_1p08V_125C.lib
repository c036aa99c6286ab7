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
    cell_leakage_power : 826.87;
    leakage_power () {
      value : 423.109;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1161.77;
      when : "!A&B";
    }
    leakage_power () {
      value : 1161.62;
      when : "A&!B";
    }
    leakage_power () {
      value : 560.99;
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
            "0.619504, 0.836712, 1.1655, 2.08861", \
            "0.689253, 0.907653, 1.23707, 2.16018", \
            "0.881837, 1.10272, 1.43357, 2.35671", \
            "1.25377, 1.47655, 1.80753, 2.73077" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.092426, 0.293698, 0.76415, 2.08706", \
            "0.0924315, 0.293819, 0.764142, 2.08706", \
            "0.0925293, 0.29376, 0.764102, 2.08705", \
            "0.0942432, 0.294024, 0.764056, 2.08706" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.24883, 0.448595, 0.766679, 1.65201", \
            "0.318556, 0.520927, 0.839522, 1.72482", \
            "0.491638, 0.694573, 1.01346, 1.89861", \
            "1.0241, 1.22746, 1.54671, 2.43167" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0517521, 0.274608, 0.699717, 1.89224", \
            "0.051749, 0.274489, 0.699711, 1.89224", \
            "0.0520378, 0.274624, 0.699735, 1.89223", \
            "0.0530962, 0.274749, 0.699606, 1.89214" \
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
            "0.553137, 0.769458, 1.09917, 2.02388", \
            "0.629023, 0.84685, 1.17727, 2.10199", \
            "0.907592, 1.12789, 1.4591, 2.38382", \
            "2.11293, 2.33685, 2.66769, 3.59198" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0936147, 0.293729, 0.764136, 2.08705", \
            "0.0936175, 0.293766, 0.764115, 2.08706", \
            "0.0937084, 0.29381, 0.764143, 2.08704", \
            "0.104052, 0.294617, 0.764113, 2.08705" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.559715, 0.763607, 1.08285, 1.96918", \
            "0.630778, 0.836048, 1.1561, 2.04254", \
            "0.805662, 1.01187, 1.33248, 2.219", \
            "1.19121, 1.39708, 1.71737, 2.60394" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0552258, 0.27537, 0.699851, 1.89235", \
            "0.055225, 0.275248, 0.699819, 1.89234", \
            "0.0552257, 0.275329, 0.699887, 1.89233", \
            "0.0552642, 0.27544, 0.699767, 1.8924" \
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
            "0.619504, 0.836712, 1.1655, 2.08861", \
            "0.689253, 0.907653, 1.23707, 2.16018", \
            "0.907592, 1.12789, 1.4591, 2.38382", \
            "2.11293, 2.33685, 2.66769, 3.59198" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0936147, 0.293729, 0.76415, 2.08706", \
            "0.0936175, 0.293819, 0.764142, 2.08706", \
            "0.0937084, 0.29381, 0.764143, 2.08705", \
            "0.104052, 0.294617, 0.764113, 2.08706" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.559715, 0.763607, 1.08285, 1.96918", \
            "0.630778, 0.836048, 1.1561, 2.04254", \
            "0.805662, 1.01187, 1.33248, 2.219", \
            "1.19121, 1.39708, 1.71737, 2.60394" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0552258, 0.27537, 0.699851, 1.89235", \
            "0.055225, 0.275248, 0.699819, 1.89234", \
            "0.0552257, 0.275329, 0.699887, 1.89233", \
            "0.0552642, 0.27544, 0.699767, 1.8924" \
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
            "0.569618, 0.786615, 1.11589, 2.03977", \
            "0.63938, 0.857884, 1.18789, 2.11177", \
            "0.834899, 1.05559, 1.38671, 2.31065", \
            "1.24467, 1.46657, 1.79782, 2.72184" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0923519, 0.293679, 0.764116, 2.08704", \
            "0.0923557, 0.293799, 0.764136, 2.08703", \
            "0.0924575, 0.293697, 0.764131, 2.08706", \
            "0.0936758, 0.293915, 0.764136, 2.08706" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.500782, 0.702973, 1.0212, 1.90696", \
            "0.571519, 0.776284, 1.0957, 1.98148", \
            "0.830864, 1.03627, 1.35608, 2.24183", \
            "1.91647, 2.12201, 2.4418, 3.32767" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0552252, 0.275333, 0.699875, 1.89235", \
            "0.0552254, 0.275385, 0.699815, 1.89235", \
            "0.0552278, 0.275346, 0.699894, 1.89234", \
            "0.0564411, 0.275661, 0.699893, 1.89234" \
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
            "0.500199, 0.718638, 1.04818, 1.97208", \
            "0.474102, 0.694198, 1.02501, 1.94892", \
            "0.47749, 0.698632, 1.0295, 1.95351", \
            "0.359634, 0.592629, 0.922749, 1.84656" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0935941, 0.293739, 0.764118, 2.08706", \
            "0.0936298, 0.293875, 0.7641, 2.08705", \
            "0.0974745, 0.293926, 0.764092, 2.08706", \
            "0.119477, 0.296017, 0.764228, 2.08703" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.24934, 0.449624, 0.768086, 1.65358", \
            "0.332772, 0.535389, 0.854525, 1.74013", \
            "0.591807, 0.795111, 1.11481, 2.00055", \
            "1.43134, 1.65596, 1.97755, 2.86298" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0517513, 0.274506, 0.699701, 1.89223", \
            "0.0517523, 0.274457, 0.69967, 1.89226", \
            "0.05245, 0.274479, 0.699721, 1.89224", \
            "0.0790947, 0.28671, 0.704724, 1.89318" \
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
            "0.569618, 0.786615, 1.11589, 2.03977", \
            "0.63938, 0.857884, 1.18789, 2.11177", \
            "0.834899, 1.05559, 1.38671, 2.31065", \
            "1.24467, 1.46657, 1.79782, 2.72184" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0935941, 0.293739, 0.764118, 2.08706", \
            "0.0936298, 0.293875, 0.764136, 2.08705", \
            "0.0974745, 0.293926, 0.764131, 2.08706", \
            "0.119477, 0.296017, 0.764228, 2.08706" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.500782, 0.702973, 1.0212, 1.90696", \
            "0.571519, 0.776284, 1.0957, 1.98148", \
            "0.830864, 1.03627, 1.35608, 2.24183", \
            "1.91647, 2.12201, 2.4418, 3.32767" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0552252, 0.275333, 0.699875, 1.89235", \
            "0.0552254, 0.275385, 0.699815, 1.89235", \
            "0.0552278, 0.275346, 0.699894, 1.89234", \
            "0.0790947, 0.28671, 0.704724, 1.89318" \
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
            "0.0137981, 0.0137688, 0.0137403, 0.0136957", \
            "0.0134179, 0.0134801, 0.0134829, 0.0133898", \
            "0.0134298, 0.01351, 0.0135511, 0.0134817", \
            "0.0141902, 0.0142617, 0.0143182, 0.0142672" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0106436, 0.010832, 0.0107097, 0.0106517", \
            "0.0109024, 0.01115, 0.0110447, 0.0109868", \
            "0.0137394, 0.0140215, 0.0139513, 0.0138721", \
            "0.0244479, 0.0247273, 0.0247296, 0.0246365" \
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
            "0.00777887, 0.00790472, 0.00807302, 0.00818969", \
            "0.00759658, 0.00767727, 0.00784687, 0.00797217", \
            "0.00762479, 0.00769401, 0.00783261, 0.00797951", \
            "0.00966735, 0.00956897, 0.00966124, 0.00977358" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183659, 0.018631, 0.0187419, 0.0189071", \
            "0.0182227, 0.0185131, 0.0186305, 0.0187501", \
            "0.0185311, 0.018877, 0.0190145, 0.0191286", \
            "0.0208007, 0.0211283, 0.0212409, 0.0213478" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0137981, 0.0137688, 0.0137403, 0.0136957", \
            "0.0134179, 0.0134801, 0.0134829, 0.0133898", \
            "0.0134298, 0.01351, 0.0135511, 0.0134817", \
            "0.0141902, 0.0142617, 0.0143182, 0.0142672" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0183659, 0.018631, 0.0187419, 0.0189071", \
            "0.0182227, 0.0185131, 0.0186305, 0.0187501", \
            "0.0185311, 0.018877, 0.0190145, 0.0191286", \
            "0.0244479, 0.0247273, 0.0247296, 0.0246365" \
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
            "0.0130513, 0.013052, 0.0131117, 0.0131568", \
            "0.01286, 0.0129364, 0.0130142, 0.013028", \
            "0.0127897, 0.0128853, 0.0129851, 0.0130216", \
            "0.0133067, 0.0133794, 0.0134769, 0.0135285" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0143456, 0.0146564, 0.0146837, 0.0146902", \
            "0.014228, 0.0145226, 0.0145651, 0.0145721", \
            "0.0164481, 0.0167595, 0.0168164, 0.0168232", \
            "0.0292538, 0.0295202, 0.0295958, 0.0296183" \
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
            "0.00771402, 0.00776983, 0.00784082, 0.00785057", \
            "0.00753537, 0.00760859, 0.00770215, 0.00772485", \
            "0.00792088, 0.00788247, 0.00795573, 0.00800975", \
            "0.0100276, 0.00984945, 0.00992044, 0.00999822" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0127734, 0.0129795, 0.0129478, 0.0129788", \
            "0.0132732, 0.0135571, 0.0135412, 0.0135417", \
            "0.0164484, 0.0167727, 0.0168105, 0.0168152", \
            "0.0271978, 0.0273921, 0.0274913, 0.0275259" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0130513, 0.013052, 0.0131117, 0.0131568", \
            "0.01286, 0.0129364, 0.0130142, 0.013028", \
            "0.0127897, 0.0128853, 0.0129851, 0.0130216", \
            "0.0133067, 0.0133794, 0.0134769, 0.0135285" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0143456, 0.0146564, 0.0146837, 0.0146902", \
            "0.014228, 0.0145226, 0.0145651, 0.0145721", \
            "0.0164484, 0.0167727, 0.0168164, 0.0168232", \
            "0.0292538, 0.0295202, 0.0295958, 0.0296183" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00406369;
      rise_capacitance : 0.00406281;
      fall_capacitance : 0.00406457;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00880222;
      rise_capacitance : 0.00601712;
      fall_capacitance : 0.0115873;
    }
  }
  cell (leap_xor2_1) {
    area : 18.144;
    cell_leakage_power : 695.933;
    leakage_power () {
      value : 856.942;
      when : "!A&!B";
    }
    leakage_power () {
      value : 466.054;
      when : "!A&B";
    }
    leakage_power () {
      value : 465.91;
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
            "0.665565, 0.929359, 1.33983, 2.4896", \
            "0.721531, 0.982658, 1.39331, 2.5431", \
            "0.994955, 1.25866, 1.67065, 2.82062", \
            "2.22274, 2.48763, 2.89969, 4.05026" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.10623, 0.360511, 0.94807, 2.59364", \
            "0.106227, 0.360522, 0.948055, 2.59363", \
            "0.106297, 0.360596, 0.948036, 2.59363", \
            "0.110619, 0.360787, 0.948045, 2.59362" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.344562, 0.579704, 0.965786, 2.04163", \
            "0.414857, 0.651919, 1.03965, 2.11612", \
            "0.591935, 0.829055, 1.21729, 2.29488", \
            "0.952434, 1.18908, 1.57732, 2.65528" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0513215, 0.326938, 0.848594, 2.3055", \
            "0.0513171, 0.326951, 0.848637, 2.30549", \
            "0.0514354, 0.32688, 0.848632, 2.3055", \
            "0.0515322, 0.326828, 0.848213, 2.30534" \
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
            "0.696815, 0.956402, 1.36665, 2.51796", \
            "0.765442, 1.02571, 1.43645, 2.58779", \
            "0.957727, 1.22158, 1.63415, 2.78536", \
            "1.32405, 1.59004, 2.00274, 3.15354" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.105618, 0.360558, 0.948028, 2.59362", \
            "0.10562, 0.360477, 0.948025, 2.59362", \
            "0.105714, 0.360473, 0.948066, 2.59365", \
            "0.108734, 0.36104, 0.948307, 2.59368" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.395295, 0.631571, 1.02012, 2.09914", \
            "0.456063, 0.694359, 1.08345, 2.16254", \
            "0.694838, 0.932812, 1.32157, 2.40066", \
            "1.54578, 1.7837, 2.17242, 3.25118" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.054169, 0.327344, 0.84884, 2.30557", \
            "0.0541683, 0.327344, 0.848876, 2.30555", \
            "0.0542134, 0.327325, 0.848815, 2.30557", \
            "0.0551167, 0.327682, 0.849017, 2.30557" \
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
            "0.696815, 0.956402, 1.36665, 2.51796", \
            "0.765442, 1.02571, 1.43645, 2.58779", \
            "0.994955, 1.25866, 1.67065, 2.82062", \
            "2.22274, 2.48763, 2.89969, 4.05026" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.10623, 0.360558, 0.94807, 2.59364", \
            "0.106227, 0.360522, 0.948055, 2.59363", \
            "0.106297, 0.360596, 0.948066, 2.59365", \
            "0.110619, 0.36104, 0.948307, 2.59368" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.395295, 0.631571, 1.02012, 2.09914", \
            "0.456063, 0.694359, 1.08345, 2.16254", \
            "0.694838, 0.932812, 1.32157, 2.40066", \
            "1.54578, 1.7837, 2.17242, 3.25118" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.054169, 0.327344, 0.84884, 2.30557", \
            "0.0541683, 0.327344, 0.848876, 2.30555", \
            "0.0542134, 0.327325, 0.848815, 2.30557", \
            "0.0551167, 0.327682, 0.849017, 2.30557" \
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
            "0.543918, 0.80205, 1.21099, 2.36154", \
            "0.553214, 0.816671, 1.22881, 2.37941", \
            "0.5872, 0.851119, 1.26375, 2.41451", \
            "0.550745, 0.824545, 1.23602, 2.38664" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.105578, 0.360441, 0.948023, 2.59364", \
            "0.105684, 0.360499, 0.948077, 2.59365", \
            "0.105934, 0.36052, 0.948045, 2.59363", \
            "0.134021, 0.361846, 0.94787, 2.59365" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.253292, 0.488316, 0.875143, 1.95159", \
            "0.329553, 0.565591, 0.95332, 2.03054", \
            "0.584348, 0.820935, 1.20936, 2.28767", \
            "1.40594, 1.66137, 2.05134, 3.12899" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0513184, 0.326964, 0.848647, 2.30548", \
            "0.0513183, 0.326976, 0.848583, 2.3055", \
            "0.0522302, 0.326993, 0.848642, 2.30549", \
            "0.0778051, 0.336349, 0.852451, 2.30582" \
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
            "0.673487, 0.93393, 1.34444, 2.49495", \
            "0.74281, 1.00447, 1.41546, 2.56601", \
            "0.921606, 1.18551, 1.59777, 2.74834", \
            "1.30034, 1.56524, 1.97761, 3.12828" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.106221, 0.360455, 0.948049, 2.59363", \
            "0.106224, 0.360592, 0.948035, 2.59362", \
            "0.106276, 0.360485, 0.948075, 2.59364", \
            "0.107339, 0.36057, 0.947995, 2.59364" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.440712, 0.675336, 1.06226, 2.14069", \
            "0.514878, 0.752292, 1.14042, 2.21884", \
            "0.780639, 1.01863, 1.40709, 2.4855", \
            "1.85, 2.08798, 2.47651, 3.55501" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0541697, 0.327294, 0.848825, 2.30557", \
            "0.0541692, 0.327332, 0.848867, 2.30555", \
            "0.054176, 0.327376, 0.848852, 2.30556", \
            "0.0554437, 0.32743, 0.848852, 2.30557" \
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
            "0.673487, 0.93393, 1.34444, 2.49495", \
            "0.74281, 1.00447, 1.41546, 2.56601", \
            "0.921606, 1.18551, 1.59777, 2.74834", \
            "1.30034, 1.56524, 1.97761, 3.12828" \
          );
        }
        rise_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.106221, 0.360455, 0.948049, 2.59364", \
            "0.106224, 0.360592, 0.948077, 2.59365", \
            "0.106276, 0.36052, 0.948075, 2.59364", \
            "0.134021, 0.361846, 0.947995, 2.59365" \
          );
        }
        cell_fall (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.440712, 0.675336, 1.06226, 2.14069", \
            "0.514878, 0.752292, 1.14042, 2.21884", \
            "0.780639, 1.01863, 1.40709, 2.4855", \
            "1.85, 2.08798, 2.47651, 3.55501" \
          );
        }
        fall_transition (snippass_delay_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0541697, 0.327294, 0.848825, 2.30557", \
            "0.0541692, 0.327332, 0.848867, 2.30555", \
            "0.054176, 0.327376, 0.848852, 2.30556", \
            "0.0778051, 0.336349, 0.852451, 2.30582" \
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
            "0.0116415, 0.0117536, 0.0117605, 0.0114965", \
            "0.0117177, 0.0117248, 0.0116975, 0.0114561", \
            "0.0124719, 0.0125368, 0.012595, 0.0125189", \
            "0.0161924, 0.0161517, 0.0162194, 0.01626" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0157468, 0.0161173, 0.0159492, 0.0159216", \
            "0.0155684, 0.0159067, 0.015847, 0.0158138", \
            "0.0160074, 0.0163315, 0.0162817, 0.016239", \
            "0.0182037, 0.0185168, 0.0185159, 0.0184776" \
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
            "0.00981069, 0.00962187, 0.00967826, 0.00964319", \
            "0.00959455, 0.00960564, 0.00966062, 0.00958235", \
            "0.009627, 0.00970067, 0.0098075, 0.00986314", \
            "0.0104184, 0.0104857, 0.0105754, 0.0106278" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0111074, 0.0114602, 0.0115335, 0.0115998", \
            "0.0113151, 0.0116538, 0.0117516, 0.0118259", \
            "0.0150773, 0.0153934, 0.0154638, 0.0155354", \
            "0.0298467, 0.0301219, 0.0301826, 0.0302217" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0116415, 0.0117536, 0.0117605, 0.0114965", \
            "0.0117177, 0.0117248, 0.0116975, 0.0114561", \
            "0.0124719, 0.0125368, 0.012595, 0.0125189", \
            "0.0161924, 0.0161517, 0.0162194, 0.01626" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0157468, 0.0161173, 0.0159492, 0.0159216", \
            "0.0155684, 0.0159067, 0.015847, 0.0158138", \
            "0.0160074, 0.0163315, 0.0162817, 0.016239", \
            "0.0298467, 0.0301219, 0.0301826, 0.0302217" \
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
            "0.00487826, 0.00493035, 0.00493382, 0.00474539", \
            "0.00463296, 0.00470319, 0.00476174, 0.00462731", \
            "0.00494172, 0.00496822, 0.00507062, 0.00508954", \
            "0.00689602, 0.0067474, 0.00681804, 0.00688665" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141419, 0.0144098, 0.0143761, 0.0144117", \
            "0.0145478, 0.0147787, 0.0147398, 0.0147726", \
            "0.0176359, 0.0179375, 0.0179482, 0.0179642", \
            "0.027935, 0.0281757, 0.0282467, 0.0282657" \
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
            "0.012749, 0.0126002, 0.0126245, 0.0124793", \
            "0.0125681, 0.0126079, 0.0126403, 0.0124789", \
            "0.0125119, 0.0125879, 0.0126706, 0.0126625", \
            "0.013001, 0.0130659, 0.0131512, 0.0131917" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0114699, 0.0117726, 0.0117765, 0.0117744", \
            "0.011412, 0.0117006, 0.0117113, 0.0117095", \
            "0.0137912, 0.0140936, 0.0141179, 0.014115", \
            "0.0262429, 0.0265102, 0.026557, 0.0265644" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.012749, 0.0126002, 0.0126245, 0.0124793", \
            "0.0125681, 0.0126079, 0.0126403, 0.0124789", \
            "0.0125119, 0.0125879, 0.0126706, 0.0126625", \
            "0.013001, 0.0130659, 0.0131512, 0.0131917" \
          );
        }
        fall_power (snippass_power_4x4_71782) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0141419, 0.0144098, 0.0143761, 0.0144117", \
            "0.0145478, 0.0147787, 0.0147398, 0.0147726", \
            "0.0176359, 0.0179375, 0.0179482, 0.0179642", \
            "0.027935, 0.0281757, 0.0282467, 0.0282657" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00480451;
      rise_capacitance : 0.00480552;
      fall_capacitance : 0.00480351;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00846997;
      rise_capacitance : 0.00592923;
      fall_capacitance : 0.0110107;
    }
  }
}
