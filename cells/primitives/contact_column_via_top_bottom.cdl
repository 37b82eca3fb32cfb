* ============================================================================
* contact_column_via_top_bottom.cdl  Via1 column, 1.2 um, and its upturned copy
* ============================================================================

.SUBCKT contact_column_via_top_bottom A B
*.PININFO A:B B:B
.ENDS
