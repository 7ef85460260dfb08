/* Hand-written case: the C-element form of the characteriser's output. Each delay and energy table is a plane in slew and load. */
library (hardcells_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.0, 0.1");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.0, 0.1");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.5");
  }
  cell (hc_celem_1) {
    area : 21.7728;
    cell_leakage_power : 600;
    leakage_power () {
      value : 400;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 550;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 800;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 900;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 500;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 450;
      when : "A&B&Y";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0014;
      internal_power () {
        when : "!B&!Y";
        rise_power (energy_2) {
          values ("-0.0014, -0.0015");
        }
        fall_power (energy_2) {
          values ("0.0014, 0.0015");
        }
      }
      internal_power () {
        when : "B&Y";
        rise_power (energy_2) {
          values ("-0.0012, -0.0013");
        }
        fall_power (energy_2) {
          values ("0.0015, 0.0015");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0011;
      internal_power () {
        when : "!A&!Y";
        rise_power (energy_2) {
          values ("-0.0014, -0.0015");
        }
        fall_power (energy_2) {
          values ("0.0017, 0.0017");
        }
      }
      internal_power () {
        when : "A&Y";
        rise_power (energy_2) {
          values ("-0.0003, -0.0003");
        }
        fall_power (energy_2) {
          values ("0.0005, 0.0005");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.162, 0.412", "0.75, 1.0");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.50", "0.09, 0.55");
        }
        cell_fall (delay_2x2) {
          values ("0.192, 0.592", "0.78, 1.18");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.40", "0.07, 0.43");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.178, 0.428", "1.06, 1.31");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.50", "0.10, 0.56");
        }
        cell_fall (delay_2x2) {
          values ("0.208, 0.608", "1.09, 1.49");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.40", "0.08, 0.44");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.0051, 0.0151", "0.010, 0.020");
        }
        fall_power (energy_2x2) {
          values ("0.0102, 0.0302", "0.020, 0.040");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.0056, 0.0156", "0.0105, 0.0205");
        }
        fall_power (energy_2x2) {
          values ("0.0097, 0.0297", "0.0195, 0.0395");
        }
      }
    }
  }
}
