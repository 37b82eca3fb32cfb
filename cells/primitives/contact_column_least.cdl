* ============================================================================
* contact_column_least.cdl  One Cont on Activ beside a tap strip
* ============================================================================

.SUBCKT contact_column_least A VDD VSS
*.PININFO A:B VDD:B VSS:B
.ENDS
