* ============================================================================
* cms_wtx_1.cdl  Weak driver of the current-mode link, schematic
* ============================================================================

.SUBCKT cms_wtx_1 A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
* input inverter
MNI nA A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPI nA A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* pull-down, six fingers of a switch at VSS and an NMOS gated by Z
MNS0 xn0 nA VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNL0 Z Z xn0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNS1 xn1 nA VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNL1 Z Z xn1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNS2 xn2 nA VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNL2 Z Z xn2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNS3 xn3 nA VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNL3 Z Z xn3 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNS4 xn4 nA VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNL4 Z Z xn4 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNS5 xn5 nA VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
MNL5 Z Z xn5 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
* pull-up, six fingers of a switch at VDD and a PMOS gated by Z
MPS0 xp0 nA VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPL0 Z Z xp0 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPS1 xp1 nA VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPL1 Z Z xp1 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPS2 xp2 nA VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPL2 Z Z xp2 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPS3 xp3 nA VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPL3 Z Z xp3 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPS4 xp4 nA VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPL4 Z Z xp4 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPS5 xp5 nA VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MPL5 Z Z xp5 VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
