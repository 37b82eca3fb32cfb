VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garbled_number
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garbled_number 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1 0.585 1.2905 ;
    END
  END A
END garbled_number

END LIBRARY
