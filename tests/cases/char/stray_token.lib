/* ==========================================================================
   stray_token.lib  Library with a stray closing parenthesis
   ========================================================================== */
library (garbled) {
  time_unit : "1ns";
  cell (dly2_1) {
    area : 9.6768;
    )
  }
}
