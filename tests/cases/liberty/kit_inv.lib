/* Hand-written case: a load cell with a round pin capacitance. */
library (kit_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : "output";
      function : "(!A)";
    }
  }
}
