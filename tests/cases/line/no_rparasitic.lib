* Rparasitic of the kit's resistor models, TC1 on a continuation line

.subckt ptap1 1 2
.param TC1=0.1
.ends ptap1

