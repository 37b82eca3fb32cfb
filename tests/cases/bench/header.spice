* ============================================================================
* header.spice  Corner lines of a bench test with behavioural cells
* ============================================================================

.temp 25
.param vdd=1.2
