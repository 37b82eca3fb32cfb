* ============================================================================
* contact_column_poly.cdl  GatPoly column, 1.2 um
* ============================================================================

.SUBCKT contact_column_poly A
*.PININFO A:B
.ENDS
