# Stand-in abstract for the views tests: the SIZE line has no height.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sdmlp_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sdmlp_and2_1 0 0 ;
  SIZE 12.96 BY ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sdmlp_and2_1

END LIBRARY
