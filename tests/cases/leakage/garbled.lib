/* Leakage case cut off inside a cell group, written for tests/test_leakage.py */
library (erva_typ_0p40V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 0.4;
  voltage_map (VDD, 0.4);
  voltage_map (VNW, 0.4);
  voltage_map (VSS, 0.0);
  operating_conditions (typ_0p40V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 0.4;
  }
  default_operating_conditions : typ_0p40V_25C;
  cell (INV_X1) {
    area : 6.048;
    cell_leakage_power : 0.910209;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VNW) {
      pg_type : nwell;
      voltage_name : VNW;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.885797;
    }
    leakage_power () {
      when : "A";
      value : 0.93462;
    }
    pin (A) {
      direction : input;
      capacitance : 1.385;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (NAND2_X1) {
    area : 8.064;
    cell_leakage_power : 0.992529;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VNW) {
      pg_type : nwell;
      voltage_name : VNW;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
 