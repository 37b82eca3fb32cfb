* ============================================================================
* cms_rx_1.cdl  Shorted-inverter termination and amplifier, schematic
* ============================================================================

.SUBCKT cms_rx_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* termination, input shorted to output
MNT0 A A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNT1 A A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPT0 A A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MPT1 A A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* amplifier, matched to the termination
MNA0 amp A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA1 amp A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA0 amp A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MPA1 amp A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* gain pair, the termination's ratio
MNG0 s0 amp VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPG0 s0 amp VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MNG1 s1 s0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPG1 s1 s0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* output inverter
MNO Y s1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MPO Y s1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
