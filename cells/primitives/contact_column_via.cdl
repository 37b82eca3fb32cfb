* ============================================================================
* contact_column_via.cdl  Via1 column, 1.2 um
* ============================================================================

.SUBCKT contact_column_via A
*.PININFO A:B
.ENDS
