library (odrac_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (dly2_1) {
    area : 9.6768;
    pin (A) {
      direction : input;
      capacitance : 0.00501325;
      rise_capacitance : 0.00501291;
