* ============================================================================
* contact_column_least_top_bottom.cdl  Least Activ column and its upturned copy
* ============================================================================

.SUBCKT contact_column_least_top_bottom A B VDD VSS
*.PININFO A:B B:B VDD:B VSS:B
.ENDS
