* ============================================================================
* cms_otx_1.cdl  Dynamic-overdrive strong driver, schematic
* ============================================================================

.SUBCKT cms_otx_1 A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
* feedback inverter on the line
MNF fb Z VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MPF fb Z VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=2
* NAND2 (A, fb) to the pull-up gate
MNA0 xn A VSS VSS sg13_lv_nmos w=0.40u l=0.35u ng=1 m=1
MNA1 pg fb xn VSS sg13_lv_nmos w=0.40u l=0.35u ng=1 m=1
MPA0 pg A VDD VDD sg13_lv_pmos w=0.40u l=0.35u ng=1 m=1
MPA1 pg fb VDD VDD sg13_lv_pmos w=0.40u l=0.35u ng=1 m=1
* NOR2 (A, fb) to the pull-down gate, series PMOS in two fingers
MNO0 ng A VSS VSS sg13_lv_nmos w=0.40u l=0.50u ng=1 m=1
MNO1 ng fb VSS VSS sg13_lv_nmos w=0.40u l=0.50u ng=1 m=1
MPO0 xp A VDD VDD sg13_lv_pmos w=0.80u l=0.35u ng=1 m=1
MPO1 ng fb xp VDD sg13_lv_pmos w=0.80u l=0.35u ng=1 m=1
MPO2 xq A VDD VDD sg13_lv_pmos w=0.80u l=0.35u ng=1 m=1
MPO3 ng fb xq VDD sg13_lv_pmos w=0.80u l=0.35u ng=1 m=1
* output devices
MPD Z pg VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=3
MND Z ng VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=3
.ENDS
