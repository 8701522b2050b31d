library (missing_supply) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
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
  nom_voltage : 1.8;
  voltage_map (VCCHIB, 1.8);
  voltage_map (VSSD, 0);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  cell (sky130_fd_io__top_gpiov2) {
    pin (OUT) {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
    }
    pin (PAD) {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSD;
    }
  }
}
