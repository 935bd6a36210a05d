library (edges_tt) {
  cell (pts_inv_min) {
    pin (A) { direction : input; max_transition : 700000; }
  }
  cell (pts_inv_std) {
    pin (A) { direction : input; max_transition : 62500; }
  }
}
