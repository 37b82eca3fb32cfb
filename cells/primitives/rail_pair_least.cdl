* ============================================================================
* rail_pair_least.cdl  Rail pair at its least width
* ============================================================================

.SUBCKT rail_pair_least VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
