* ============================================================================
* dly2_1.cdl  Four-inverter delay, schematic
* ============================================================================

.SUBCKT dly2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* narrow pair
MN0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN1 n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 n2 n1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* wide pair, long third stage
MN2 n3 n2 VSS VSS sg13_lv_nmos w=0.80u l=0.275u ng=1 m=1
MP2 n3 n2 VDD VDD sg13_lv_pmos w=1.25u l=0.275u ng=1 m=1
MN3 X n3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP3 X n3 VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1 m=1
.ENDS
