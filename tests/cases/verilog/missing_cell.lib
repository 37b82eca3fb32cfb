library (missing_cell) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tap_1) {
    area : 3.2256;
  }
  cell (fill_1) {
    area : 1.6128;
  }
}
