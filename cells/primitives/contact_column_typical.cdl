* ============================================================================
* contact_column_typical.cdl  Via1 column, 0.80 um
* ============================================================================

.SUBCKT contact_column_typical A
*.PININFO A:B
.ENDS
