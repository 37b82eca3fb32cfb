* ============================================================================
* contact_column_activ.cdl  Activ column, 2.975 um
* ============================================================================

.SUBCKT contact_column_activ A VDD VSS
*.PININFO A:B VDD:B VSS:B
.ENDS
