RC step that includes a file that is not there

* ============================================================================
* rc_missing_include.cir  RC step with a missing include
* ============================================================================

.include no_such_model.inc
vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 0.01n 10n
let final = v(out)[length(v(out)) - 1]
echo "odrac final = $&final"
.endc
.end
