/* Hand-written case: the tt case moved to ss, with longer delays and more leakage. */
library (hardcells_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.0, 0.02");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.5");
    index_2 ("0.01, 0.5");
  }
  lu_table_template (MPW_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.05");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.0, 0.02");
  }
  cell (hc_dff_basic_1) {
    area : 39.9168;
    cell_leakage_power : 0.3;
    leakage_power () {
      value : 2.5;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 4.5;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 2.25;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 3.5;
      when : "!CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_2) {
          values ("0.10, 0.14");
        }
        fall_constraint (MPW_2) {
          values ("0.12, 0.16");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0011;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.07, 0.05", "0.12, 0.10");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.08, 0.06", "0.11, 0.10");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.02, 0.01", "-0.06, -0.03");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.02, 0.04", "-0.01, 0.00");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (DELAY_2x2) {
          values ("0.29, 0.35", "0.33, 0.39");
        }
        rise_transition (DELAY_2x2) {
          values ("0.02, 0.10", "0.02, 0.10");
        }
        cell_fall (DELAY_2x2) {
          values ("0.34, 0.40", "0.38, 0.44");
        }
        fall_transition (DELAY_2x2) {
          values ("0.02, 0.08", "0.02, 0.08");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          values ("0.010, 0.014", "0.012, 0.016");
        }
        fall_power (POWER_2x2) {
          values ("0.011, 0.015", "0.013, 0.017");
        }
      }
    }
  }
}
