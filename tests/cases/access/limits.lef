VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vertical_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vertical_limit 0 0 ;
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
END vertical_limit

MACRO vertical_narrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vertical_narrow 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 1 0.585 1.29 ;
    END
  END A
END vertical_narrow

MACRO vertical_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vertical_short 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1 0.585 1.285 ;
    END
  END A
END vertical_short

MACRO horizontal_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN horizontal_limit 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1 0.625 1.21 ;
    END
  END A
END horizontal_limit

MACRO horizontal_narrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN horizontal_narrow 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1 0.625 1.205 ;
    END
  END A
END horizontal_narrow

MACRO horizontal_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN horizontal_short 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 1 0.625 1.21 ;
    END
  END A
END horizontal_short

MACRO split_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN split_limit 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1 0.585 1.1 ;
        RECT 0.375 1.1 0.585 1.29 ;
    END
  END A
END split_limit

MACRO off_track
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN off_track 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1 0.87 1.3 ;
    END
  END A
END off_track

END LIBRARY
