VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_strap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_strap 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1 1 1.2 1.765 ;
    END
  END P
END pa_strap

END LIBRARY
