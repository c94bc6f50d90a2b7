/* tests/cases/datasheet/small_ff.lib with sg13g2_inv_1 beside INV_X1, its delays doubled, for tests/test_compare.py; VDD 1.2 is replaced by each corner's supply */
library (kit_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  nom_temperature : 25.0;
  voltage_map (VDD, 1.2);
  voltage_map (VNW, 1.2);
  voltage_map (VSS, 0.0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("1, 2, 4");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("1, 2, 4");
  }
  cell (INV_X1) {
    area : 6.048;
    cell_leakage_power : 1.5;
    leakage_power () {
      when : "!A";
      value : 1.0;
    }
    leakage_power () {
      when : "A";
      value : 2.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1, 2, 4", "2, 3, 6", "4, 7, 10");
        }
        rise_transition (delay_3x3) {
          values ("0.15, 0.2, 0.3", "0.19, 0.24, 0.34", "0.27, 0.32, 0.42");
        }
        cell_fall (delay_3x3) {
          values ("1.5, 2.5, 4.5", "2.5, 3.5, 6.5", "4.5, 7.5, 10.5");
        }
        fall_transition (delay_3x3) {
          values ("0.1, 0.12, 0.16", "0.12, 0.14, 0.18", "0.16, 0.18, 0.22");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.2, 0.22, 0.26", "0.21, 0.23, 0.27", "0.23, 0.25, 0.29");
        }
        fall_power (energy_3x3) {
          values ("-0.03, -0.02, -0.01", "-0.04, -0.03, -0.02", "-0.05, -0.04, -0.03");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 6.048;
    cell_leakage_power : 1.5;
    leakage_power () {
      when : "!A";
      value : 1.0;
    }
    leakage_power () {
      when : "A";
      value : 2.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("2, 4, 8", "4, 6, 12", "8, 14, 20");
        }
        rise_transition (delay_3x3) {
          values ("0.15, 0.2, 0.3", "0.19, 0.24, 0.34", "0.27, 0.32, 0.42");
        }
        cell_fall (delay_3x3) {
          values ("3, 5, 9", "5, 7, 13", "9, 15, 21");
        }
        fall_transition (delay_3x3) {
          values ("0.1, 0.12, 0.16", "0.12, 0.14, 0.18", "0.16, 0.18, 0.22");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.2, 0.22, 0.26", "0.21, 0.23, 0.27", "0.23, 0.25, 0.29");
        }
        fall_power (energy_3x3) {
          values ("-0.03, -0.02, -0.01", "-0.04, -0.03, -0.02", "-0.05, -0.04, -0.03");
        }
      }
    }
  }
}
