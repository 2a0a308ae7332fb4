# Stand-in abstract for the views tests: one hundredth of a micron taller than a row.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sdmlp_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sdmlp_and2_1 0 0 ;
  SIZE 12.96 BY 3.79 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sdmlp_and2_1

END LIBRARY
