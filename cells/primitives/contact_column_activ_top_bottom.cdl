* ============================================================================
* contact_column_activ_top_bottom.cdl  Activ column, 2.975 um, and its upturned copy
* ============================================================================

.SUBCKT contact_column_activ_top_bottom A B VDD VSS
*.PININFO A:B B:B VDD:B VSS:B
.ENDS
