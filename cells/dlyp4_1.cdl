* ============================================================================
* dlyp4_1.cdl  Four-tap delay line with a transmission-gate mux, schematic
* ============================================================================

.SUBCKT dlyp4_1 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
* delay chain, taps n1 n3 n5 n7
MN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP2 n2 n1 VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP3 n3 n2 VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
MN4 n4 n3 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP4 n4 n3 VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
MN5 n5 n4 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP5 n5 n4 VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
MN6 n6 n5 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP6 n6 n5 VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
MN7 n7 n6 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1 m=1
MP7 n7 n6 VDD VDD sg13_lv_pmos w=0.70u l=0.20u ng=1 m=1
* select inverters, one for each level-1 pair and one for level 2
MNS0 s0b0 S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPS0 s0b0 S0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNS1 s0b1 S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPS1 s0b1 S0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNS2 s1b S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPS2 s1b S1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* level 1 by S0, n1 or n3 to m0
MNA n1 s0b0 m0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPA n1 S0 m0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNB n3 S0 m0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPB n3 s0b0 m0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* level 1 by S0, n5 or n7 to m1
MNC n5 s0b1 m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPC n5 S0 m1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MND n7 S0 m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPD n7 s0b1 m1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* level 2 by S1, m0 or m1 to mo
MNE m0 s1b mo VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPE m0 S1 mo VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNF m1 S1 mo VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPF m1 s1b mo VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* output inverter
MNO X mo VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1
MPO X mo VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS
