/* A small library in the shape of ours: one tap, one flip-flop,
   3 by 3 delay tables and 2 by 2 constraints. */
library (hardcells_case) {
  comment : "hand-written case for the reader and the Verilog writer";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 27;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  // templates
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.01, 0.05, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 1.0");
    index_2 ("0.1, 1.0");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 1.0");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.01, 0.05, 0.1");
  }
  cell (hc_tap_case) {
    area : 3.6288;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (hc_dff_case_1) {
    area : 39.9168;
    cell_leakage_power : 0.52;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.10, 0.20, 0.35", \
                  "0.14, 0.26, 0.43", \
                  "0.20, 0.34, 0.52");
        }
        rise_transition (delay_3x3) {
          values ("0.03, 0.10, 0.19", \
                  "0.05, 0.12, 0.21", \
                  "0.08, 0.15, 0.24");
        }
        cell_fall (delay_4x4) {
          /* this table carries its own grid */
          index_1 ("0.1, 0.4, 1.0");
          index_2 ("0.01, 0.04, 0.1");
          values ("0.09, 0.17, 0.30", \
                  "0.12, 0.21, 0.36", \
                  "0.18, 0.28, 0.44");
        }
        fall_transition (delay_3x3) {
          values ("0.02, 0.08, 0.16", \
                  "0.04, 0.10, 0.18", \
                  "0.07, 0.13, 0.21");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ("0.0031, 0.0032, 0.0034", \
                  "0.0033, 0.0034, 0.0036", \
                  "0.0037, 0.0038, 0.0040");
        }
        fall_power (energy_3x3) {
          values ("0.0029, 0.0030, 0.0031", \
                  "0.0031, 0.0032, 0.0033", \
                  "0.0035, 0.0036, 0.0037");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.12, 0.30");
        }
        fall_constraint (width_2) {
          values ("0.10, 0.25");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.05, 0.03", \
                  "0.09, 0.07");
        }
        fall_constraint (constraint_2x2) {
          values ("0.06, 0.04", \
                  "0.11, 0.08");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.02, 0.04", \
                  "-0.01, 0.01");
        }
        fall_constraint (constraint_2x2) {
          values ("0.03, 0.05", \
                  "0.00, 0.02");
        }
      }
    }
  }
}
