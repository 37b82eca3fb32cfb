/* ==========================================================================
   no_library.lib  Cell group with no library around it
   ========================================================================== */
cell (dly2_1) {
  area : 9.6768;
}
