/* Hand-written case: clock-to-Q of hc_dff_basic_1 at four points, typed in from a scratch ngspice run of
   its extracted netlist at tt, 1.2 V, 27 C (linear clock ramps, a plain capacitor on Q, reltol 1e-5). */
library (scratch_tt_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 27;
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
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (hc_dff_basic_1) {
    area : 39.9168;
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          values ("0.1833593, 0.2450262", "0.2171465, 0.2789121");
        }
        cell_fall (DELAY_2x2) {
          values ("0.2150605, 0.2633261", "0.2496384, 0.2978713");
        }
      }
    }
  }
}
