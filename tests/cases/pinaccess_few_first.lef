VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_pins
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_pins 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN FEW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1 1.705 1.21 ;
    END
  END FEW
  PIN MANY
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 2 2.125 2.21 ;
    END
  END MANY
END pa_pins

END LIBRARY
