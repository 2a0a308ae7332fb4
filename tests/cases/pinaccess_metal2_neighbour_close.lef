VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bar
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_bar 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1 1.705 1.21 ;
    END
  END P
  OBS
      LAYER Metal2 ;
        RECT 1.865 0.8 2.065 1.4 ;
  END
END pa_bar

END LIBRARY
