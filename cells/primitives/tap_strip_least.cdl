* ============================================================================
* tap_strip_least.cdl  Tap strip at its least width
* ============================================================================

.SUBCKT tap_strip_least VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
