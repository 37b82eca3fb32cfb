* ============================================================================
* contact_column_least_left_right.cdl  Least Activ column and its mirror
* ============================================================================

.SUBCKT contact_column_least_left_right A B VDD VSS
*.PININFO A:B B:B VDD:B VSS:B
.ENDS
