# ============================================================================
# no_size.lef  Macro without a SIZE statement
# ============================================================================
VERSION 5.8 ;

MACRO dly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly2_1 0 0 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
END dly2_1

END LIBRARY
