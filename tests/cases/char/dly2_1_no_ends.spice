* ============================================================================
* dly2_1_no_ends.spice  Delay cell cut off before its end line
* ============================================================================

.subckt dly2_1 A X VDD VSS
X0 mid A VDD VDD sg13_lv_pmos w=0.6u l=0.5u
X1 X mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 mid A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X3 X mid VDD VDD sg13_lv_pmos w=1u l=0.13u
