/* ==========================================================================
   unclosed_brace.lib  Library whose last brace is missing
   ========================================================================== */
library (garbled) {
  time_unit : "1ns";
  cell (dly2_1) {
    area : 9.6768;
  }
