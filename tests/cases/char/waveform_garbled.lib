/* driver waveforms written wrong on purpose: erva_rise goes back in time, erva_fall has no 80% point,
   erva_short has a time too few, erva_level has its shares out of order */
library (garbled) {
  time_unit : "1ns";
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.1, 1");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "erva_rise";
    index_1 ("0.1, 1");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
    values ("0, 0.05, 0.04, 0.15, 0.3", "0, 0.5, 0.4, 1.5, 3");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "erva_fall";
    index_1 ("0.1, 1");
    index_2 ("0, 0.2, 0.5, 0.75, 1");
    values ("0, 0.05, 0.09, 0.15, 0.3", "0, 0.5, 0.9, 1.5, 3");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "erva_short";
    index_1 ("0.1, 1");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
    values ("0, 0.05, 0.09, 0.15", "0, 0.5, 0.9, 1.5");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "erva_level";
    index_1 ("0.1, 1");
    index_2 ("0, 0.5, 0.2, 0.8, 1");
    values ("0, 0.05, 0.09, 0.15, 0.3", "0, 0.5, 0.9, 1.5, 3");
  }
}
