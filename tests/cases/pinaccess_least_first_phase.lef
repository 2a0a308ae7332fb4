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
        RECT 1.175 1 2.185 1.21 ;
    END
  END P
END pa_bar

END LIBRARY
