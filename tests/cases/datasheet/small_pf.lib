/* small_ff.lib in ps, pF, pJ and nW, with its cell named as the kit inverter, for tests/test_datasheet.py; not kit data */
library (small_pf) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25.0;
  voltage_map (VDD, 1.2);
  voltage_map (VNW, 1.2);
  voltage_map (VSS, 0.0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200, 400");
    index_2 ("0.001, 0.002, 0.004");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200, 400");
    index_2 ("0.001, 0.002, 0.004");
  }
  cell (sg13g2_inv_1) {
    area : 6.048;
    cell_leakage_power : 0.0015;
    leakage_power () {
      when : "!A";
      value : 0.001;
    }
    leakage_power () {
      when : "A";
      value : 0.002;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("1000, 2000, 4000", "2000, 3000, 6000", "4000, 7000, 10000");
        }
        rise_transition (delay_3x3) {
          values ("150, 200, 300", "190, 240, 340", "270, 320, 420");
        }
        cell_fall (delay_3x3) {
          values ("1500, 2500, 4500", "2500, 3500, 6500", "4500, 7500, 10500");
        }
        fall_transition (delay_3x3) {
          values ("100, 120, 160", "120, 140, 180", "160, 180, 220");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.0002, 0.00022, 0.00026", "0.00021, 0.00023, 0.00027", "0.00023, 0.00025, 0.00029");
        }
        fall_power (energy_3x3) {
          values ("-3e-05, -2e-05, -1e-05", "-4e-05, -3e-05, -2e-05", "-5e-05, -4e-05, -3e-05");
        }
      }
    }
  }
}
