* ============================================================================
* contact_column_via_left_right.cdl  Via1 column, 1.2 um, and its mirror
* ============================================================================

.SUBCKT contact_column_via_left_right A B
*.PININFO A:B B:B
.ENDS
