VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO left_edge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN left_edge 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.15 1 0.15 1.3 ;
    END
  END A
END left_edge

MACRO right_edge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN right_edge 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1 1.11 1.3 ;
    END
  END A
END right_edge

MACRO bottom_edge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bottom_edge 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 -0.2 0.66 0.1 ;
    END
  END A
END bottom_edge

MACRO top_edge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN top_edge 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE odrac_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 3.26 0.66 3.56 ;
    END
  END A
END top_edge

END LIBRARY
