RC step with a measure that never triggers

* ============================================================================
* rc_never.cir  RC step, output never reaches 2 V
* ============================================================================

vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 0.01n 10n
meas tran never when v(out)=2 rise=1
let final = v(out)[length(v(out)) - 1]
echo "odrac final = $&final"
.endc
.end
