* ============================================================================
* dly2_1_no_supply.spice  Delay cell with supply ports of other names
* ============================================================================

.subckt dly2_1 A X VPWR VGND
X0 mid A VPWR VPWR sg13_lv_pmos w=0.6u l=0.5u
X1 X mid VGND VGND sg13_lv_nmos w=0.5u l=0.13u
X2 mid A VGND VGND sg13_lv_nmos w=0.3u l=0.5u
X3 X mid VPWR VPWR sg13_lv_pmos w=1u l=0.13u
.ends dly2_1
