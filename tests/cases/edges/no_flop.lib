library (edges_tt) {
  cell (pts_inv_tap) {
    pin (A) { direction : input; max_transition : 700000; }
  }
  cell (pts_inv_clk) {
    pin (A) { direction : input; max_transition : 62500; }
  }
}
