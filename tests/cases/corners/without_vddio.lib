library (without_vddio) {
  /* a corner whose voltage_map has no VDDIO */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1uA";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1800;
  voltage_map (VCCD, 1800);
  voltage_map (VCCHIB, 1800);
  voltage_map (VSSD, 0);
  operating_conditions (tt_1p80v_3p30v_025C) {
    process : 1;
    temperature : 25;
    voltage : 1800;
  }
}
