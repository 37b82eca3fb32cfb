* ============================================================================
* dlyp4_1_continued.spice  Select delay cell with its ports on two lines
* ============================================================================

.subckt dlyp4_1 A S0 S1
+ X VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 X A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends dlyp4_1
