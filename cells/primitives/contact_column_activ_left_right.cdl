* ============================================================================
* contact_column_activ_left_right.cdl  Activ column, 2.975 um, and its mirror
* ============================================================================

.SUBCKT contact_column_activ_left_right A B VDD VSS
*.PININFO A:B B:B VDD:B VSS:B
.ENDS
