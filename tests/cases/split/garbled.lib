library (garbled) {
  time_unit : "1ns";
  cell (pts_inv_std) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (pts_delay) {
          values ("1106, 2043.6", "1207.5, 2533.6");
        }
        cell_fall (pts_delay) {
          values ("fast, 940.45", "545.17, 1141.5");
        }
      }
    }
  }
}
