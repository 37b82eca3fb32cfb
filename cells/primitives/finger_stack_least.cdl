* ============================================================================
* finger_stack_least.cdl  NMOS finger stack at its least parameters
* ============================================================================

.SUBCKT finger_stack_least S D VDD VSS
*.PININFO S:B D:B VDD:B VSS:B
* gate not contacted
MN0 D G0 S VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
