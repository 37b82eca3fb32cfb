* ============================================================================
* dly2_1.cdl  Cascaded-inverter delay, schematic
* ============================================================================

.SUBCKT dly2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* slow stage
MN0 mid A VSS VSS sg13_lv_nmos w=0.30u l=0.55u ng=1 m=1
MP0 mid A VDD VDD sg13_lv_pmos w=0.46u l=0.55u ng=1 m=1
* output stage, two fingers
MN1 X mid VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=2
MP1 X mid VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=2
.ENDS
