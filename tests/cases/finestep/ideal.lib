/* Liberty of the ideal inverter of ideal_inv.spice at tt. Both transitions at (1.263 ns, 0.001 pF)
   are its hand value of S / 2; the other entries are not used. */
library (finestep_ideal) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (hc_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        rise_transition (ideal_2x2) {
          index_1 ("0.6408, 1.263");
          index_2 ("0.001, 0.0234");
          values ("0.3204, 0.3204", "0.6315, 0.6315");
        }
        fall_transition (ideal_2x2) {
          index_1 ("0.6408, 1.263");
          index_2 ("0.001, 0.0234");
          values ("0.3204, 0.3204", "0.6315, 0.6315");
        }
      }
    }
  }
}
