Settled line swing, weak driver alone and with the strong driver

* ============================================================================
* swing.cir  Settled swing and release of the strong driver
* ============================================================================

.include corner.inc
.include cms_rx_1.sp
.include cms_wtx_1.inc
.include cms_otx_1.inc
.include line_doc.inc

.param hold    = 150n
.param low_at  = {2n+hold}
.param high_at = {2.5n+2*hold}
.param early   = 20n

vdd   vdd  0 {vsupply}

* A falls at 2 ns and rises one hold later, 0.33 ns ramps
vdata data 0 pwl(0 {vsupply} 2n {vsupply} 2.33n 0 {2n+hold} 0 {2.33n+hold} {vsupply})

* ----------------------------------------------------------------------------
* Lanes
* ----------------------------------------------------------------------------

* weak driver alone
xweak_only  data   w_near vdd 0 cms_wtx_1
xline_weak  w_near w_far  line_6mm
xrx_weak    w_far  w_y    vdd 0 cms_rx_1
cy_weak     w_y    0      5f

* weak and strong drivers
xweak       data   b_near vdd 0 cms_wtx_1
xstrong     data   b_near vdd 0 cms_otx_1
xline_both  b_near b_far  line_6mm
xrx_both    b_far  b_y    vdd 0 cms_rx_1
cy_both     b_y    0      5f

* termination point
xreplica    vm     vm_y   vdd 0 cms_rx_1

.options method=gear
.save v(data) v(w_near) v(w_far) v(w_y) v(b_near) v(b_far) v(b_y) v(vm)
.save v(xstrong.pg) v(xstrong.ng)
.tran 1p {high_at} 0 20p

* ----------------------------------------------------------------------------
* Settled levels
* ----------------------------------------------------------------------------

.meas tran termination_v  find v(vm)     at={low_at}
.meas tran weak_far_low   find v(w_far)  at={low_at}
.meas tran weak_far_high  find v(w_far)  at={high_at}
.meas tran weak_near_low  find v(w_near) at={low_at}
.meas tran weak_near_high find v(w_near) at={high_at}
.meas tran both_far_low   find v(b_far)  at={low_at}
.meas tran both_far_high  find v(b_far)  at={high_at}
.meas tran both_near_low  find v(b_near) at={low_at}
.meas tran both_near_high find v(b_near) at={high_at}

* the same swing 20 ns before the end of each hold, to show it has settled
.meas tran weak_far_low_early  find v(w_far) at={low_at-early}
.meas tran weak_far_high_early find v(w_far) at={high_at-early}

.meas tran weak_mv        param='1000*(weak_far_high - weak_far_low)'
.meas tran weak_mv_early  param='1000*(weak_far_high_early - weak_far_low_early)'
.meas tran both_mv        param='1000*(both_far_high - both_far_low)'
.meas tran settled_ratio  param='both_mv/weak_mv'
.meas tran weak_near_mv   param='1000*(weak_near_high - weak_near_low)'
.meas tran both_near_mv   param='1000*(both_near_high - both_near_low)'

* ----------------------------------------------------------------------------
* Delay after a settled hold
* ----------------------------------------------------------------------------

.meas tran weak_fall trig v(data) val={vsupply/2} fall=1 targ v(w_y) val={vsupply/2} fall=1
.meas tran weak_rise trig v(data) val={vsupply/2} rise=1 targ v(w_y) val={vsupply/2} rise=1
.meas tran both_fall trig v(data) val={vsupply/2} fall=1 targ v(b_y) val={vsupply/2} fall=1
.meas tran both_rise trig v(data) val={vsupply/2} rise=1 targ v(b_y) val={vsupply/2} rise=1
.meas tran weak_delay_ps param='1e12*max(weak_fall, weak_rise)'
.meas tran both_delay_ps param='1e12*max(both_fall, both_rise)'

* ----------------------------------------------------------------------------
* Overdrive pulse after a settled hold
* ----------------------------------------------------------------------------

* gate of each output device past half the rail, A falling then rising
.meas tran pulse_n trig v(xstrong.ng) val={vsupply/2} rise=1 targ v(xstrong.ng) val={vsupply/2} fall=1
.meas tran pulse_p trig v(xstrong.pg) val={vsupply/2} fall=1 targ v(xstrong.pg) val={vsupply/2} rise=1
.meas tran pulse_n_ps param='1e12*pulse_n'
.meas tran pulse_p_ps param='1e12*pulse_p'
.end
