* ============================================================================
* contact_column_poly_top_bottom.cdl  GatPoly column, 1.2 um, and its upturned copy
* ============================================================================

.SUBCKT contact_column_poly_top_bottom A B
*.PININFO A:B B:B
.ENDS
