/* Valid case; each header test changes one line of it */
library (case_RVT_TT) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (CASE_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : CASE_0P7V_25C;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("1, 4");
  }
  lu_table_template (load_first_template_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 4");
    index_2 ("5, 20, 80");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000");
    index_2 ("0, 1, 2");
  }
  input_voltage (case_input) {
    vil : 0;
    vih : 0.7;
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "case:rise";
    index_1 ("10, 20");
    index_2 ("0, 0.5, 1");
    values ("0, 4, 10", "0, 8, 20");
  }
  normalized_driver_waveform (waveform_template_name) {
    index_1 ("10, 20");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 4, 10", \
      "0, 8, 20" \
    );
  }
}
