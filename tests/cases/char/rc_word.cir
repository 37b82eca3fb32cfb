RC step that prints a word for a value

* ============================================================================
* rc_word.cir  RC step with a result that is not a number
* ============================================================================

vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 0.01n 10n
echo "odrac final = settled"
.endc
.end
