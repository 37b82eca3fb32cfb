* ============================================================================
* rail_pair_least_top_bottom.cdl  Rail pair, least width, and its upturned copy
* ============================================================================

.SUBCKT rail_pair_least_top_bottom VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
