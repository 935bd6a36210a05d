library (edges_tt) {
  cell (pts_inv_tap) {
    pin (A) { direction : input; max_transition : 700000; }
  }
  cell (pts_inv_clk) {
    pin (A) { direction : input; max_transition : 62500; }
  }
  cell (pts_tff) {
    pin (CLK) { direction : input; clock : true; max_transition : 40000; }
  }
}
