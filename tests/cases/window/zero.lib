library (window_case) {
  cell (rg_xedff_1) {
    pin (CW) {
      direction : input;
      capacitance : 0;
    }
  }
}
