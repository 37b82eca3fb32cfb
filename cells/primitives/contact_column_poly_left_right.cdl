* ============================================================================
* contact_column_poly_left_right.cdl  GatPoly column, 1.2 um, and its mirror
* ============================================================================

.SUBCKT contact_column_poly_left_right A B
*.PININFO A:B B:B
.ENDS
