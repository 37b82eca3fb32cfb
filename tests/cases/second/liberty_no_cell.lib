library (odrac_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (dlyp4_1) {
    area : 19.3536;
    pin (A) {
      direction : input;
      capacitance : 0.00257149;
    }
  }
}
