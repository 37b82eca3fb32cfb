* ============================================================================
* tap_strip_least_top_bottom.cdl  Tap strip, least width, and its upturned copy
* ============================================================================

.SUBCKT tap_strip_least_top_bottom VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
