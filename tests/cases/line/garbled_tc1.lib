* Rparasitic of the kit's resistor models, TC1 on a continuation line

.subckt ptap1 1 2
.param TC1=0.1
.ends ptap1

.subckt Rparasitic 1 2
.param R=0 w=0 l=0
+ TC1=0.00x53 TC2=0
R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2
.ends Rparasitic
