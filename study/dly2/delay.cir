Delays of one dly2_1 sizing and of sg13g2_dlygate4sd1_1, schematic level

* ============================================================================
* delay.cir  dly2_1 sizing against the kit delay gate
* ============================================================================

.include corner.inc
.include cell.inc
.include sg13g2_dlygate4sd1_1.spice

* straight ramp whose 20% to 80% time is the 0.3294 ns slew of the kit tables
.param slew = 0.3294n
.param ramp = 'slew / 0.6'
.param load = 64.8f

vdd  vdd 0 {vsupply}
va   a   0 pwl(0 0 1n 0 {1n + ramp} {vsupply} 6n {vsupply} {6n + ramp} 0)
vc   c   0 pwl(0 0 1n 0 {1n + ramp} {vsupply} 6n {vsupply} {6n + ramp} 0)

* ----------------------------------------------------------------------------
* Cells, each with the same load
* ----------------------------------------------------------------------------

* cell.inc holds the subcircuit dly2 of the sizing, an even chain of inverters
xdut  a     x     vdd 0 dly2
cx    x     0     {load}
xkit  x_kit a     vdd 0 sg13g2_dlygate4sd1_1
ckit  x_kit 0     {load}

* input charge at the least table load, as the characteriser reads it
xcap  c     x_cap vdd 0 dly2
ccap  x_cap 0     1f

.tran 1p 11n

* ----------------------------------------------------------------------------
* 50% delays, 20% to 80% slews, input capacitance
* ----------------------------------------------------------------------------

.meas tran delay_rise    trig v(a) val='0.5 * vsupply' rise=1 targ v(x) val='0.5 * vsupply' rise=1
.meas tran delay_fall    trig v(a) val='0.5 * vsupply' fall=1 targ v(x) val='0.5 * vsupply' fall=1
.meas tran slew_rise     trig v(x) val='0.2 * vsupply' rise=1 targ v(x) val='0.8 * vsupply' rise=1
.meas tran slew_fall     trig v(x) val='0.8 * vsupply' fall=1 targ v(x) val='0.2 * vsupply' fall=1
.meas tran kit_rise      trig v(a) val='0.5 * vsupply' rise=1 targ v(x_kit) val='0.5 * vsupply' rise=1
.meas tran kit_fall      trig v(a) val='0.5 * vsupply' fall=1 targ v(x_kit) val='0.5 * vsupply' fall=1
.meas tran kit_slew_fall trig v(x_kit) val='0.8 * vsupply' fall=1 targ v(x_kit) val='0.2 * vsupply' fall=1
.meas tran charge_rise   integ i(vc) from=0.5n to=5.5n
.meas tran charge_fall   integ i(vc) from=5.5n to=11n
.meas tran capacitance   param='(abs(charge_rise) + abs(charge_fall)) / 2 / vsupply'
.end
