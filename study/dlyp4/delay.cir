Delays of the extracted dlyp4_1 and of sg13g2_dlygate4sd1_1 at one select state

* ============================================================================
* delay.cir  A to X delays and X slews of dlyp4_1 and the kit cell
* ============================================================================

.include corner.inc
.include select.inc
.include dlyp4_1.spice
.include sg13g2_dlygate4sd1_1.spice

* straight ramp whose 20% to 80% time is the 0.3294 ns slew of the kit tables
.param slew = 0.3294n
.param ramp = 'slew / 0.6'
.param load = 64.8f

vdd  vdd 0 {vsupply}
vs0  s0  0 {s0 * vsupply}
vs1  s1  0 {s1 * vsupply}
va   a   0 pwl(0 0 1n 0 {1n + ramp} {vsupply} 6n {vsupply} {6n + ramp} 0)

* ----------------------------------------------------------------------------
* Cells, each with the same load
* ----------------------------------------------------------------------------

xdut  a s0 s1 x vdd 0 dlyp4_1
cx    x  0 {load}
xkit  x_kit a vdd 0 sg13g2_dlygate4sd1_1
ckit  x_kit 0 {load}

.tran 1p 11n

* ----------------------------------------------------------------------------
* 50% delays and 20% to 80% slews
* ----------------------------------------------------------------------------

.meas tran input_slew    trig v(a) val='0.2 * vsupply' rise=1 targ v(a) val='0.8 * vsupply' rise=1
.meas tran delay_rise    trig v(a) val='0.5 * vsupply' rise=1 targ v(x) val='0.5 * vsupply' rise=1
.meas tran delay_fall    trig v(a) val='0.5 * vsupply' fall=1 targ v(x) val='0.5 * vsupply' fall=1
.meas tran slew_rise     trig v(x) val='0.2 * vsupply' rise=1 targ v(x) val='0.8 * vsupply' rise=1
.meas tran slew_fall     trig v(x) val='0.8 * vsupply' fall=1 targ v(x) val='0.2 * vsupply' fall=1
.meas tran kit_rise      trig v(a) val='0.5 * vsupply' rise=1 targ v(x_kit) val='0.5 * vsupply' rise=1
.meas tran kit_fall      trig v(a) val='0.5 * vsupply' fall=1 targ v(x_kit) val='0.5 * vsupply' fall=1
.meas tran kit_slew_rise trig v(x_kit) val='0.2 * vsupply' rise=1 targ v(x_kit) val='0.8 * vsupply' rise=1
.meas tran kit_slew_fall trig v(x_kit) val='0.8 * vsupply' fall=1 targ v(x_kit) val='0.2 * vsupply' fall=1
.meas tran fall_by_rise  param='delay_fall / delay_rise'
.end
