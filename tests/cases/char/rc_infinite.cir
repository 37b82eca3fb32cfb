RC step that prints an infinite value

* ============================================================================
* rc_infinite.cir  RC step with the logarithm of zero
* ============================================================================

vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 0.01n 10n
let final = log(0)
echo "odrac final = $&final"
.endc
.end
