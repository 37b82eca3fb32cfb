VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN no_size 0 0 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1 0.585 1.29 ;
    END
  END A
END no_size

END LIBRARY
