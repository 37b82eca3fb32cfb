* ============================================================================
* tap_1.cdl  Well and substrate tie cell, schematic
* ============================================================================

.SUBCKT tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
