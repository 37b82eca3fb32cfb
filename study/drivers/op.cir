Operating points of the termination, the weak driver and the feedback inverter

* ============================================================================
* op.cir  DC operating points behind the driver sizes
* ============================================================================

.include corner.inc
.include cms_rx_1.sp
.include cms_wtx_1.inc
.include cms_otx_1.inc
.include line_doc.inc

vdd   vdd   0 {vsupply}
vhigh high  0 {vsupply}
vlow  low   0 0

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------

xtermination vm vm_y vdd 0 cms_rx_1

* ----------------------------------------------------------------------------
* Weak driver alone on the line, A high and A low
* ----------------------------------------------------------------------------

* Each driver has its own supply so that its current is read from it.
vweak1_vdd weak1_vdd 0 {vsupply}
vweak0_vss weak0_vss 0 0
xweak1  high w1_near weak1_vdd 0         cms_wtx_1
xweak0  low  w0_near vdd       weak0_vss cms_wtx_1
xline1  w1_near w1_far line_6mm
xline0  w0_near w0_far line_6mm
xrx1    w1_far  w1_y   vdd 0 cms_rx_1
xrx0    w0_far  w0_y   vdd 0 cms_rx_1

* ----------------------------------------------------------------------------
* Weak driver with four and eight fingers a stack, for the swing trade
* ----------------------------------------------------------------------------

.subckt weak_four A Z VDD VSS
XMNI   na       A   VSS      VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMPI   na       A   VDD      VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMPS   pu       na  VDD      VDD sg13_lv_pmos w=4.52u l=0.13u ng=4
XMPL   Z        Z   pu       VDD sg13_lv_pmos w=4.52u l=0.13u ng=4
XMNS   pd       na  VSS      VSS sg13_lv_nmos w=2.88u l=0.13u ng=4
XMNL   Z        Z   pd       VSS sg13_lv_nmos w=2.88u l=0.13u ng=4
.ends

.subckt weak_eight A Z VDD VSS
XMNI   na       A   VSS      VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMPI   na       A   VDD      VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMPS   pu       na  VDD      VDD sg13_lv_pmos w=9.04u l=0.13u ng=8
XMPL   Z        Z   pu       VDD sg13_lv_pmos w=9.04u l=0.13u ng=8
XMNS   pd       na  VSS      VSS sg13_lv_nmos w=5.76u l=0.13u ng=8
XMNL   Z        Z   pd       VSS sg13_lv_nmos w=5.76u l=0.13u ng=8
.ends

xfour1   high f1_near vdd 0 weak_four
xfour0   low  f0_near vdd 0 weak_four
xeight1  high e1_near vdd 0 weak_eight
xeight0  low  e0_near vdd 0 weak_eight
xline_f1 f1_near f1_far line_6mm
xline_f0 f0_near f0_far line_6mm
xline_e1 e1_near e1_far line_6mm
xline_e0 e0_near e0_far line_6mm
xrx_f1   f1_far  f1_y   vdd 0 cms_rx_1
xrx_f0   f0_far  f0_y   vdd 0 cms_rx_1
xrx_e1   e1_far  e1_y   vdd 0 cms_rx_1
xrx_e0   e0_far  e0_y   vdd 0 cms_rx_1

* ----------------------------------------------------------------------------
* Both drivers on the line, A high and A low
* ----------------------------------------------------------------------------

vstrong1_vdd strong1_vdd 0 {vsupply}
vstrong0_vdd strong0_vdd 0 {vsupply}
xboth_weak1   high b1_near vdd         0 cms_wtx_1
xboth_strong1 high b1_near strong1_vdd 0 cms_otx_1
xboth_weak0   low  b0_near vdd         0 cms_wtx_1
xboth_strong0 low  b0_near strong0_vdd 0 cms_otx_1
xline_b1 b1_near b1_far line_6mm
xline_b0 b0_near b0_far line_6mm
xrx_b1   b1_far  b1_y   vdd 0 cms_rx_1
xrx_b0   b0_far  b0_y   vdd 0 cms_rx_1

* ----------------------------------------------------------------------------
* Feedback inverter threshold
* ----------------------------------------------------------------------------

* Z of a strong driver is swept, and the threshold is where fb equals Z.
vprobe probe 0 0.6
xprobe low probe vdd 0 cms_otx_1

.save v(vm) v(probe) v(xprobe.fb)
.save v(f1_far) v(f0_far) v(e1_far) v(e0_far)
.save v(w1_near) v(w1_far) v(w0_near) v(w0_far) v(b1_near) v(b1_far) v(b0_near) v(b0_far)
.save i(vweak1_vdd) i(vweak0_vss) i(vstrong1_vdd) i(vstrong0_vdd)
.save @n.xtermination.xmnt0.nsg13_lv_nmos[gm] @n.xtermination.xmpt0.nsg13_lv_pmos[gm]
.save @n.xtermination.xmnt0.nsg13_lv_nmos[gds] @n.xtermination.xmpt0.nsg13_lv_pmos[gds]
.save @n.xtermination.xmnt0.nsg13_lv_nmos[ids] @n.xtermination.xmnt0.nsg13_lv_nmos[vth]
.save @n.xtermination.xmpt0.nsg13_lv_pmos[vth]
.save @n.xweak1.xmpl.nsg13_lv_pmos[vgs] @n.xweak1.xmpl.nsg13_lv_pmos[vth] @n.xweak1.xmpl.nsg13_lv_pmos[vds]
.save @n.xweak0.xmnl.nsg13_lv_nmos[vgs] @n.xweak0.xmnl.nsg13_lv_nmos[vth] @n.xweak0.xmnl.nsg13_lv_nmos[vds]
.save @n.xweak1.xmps.nsg13_lv_pmos[vds] @n.xweak0.xmns.nsg13_lv_nmos[vds]
.dc vprobe 0.3 0.9 0.5m

* ----------------------------------------------------------------------------
* Termination point and R_L
* ----------------------------------------------------------------------------

* Every figure but the threshold is independent of the sweep and read at 0.6 V.
.meas dc termination_v find v(vm) at=0.6
.meas dc gm_n   find @n.xtermination.xmnt0.nsg13_lv_nmos[gm]  at=0.6
.meas dc gm_p   find @n.xtermination.xmpt0.nsg13_lv_pmos[gm]  at=0.6
.meas dc gds_n  find @n.xtermination.xmnt0.nsg13_lv_nmos[gds] at=0.6
.meas dc gds_p  find @n.xtermination.xmpt0.nsg13_lv_pmos[gds] at=0.6
.meas dc vth_n  find @n.xtermination.xmnt0.nsg13_lv_nmos[vth] at=0.6
.meas dc vth_p  find @n.xtermination.xmpt0.nsg13_lv_pmos[vth] at=0.6
.meas dc termination_ua param='2e6*termination_idn'
.meas dc termination_idn find @n.xtermination.xmnt0.nsg13_lv_nmos[ids] at=0.6

* two devices of each type in the termination
.meas dc rl_ohm          param='1/(2*gm_n + 2*gm_p)'
.meas dc rl_with_gds_ohm param='1/(2*(gm_n + gm_p + gds_n + gds_p))'

* ----------------------------------------------------------------------------
* Weak driver
* ----------------------------------------------------------------------------

.meas dc weak_near_high find v(w1_near) at=0.6
.meas dc weak_near_low  find v(w0_near) at=0.6
.meas dc weak_far_high  find v(w1_far)  at=0.6
.meas dc weak_far_low   find v(w0_far)  at=0.6
.meas dc weak_up_ua     find par('-1e6*i(vweak1_vdd)') at=0.6
.meas dc weak_down_ua   find par('1e6*i(vweak0_vss)')  at=0.6
.meas dc weak_mv        param='1000*(weak_far_high - weak_far_low)'
.meas dc four_far_high  find v(f1_far) at=0.6
.meas dc four_far_low   find v(f0_far) at=0.6
.meas dc eight_far_high find v(e1_far) at=0.6
.meas dc eight_far_low  find v(e0_far) at=0.6
.meas dc weak_four_mv   param='1000*(four_far_high - four_far_low)'
.meas dc weak_eight_mv  param='1000*(eight_far_high - eight_far_low)'

* line-gated devices and switches, A high for PMOS and A low for NMOS
.meas dc line_p_vgs  find @n.xweak1.xmpl.nsg13_lv_pmos[vgs] at=0.6
.meas dc line_p_vth  find @n.xweak1.xmpl.nsg13_lv_pmos[vth] at=0.6
.meas dc line_n_vgs  find @n.xweak0.xmnl.nsg13_lv_nmos[vgs] at=0.6
.meas dc line_n_vth  find @n.xweak0.xmnl.nsg13_lv_nmos[vth] at=0.6
.meas dc switch_p_vds find @n.xweak1.xmps.nsg13_lv_pmos[vds] at=0.6
.meas dc switch_n_vds find @n.xweak0.xmns.nsg13_lv_nmos[vds] at=0.6

* ----------------------------------------------------------------------------
* Both drivers and the feedback inverter
* ----------------------------------------------------------------------------

.meas dc both_far_high find v(b1_far) at=0.6
.meas dc both_far_low  find v(b0_far) at=0.6
.meas dc both_mv       param='1000*(both_far_high - both_far_low)'
.meas dc settled_ratio param='both_mv/weak_mv'
.meas dc strong_high_ua find par('-1e6*i(vstrong1_vdd)') at=0.6
.meas dc strong_low_ua  find par('-1e6*i(vstrong0_vdd)') at=0.6
.meas dc fb_threshold_v find v(probe) when v(xprobe.fb)=v(probe)
.meas dc threshold_offset_mv  param='1000*(fb_threshold_v - termination_v)'
.end
