library (window_case) {
  cell (rg_xedff_1) {
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
    }
  }
}
