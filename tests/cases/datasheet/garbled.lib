/* a Liberty cut off inside a group, for tests/test_datasheet.py */
library (small_ff) {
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
