/* Written for tests/test_sta_conditional.py. cond_slews.lib with a B->Y arc whose
   transition (0.09 ns) is wider than every A->Y arc's, so a slew of 0.09 ns on Y with
   B held comes from the held input's arc. */
library (side_slews) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : typical;

  operating_conditions (typical) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }

  cell (cond_xor) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A^B";

      /* B high, Y follows !A */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (scalar) { values ("0.08"); }
        cell_fall (scalar) { values ("0.08"); }
        rise_transition (scalar) { values ("0.02"); }
        fall_transition (scalar) { values ("0.02"); }
      }

      /* B low, Y follows A */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (scalar) { values ("0.12"); }
        cell_fall (scalar) { values ("0.12"); }
        rise_transition (scalar) { values ("0.06"); }
        fall_transition (scalar) { values ("0.06"); }
      }

      /* from B, held by case analysis in the test */
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.50"); }
        cell_fall (scalar) { values ("0.50"); }
        rise_transition (scalar) { values ("0.09"); }
        fall_transition (scalar) { values ("0.09"); }
      }

      /* unconditional */
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.10"); }
        cell_fall (scalar) { values ("0.10"); }
        rise_transition (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.04"); }
      }
    }
  }
}
