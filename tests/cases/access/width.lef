VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whole_width
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN whole_width 0 0 ;
  SIZE 0.96 BY 3.36 ;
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
END whole_width

MACRO odd_width
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN odd_width 0 0 ;
  SIZE 0.965 BY 3.36 ;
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
END odd_width

END LIBRARY
