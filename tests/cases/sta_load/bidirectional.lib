library (bidirectional) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (load_only) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0, 100");
  }
  cell (pad) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (OE) {
      direction : input;
      capacitance : 0.01;
    }
    pin (PAD) {
      direction : inout;
      capacitance : 1.1;
      rise_capacitance : 1.0;
      fall_capacitance : 1.2;
      function : "A";
      three_state : "OE";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (load_only) {
          values ("0, 100", "0, 100");
        }
        cell_fall (load_only) {
          values ("0, 100", "0, 100");
        }
        rise_transition (load_only) {
          values ("0, 100", "0, 100");
        }
        fall_transition (load_only) {
          values ("0, 100", "0, 100");
        }
      }
    }
  }
}
