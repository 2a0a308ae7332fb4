# Stand-in abstract for the views tests: 29 sites wide, one row tall.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sdmlp_or2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sdmlp_or2_1 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sdmlp_or2_1

END LIBRARY
