* ============================================================================
* rx_up20_down12_delay300.spice  Behavioural stand-in for cms_rx_1 in bench tests
* ============================================================================

* Y is high once A is 20 mV above the termination point and low once it is
* 12 mV below, 300 ps later; in between Y rests at half the supply.
.subckt cms_rx_1 A Y VDD VSS
emid mid VSS VDD VSS 0.5
rterm A mid 1k
bcompare raw VSS v = v(VDD, VSS) * (0.5 + 0.25 * tanh((v(A, mid) - 20m) / 0.2m)
+ + 0.25 * tanh((v(A, mid) + 12m) / 0.2m))
rsource raw sent 50
tdelay sent VSS received VSS z0=50 td=300p
rload received VSS 50
eout Y VSS received VSS 2
.ends
