/* Probe cell for the Verilog writer. Rise and fall differ on every arc, no two arcs agree, the
   conditional arc of Y from A comes before its default one, and only the last entry of each table
   lies at the specify point (0.0966 ns, 0.0234 pF). */
library (probe) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (hc_probe_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "A & B";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.900, 0.910", "0.920, 0.511");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.903, 0.913", "0.923, 0.622");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.800, 0.810", "0.820, 0.111");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.803, 0.813", "0.823, 0.222");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.700, 0.710", "0.720, 0.144");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.703, 0.713", "0.723, 0.133");
        }
      }
    }
    pin (Z) {
      direction : "output";
      function : "A | B";
      timing () {
        related_pin : "B";
        cell_rise (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.600, 0.610", "0.620, 0.288");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.603, 0.613", "0.623, 0.177");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.500, 0.510", "0.520, 0.166");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.503, 0.513", "0.523, 0.255");
        }
      }
    }
  }
}
