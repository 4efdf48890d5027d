/* Hand-written test input for the mapping gate. Every figure in it is made up.
   The tables are scalar because ABC takes a gate's load slope from the first and the
   next-to-last load index, which coincide in a two-point table and give it a NaN delay. */
library (mapping_six) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 0.9;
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
    voltage : 0.9;
    temperature : 25;
  }

  cell (sg13g2_nand3_1) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.048"); }
        cell_fall (scalar) { values ("0.040"); }
        rise_transition (scalar) { values ("0.032"); }
        fall_transition (scalar) { values ("0.024"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.048"); }
        cell_fall (scalar) { values ("0.040"); }
        rise_transition (scalar) { values ("0.032"); }
        fall_transition (scalar) { values ("0.024"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.048"); }
        cell_fall (scalar) { values ("0.040"); }
        rise_transition (scalar) { values ("0.032"); }
        fall_transition (scalar) { values ("0.024"); }
      }
    }
  }

  cell (sg13g2_a21oi_2) {
    area : 14;
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.060"); }
        cell_fall (scalar) { values ("0.050"); }
        rise_transition (scalar) { values ("0.040"); }
        fall_transition (scalar) { values ("0.030"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.060"); }
        cell_fall (scalar) { values ("0.050"); }
        rise_transition (scalar) { values ("0.040"); }
        fall_transition (scalar) { values ("0.030"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.060"); }
        cell_fall (scalar) { values ("0.050"); }
        rise_transition (scalar) { values ("0.040"); }
        fall_transition (scalar) { values ("0.030"); }
      }
    }
  }

  cell (sg13g2_mux2_1) {
    area : 18;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.072"); }
        cell_fall (scalar) { values ("0.060"); }
        rise_transition (scalar) { values ("0.048"); }
        fall_transition (scalar) { values ("0.036"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.072"); }
        cell_fall (scalar) { values ("0.060"); }
        rise_transition (scalar) { values ("0.048"); }
        fall_transition (scalar) { values ("0.036"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.072"); }
        cell_fall (scalar) { values ("0.060"); }
        rise_transition (scalar) { values ("0.048"); }
        fall_transition (scalar) { values ("0.036"); }
      }
    }
  }

  cell (sg13g2_xor2_1) {
    area : 14;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.084"); }
        cell_fall (scalar) { values ("0.070"); }
        rise_transition (scalar) { values ("0.056"); }
        fall_transition (scalar) { values ("0.042"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.084"); }
        cell_fall (scalar) { values ("0.070"); }
        rise_transition (scalar) { values ("0.056"); }
        fall_transition (scalar) { values ("0.042"); }
      }
    }
  }

  cell (sg13g2_nor2b_1) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A+!B_N)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.096"); }
        cell_fall (scalar) { values ("0.080"); }
        rise_transition (scalar) { values ("0.064"); }
        fall_transition (scalar) { values ("0.048"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.096"); }
        cell_fall (scalar) { values ("0.080"); }
        rise_transition (scalar) { values ("0.064"); }
        fall_transition (scalar) { values ("0.048"); }
      }
    }
  }

  cell (sg13g2_inv_8) {
    area : 18;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.108"); }
        cell_fall (scalar) { values ("0.090"); }
        rise_transition (scalar) { values ("0.072"); }
        fall_transition (scalar) { values ("0.054"); }
      }
    }
  }
}
