* ============================================================================
* no_rx.spice  A netlist without cms_rx_1, for bench tests
* ============================================================================

.subckt cms_wtx_1 A Z VDD VSS
rz A Z 1k
.ends
