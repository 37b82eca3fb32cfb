VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO overflow_number
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN overflow_number 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1 0.585 1e999999999 ;
    END
  END A
END overflow_number

END LIBRARY
