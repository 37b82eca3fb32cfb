* ============================================================================
* tap_strip_least_left_right.cdl  Tap strip, least width, and its mirror
* ============================================================================

.SUBCKT tap_strip_least_left_right VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
