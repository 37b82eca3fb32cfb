* ============================================================================
* finger_stack_least_top_bottom.cdl  Least NMOS stack and its upturned copy
* ============================================================================

.SUBCKT finger_stack_least_top_bottom S D VDD VSS
*.PININFO S:B D:B VDD:B VSS:B
* drain shared, gates not contacted
MN0 D G0 S VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 D G1 S VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
