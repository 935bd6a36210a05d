/* test fixture for tests/verilog.test: one cell, distinct numbers at every table point. */
library (pts_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  cell (pts_inv_std) {
    area : 9.522;
    pin (A) {
      direction : input;
      capacitance : 5.27;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (pts_delay) {
          index_1 ("100, 500, 2500, 12500");
          index_2 ("5, 15, 35, 80");
          values ("1111, 1121, 1131, 1141", \
                  "1211, 2268.2, 1231, 1241", \
                  "1311, 1321, 1331, 1341", \
                  "1411, 1421, 1431, 1441");
        }
        rise_transition (pts_delay) {
          index_1 ("100, 500, 2500, 12500");
          index_2 ("5, 15, 35, 80");
          values ("1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4");
        }
        cell_fall (pts_delay) {
          index_1 ("100, 500, 2500, 12500");
          index_2 ("5, 15, 35, 80");
          values ("2111, 2121, 2131, 2141", \
                  "2211, 1180.8, 2231, 2241", \
                  "2311, 2321, 2331, 2341", \
                  "2411, 2421, 2431, 2441");
        }
        fall_transition (pts_delay) {
          index_1 ("100, 500, 2500, 12500");
          index_2 ("5, 15, 35, 80");
          values ("1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4");
        }
      }
    }
  }
}
