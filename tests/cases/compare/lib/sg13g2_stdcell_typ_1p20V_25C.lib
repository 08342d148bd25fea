/* A two by two stand-in for the kit's typical Liberty: the figures are read at the second slew and the first load. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0234, 0.039");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 90;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.05, 0.07", "0.14, 0.196");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.039");
          values ("0.04, 0.06", "0.11, 0.154");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.039");
          values ("0.06, 0.09", "0.17, 0.238");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.039");
          values ("0.07, 0.1", "0.18, 0.252");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.9, 0.9", "0.9, 1.26");
        }
        rise_transition (TIMING_DELAY_2x2) {
          values ("0.9, 0.9", "0.9, 1.26");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.9, 0.9", "0.9, 1.26");
        }
        fall_transition (TIMING_DELAY_2x2) {
          values ("0.9, 0.9", "0.9, 1.26");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.06, 0.08", "0.15, 0.21");
        }
        rise_transition (TIMING_DELAY_2x2) {
          values ("0.05, 0.07", "0.12, 0.168");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.07, 0.1", "0.18, 0.252");
        }
        fall_transition (TIMING_DELAY_2x2) {
          values ("0.08, 0.11", "0.19, 0.266");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0026;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0028;
    }
  }
}
