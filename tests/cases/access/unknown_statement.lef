VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO unknown_statement
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN unknown_statement 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1 0.585 1.29 ;
    END
  END A
END unknown_statement

END LIBRARY
