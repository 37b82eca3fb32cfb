RC step that prints an empty value

* ============================================================================
* rc_empty.cir  RC step with an empty result line
* ============================================================================

vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 0.01n 10n
echo "odrac final = "
.endc
.end
