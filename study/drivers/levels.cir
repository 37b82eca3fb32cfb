Settled levels of Z on the extracted drivers and termination

* ============================================================================
* levels.cir  DC levels of Z for the logic check's stated swing
* ============================================================================

.include corner.inc
.include cms_wtx_1.spice
.include cms_otx_1.spice
.include cms_rx_1.spice

vdd  vdd 0 {vsupply}
vsel sel 0 0
ea   a   0 sel 0 {vsupply}

* ----------------------------------------------------------------------------
* Weak driver alone, and both drivers, on the termination
* ----------------------------------------------------------------------------

xweak     a zw vdd 0 cms_wtx_1
xtermw    zw yw vdd 0 cms_rx_1
xweak2    a zb vdd 0 cms_wtx_1
xstrong   a zb vdd 0 cms_otx_1
xtermb    zb yb vdd 0 cms_rx_1
xterm     vm ym vdd 0 cms_rx_1

* ----------------------------------------------------------------------------
* A low at sel 0, A high at sel 1
* ----------------------------------------------------------------------------

.dc vsel 0 1 1
.meas dc vm_v       find v(vm) at=0
.meas dc weak_low   find v(zw) at=0
.meas dc weak_high  find v(zw) at=1
.meas dc both_low   find v(zb) at=0
.meas dc both_high  find v(zb) at=1
.meas dc vm_share   param='vm_v / vsupply'
.end
