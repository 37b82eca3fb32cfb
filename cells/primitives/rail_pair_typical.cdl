* ============================================================================
* rail_pair_typical.cdl  Rail pair at its typical width
* ============================================================================

.SUBCKT rail_pair_typical VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
