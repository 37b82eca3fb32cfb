* ============================================================================
* finger_stack_typical.cdl  PMOS stack, two fingers of two gates
* ============================================================================

.SUBCKT finger_stack_typical S D VDD VSS
*.PININFO S:B D:B VDD:B VSS:B
* gates not contacted
MP0 X0 G0 S  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP1 D  G1 X0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP2 X1 G2 D  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP3 S  G3 X1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
