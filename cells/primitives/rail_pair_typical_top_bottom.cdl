* ============================================================================
* rail_pair_typical_top_bottom.cdl  Rail pair, typical width, and its upturned copy
* ============================================================================

.SUBCKT rail_pair_typical_top_bottom VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
