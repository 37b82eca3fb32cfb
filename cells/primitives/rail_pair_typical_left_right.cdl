* ============================================================================
* rail_pair_typical_left_right.cdl  Rail pair, typical width, and its mirror
* ============================================================================

.SUBCKT rail_pair_typical_left_right VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
