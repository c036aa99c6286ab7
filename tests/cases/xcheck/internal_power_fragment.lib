/* Hand-written fragment for the internal_power checks (tests/test_xcheck.py): one XOR-like
   cell, pin A with a group per side state and the unconditioned max group, as the kit writes
   them. The test simulates nothing: its measurements equal the `when` groups' tables. */
library (xcheck_fragment) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (frag_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.05, 0.3");
  }
  cell (frag_xor2) {
    pin (X) {
      direction : "output";
      function : "(A^B)";
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (frag_power_3x3) {
          values ("0.010, 0.012, 0.030", "0.011, 0.013, 0.031", "0.020, 0.022, 0.040");
        }
        fall_power (frag_power_3x3) {
          values ("0.008, 0.009, 0.010", "0.009, 0.010, 0.011", "0.015, 0.016, 0.017");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (frag_power_3x3) {
          values ("0.012, 0.011, 0.025", "0.010, 0.014, 0.035", "0.018, 0.025, 0.045");
        }
        fall_power (frag_power_3x3) {
          values ("0.004, 0.012, 0.008", "0.010, 0.008, 0.015", "0.012, 0.020, 0.014");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (frag_power_3x3) {
          values ("0.012, 0.012, 0.030", "0.011, 0.014, 0.035", "0.020, 0.025, 0.045");
        }
        fall_power (frag_power_3x3) {
          values ("0.008, 0.012, 0.010", "0.010, 0.010, 0.015", "0.015, 0.020, 0.017");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
