* ============================================================================
* lane.spice  Behavioural lane and buffer for link bench tests
* ============================================================================

* The weak driver pushes 50 uA into Z, its sense following A.
.subckt cms_wtx_1 A Z VDD VSS
bdrive VSS Z i = 50u * tanh((v(A, VSS) - v(VDD, VSS) / 2) / 50m)
.ends

* No strong driver, only a leak from Z.
.subckt cms_otx_1 A Z VDD VSS
rleak Z VSS 100meg
.ends

* Y is high once A is 12 mV above the termination point and low once it is
* 20 mV below, 300 ps later; in between Y rests at half the supply.
.subckt cms_rx_1 A Y VDD VSS
emid mid VSS VDD VSS 0.5
rterm A mid 1k
bcompare raw VSS v = v(VDD, VSS) * (0.5 + 0.25 * tanh((v(A, mid) - 12m) / 0.2m)
+ + 0.25 * tanh((v(A, mid) + 20m) / 0.2m))
rsource raw sent 50
tdelay sent VSS received VSS z0=50 td=300p
rload received VSS 50
eout Y VSS received VSS 2
.ends

* A buffer of 100 ohm output resistance.
.subckt sg13g2_buf_8 X A VDD VSS
bout inner VSS v = v(VDD, VSS) * (0.5 + 0.5 * tanh((v(A, VSS) - v(VDD, VSS) / 2) / 20m))
rout inner X 100
cin A VSS 5f
.ends
