* ============================================================================
* rail_pair_least_left_right.cdl  Rail pair, least width, and its mirror
* ============================================================================

.SUBCKT rail_pair_least_left_right VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
