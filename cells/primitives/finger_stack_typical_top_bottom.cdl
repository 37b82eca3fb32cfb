* ============================================================================
* finger_stack_typical_top_bottom.cdl  Typical PMOS stack and its upturned copy
* ============================================================================

.SUBCKT finger_stack_typical_top_bottom S D VDD VSS
*.PININFO S:B D:B VDD:B VSS:B
* source column shared, gates not contacted
MP0 X0 G0 S  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP1 D  G1 X0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP2 X1 G2 D  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP3 S  G3 X1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP4 X2 G4 S  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP5 D  G5 X2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP6 X3 G6 D  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP7 S  G7 X3 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
