/* Leakage case for tests/test_leakage.py at 1.2 V, written for the test; the tests set the values from a DC run */
library (erva_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VNW, 1.2);
  voltage_map (VSS, 0.0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (INV_X1) {
    area : 6.048;
    cell_leakage_power : 9.92424;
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
      value : 12.3791;
    }
    leakage_power () {
      when : "A";
      value : 7.46939;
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
  cell (TAP_VNW) {
    area : 4.032;
    cell_leakage_power : 0;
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
  }
}
