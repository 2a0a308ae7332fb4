# Stand-in abstract for the views tests: the macro has no SIZE line.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sdmlp_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sdmlp_and2_1 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sdmlp_and2_1

END LIBRARY
