RC step with a delay and a settled level

* ============================================================================
* rc_good.cir  RC step for a clean run
* ============================================================================

vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 0.01n 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let final = v(out)[length(v(out)) - 1]
echo "odrac delay = $&delay"
echo "odrac final = $&final"
.endc
.end
