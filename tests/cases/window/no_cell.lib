library (window_case) {
  cell (rg_inv_1) {
    pin (CW) {
      direction : input;
      capacitance : 0.0025;
    }
  }
}
