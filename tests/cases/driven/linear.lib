/* made by hand for tests/test_driven.py: every table is linear in slew and load, so a bilinear reading is exact */
library (linear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25.0;
  nom_voltage : 0.4;
  voltage_map (VDD, 0.4);
  voltage_map (VSS, 0.0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 100");
    index_2 ("0.0001, 0.1");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 100");
    index_2 ("0.0001, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 100");
    index_2 ("0.1, 100");
  }
  cell (INV_X1) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
"1.25, 201.05", \
"51.2, 251" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
"2.325, 302.025", \
"27.3, 327" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.91, 400.51", \
"10.9, 410.5" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
"1.12, 101.02", \
"21.1, 121" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
"0.001, 0.001", \
"0.001, 0.001" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
"0.001, 0.001", \
"0.001, 0.001" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    pin (A) {
      direction : input;
      capacitance : 0.0045;
      rise_capacitance : 0.004;
      fall_capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0045;
      rise_capacitance : 0.004;
      fall_capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
"3.55, 503.05", \
"53.5, 553" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
"4.65, 604.05", \
"54.6, 654" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
"2.23, 202.03", \
"32.2, 232" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
"1.81, 301.51", \
"11.8, 311.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
"0.001, 0.001", \
"0.001, 0.001" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
"0.001, 0.001", \
"0.001, 0.001" \
          );
        }
      }
    }
  }
  cell (DFF_PG) {
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0065;
      rise_capacitance : 0.006;
      fall_capacitance : 0.007;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
"10.15, 60.1", \
"110.05, 160" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
"20.21, 30.2", \
"220.01, 230" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
"-4.95, 25.02", \
"15.03, 45" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
"-6.9, 53.04", \
"33.06, 93" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0085;
      rise_capacitance : 0.008;
      fall_capacitance : 0.009;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
