* ============================================================================
* tap_strip_typical.cdl  Tap strip at its typical width
* ============================================================================

.SUBCKT tap_strip_typical VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
