* ============================================================================
* contact_column_typical_top_bottom.cdl  Via1 column and its upturned copy
* ============================================================================

.SUBCKT contact_column_typical_top_bottom A B
*.PININFO A:B B:B
.ENDS
