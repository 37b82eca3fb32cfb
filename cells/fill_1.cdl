* ============================================================================
* fill_1.cdl  One-site filler, schematic
* ============================================================================

.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
