cms_rx_1 step response from its termination point

* ============================================================================
* rx_step.cir  Receiver time to 10% of the rail after a step
* ============================================================================

.include corner.inc
.include cms_rx_1.sp

vdd   vdd  0 {vsupply}

* termination point
xreplica vm vm_y vdd 0 cms_rx_1

* step of 1 V at 1 ns, 10 ps rise, held past the 500 ps window
vstep step 0 pulse(0 1 1n 10p 10p 2n 10n)

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------

* Each input is forced to the termination point plus a step named in mV,
* so the termination inside the cell is overridden as by a line.
bup10    in_up10    0 v='v(vm) + 10m*v(step)'
bdown10  in_down10  0 v='v(vm) - 10m*v(step)'
bup15    in_up15    0 v='v(vm) + 15m*v(step)'
bdown15  in_down15  0 v='v(vm) - 15m*v(step)'
bup20    in_up20    0 v='v(vm) + 20m*v(step)'
bdown20  in_down20  0 v='v(vm) - 20m*v(step)'
bup25    in_up25    0 v='v(vm) + 25m*v(step)'
bdown25  in_down25  0 v='v(vm) - 25m*v(step)'
bup30    in_up30    0 v='v(vm) + 30m*v(step)'
bdown30  in_down30  0 v='v(vm) - 30m*v(step)'

xup10    in_up10    y_up10    vdd 0 cms_rx_1
xdown10  in_down10  y_down10  vdd 0 cms_rx_1
cup10    y_up10     0 5f
cdown10  y_down10   0 5f
xup15    in_up15    y_up15    vdd 0 cms_rx_1
xdown15  in_down15  y_down15  vdd 0 cms_rx_1
cup15    y_up15     0 5f
cdown15  y_down15   0 5f
xup20    in_up20    y_up20    vdd 0 cms_rx_1
xdown20  in_down20  y_down20  vdd 0 cms_rx_1
cup20    y_up20     0 5f
cdown20  y_down20   0 5f
xup25    in_up25    y_up25    vdd 0 cms_rx_1
xdown25  in_down25  y_down25  vdd 0 cms_rx_1
cup25    y_up25     0 5f
cdown25  y_down25   0 5f
xup30    in_up30    y_up30    vdd 0 cms_rx_1
xdown30  in_down30  y_down30  vdd 0 cms_rx_1
cup30    y_up30     0 5f
cdown30  y_down30   0 5f

.tran 1p 2.5n 0 2p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* A receiver resolves its step when Y is within 10% of the rail 500 ps
* after the step, so every time below must be under 500 ps.
.meas tran termination_v find v(vm) at=0.9n
.meas tran up10   trig v(step) val=0.5 rise=1 targ v(y_up10)   val={0.9*vsupply} rise=1
.meas tran down10 trig v(step) val=0.5 rise=1 targ v(y_down10) val={0.1*vsupply} fall=1
.meas tran up15   trig v(step) val=0.5 rise=1 targ v(y_up15)   val={0.9*vsupply} rise=1
.meas tran down15 trig v(step) val=0.5 rise=1 targ v(y_down15) val={0.1*vsupply} fall=1
.meas tran up20   trig v(step) val=0.5 rise=1 targ v(y_up20)   val={0.9*vsupply} rise=1
.meas tran down20 trig v(step) val=0.5 rise=1 targ v(y_down20) val={0.1*vsupply} fall=1
.meas tran up25   trig v(step) val=0.5 rise=1 targ v(y_up25)   val={0.9*vsupply} rise=1
.meas tran down25 trig v(step) val=0.5 rise=1 targ v(y_down25) val={0.1*vsupply} fall=1
.meas tran up30   trig v(step) val=0.5 rise=1 targ v(y_up30)   val={0.9*vsupply} rise=1
.meas tran down30 trig v(step) val=0.5 rise=1 targ v(y_down30) val={0.1*vsupply} fall=1
.meas tran step10mv_ps  param='1e12*max(up10, down10)'
.meas tran step15mv_ps  param='1e12*max(up15, down15)'
.meas tran step20mv_ps  param='1e12*max(up20, down20)'
.meas tran step25mv_ps  param='1e12*max(up25, down25)'
.meas tran step30mv_ps  param='1e12*max(up30, down30)'
.end

