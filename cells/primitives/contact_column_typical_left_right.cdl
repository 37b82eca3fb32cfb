* ============================================================================
* contact_column_typical_left_right.cdl  Via1 column and its mirror
* ============================================================================

.SUBCKT contact_column_typical_left_right A B
*.PININFO A:B B:B
.ENDS
