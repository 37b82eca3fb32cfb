/* ==========================================================================
   trailing_text.lib  Library followed by a second group
   ========================================================================== */
library (garbled) {
  time_unit : "1ns";
}
cell (dly2_1) {
  area : 9.6768;
}
