* ============================================================================
* tap_strip_typical_left_right.cdl  Tap strip, typical width, and its mirror
* ============================================================================

.SUBCKT tap_strip_typical_left_right VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
