/* TEST DATA ONLY -- made-up numbers, not characterised, not a real cell.
   Written for tests/test_views_verilog.py in the layout of the kit's
   Liberty (units 1 ns, 1 pF, 1 pW). Delays follow base + 0.1*i_slew + 0.2*j_load. */
library (snippass_test_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TEST_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (leap_xor2_1) {
    area : 10.8864;
    cell_leakage_power : 100.0;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1100, 0.3100, 0.5100", \
            "0.2100, 0.4100, 0.6100", \
            "0.3100, 0.5100, 0.7100" \
          );
        }
        rise_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0500, 0.2500, 0.4500", \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500" \
          );
        }
        cell_fall (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0900, 0.2900, 0.4900", \
            "0.1900, 0.3900, 0.5900", \
            "0.2900, 0.4900, 0.6900" \
          );
        }
        fall_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0400, 0.2400, 0.4400", \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1200, 0.3200, 0.5200", \
            "0.2200, 0.4200, 0.6200", \
            "0.3200, 0.5200, 0.7200" \
          );
        }
        rise_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0500, 0.2500, 0.4500", \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500" \
          );
        }
        cell_fall (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1000, 0.3000, 0.5000", \
            "0.2000, 0.4000, 0.6000", \
            "0.3000, 0.5000, 0.7000" \
          );
        }
        fall_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0400, 0.2400, 0.4400", \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1300, 0.3300, 0.5300", \
            "0.2300, 0.4300, 0.6300", \
            "0.3300, 0.5300, 0.7300" \
          );
        }
        rise_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0500, 0.2500, 0.4500", \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500" \
          );
        }
        cell_fall (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1100, 0.3100, 0.5100", \
            "0.2100, 0.4100, 0.6100", \
            "0.3100, 0.5100, 0.7100" \
          );
        }
        fall_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0400, 0.2400, 0.4400", \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400", \
            "0.3400, 0.5400, 0.7400" \
          );
        }
        rise_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0500, 0.2500, 0.4500", \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500" \
          );
        }
        cell_fall (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1200, 0.3200, 0.5200", \
            "0.2200, 0.4200, 0.6200", \
            "0.3200, 0.5200, 0.7200" \
          );
        }
        fall_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0400, 0.2400, 0.4400", \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500", \
            "0.3500, 0.5500, 0.7500" \
          );
        }
        rise_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0500, 0.2500, 0.4500", \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500" \
          );
        }
        cell_fall (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1300, 0.3300, 0.5300", \
            "0.2300, 0.4300, 0.6300", \
            "0.3300, 0.5300, 0.7300" \
          );
        }
        fall_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0400, 0.2400, 0.4400", \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1600, 0.3600, 0.5600", \
            "0.2600, 0.4600, 0.6600", \
            "0.3600, 0.5600, 0.7600" \
          );
        }
        rise_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0500, 0.2500, 0.4500", \
            "0.1500, 0.3500, 0.5500", \
            "0.2500, 0.4500, 0.6500" \
          );
        }
        cell_fall (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400", \
            "0.3400, 0.5400, 0.7400" \
          );
        }
        fall_transition (TEST_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0400, 0.2400, 0.4400", \
            "0.1400, 0.3400, 0.5400", \
            "0.2400, 0.4400, 0.6400" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
