* ============================================================================
* tap_strip_typical_top_bottom.cdl  Tap strip, typical width, and its upturned copy
* ============================================================================

.SUBCKT tap_strip_typical_top_bottom VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
