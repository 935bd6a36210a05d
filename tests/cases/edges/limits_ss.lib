library (edges_ss) {
  cell (pts_inv_tap) {
    pin (A) { direction : input; max_transition : 5e6; }
  }
  cell (pts_inv_clk) {
    pin (A) { direction : input; max_transition : 800000; }
  }
  cell (pts_tff) {
    pin (CLK) { direction : input; clock : true; max_transition : 150000; }
  }
}
