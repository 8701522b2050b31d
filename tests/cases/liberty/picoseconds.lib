library (picoseconds) {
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
  voltage_map (VCCHIB, 1800);
  voltage_map (VDDIO, 3300);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  operating_conditions (tt_1p80v_3p30v_025C) {
    process : 1;
    temperature : 25;
    voltage : 1800;
  }
  lu_table_template (delay_2_by_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (sky130_fd_io__top_gpiov2) {
    area : 15000;
    pin (OUT) {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 36.793;
    }
    pin (PAD) {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      function : "OUT";
      capacitance : 1117.215;
      timing () {
        related_pin : OUT;
        timing_type : combinational;
        when : "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (delay_2_by_3) {
          index_1 ("260, 510");
          index_2 ("1497.51, 3462.42, 15579.7");
          values ("3368.3603, 3820.6229, 4994.6909", \
                  "3426.6416, 3877.9358, 5052.3372");
        }
        rise_transition (delay_2_by_3) {
          index_1 ("260, 510");
          index_2 ("1497.51, 3462.42, 15579.7");
          values ("1246.1472, 1319.4198, 2029.6265", \
                  "1245.8985, 1320.0194, 2031.8971");
        }
        cell_fall (delay_2_by_3) {
          index_1 ("260, 510");
          index_2 ("1497.51, 3462.42, 15579.7");
          values ("3550.1297, 3914.3662, 5410.5733", \
                  "3669.2858, 4033.7182, 5530.111");
        }
        fall_transition (delay_2_by_3) {
          index_1 ("260, 510");
          index_2 ("1497.51, 3462.42, 15579.7");
          values ("873.0613, 1023.3073, 2526.2548", \
                  "871.8306, 1023.1692, 2529.3769");
        }
      }
    }
  }
}
