VERSION 5.7 ;

MACRO sg13g2_nor2b_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B_N
    DIRECTION INPUT ;
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END sg13g2_nor2b_1

MACRO sg13g2_nor2_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END sg13g2_nor2_1

MACRO sg13g2_buf_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
END sg13g2_buf_1

MACRO sdmlp_and2_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN A_N
    DIRECTION INPUT ;
  END A_N
  PIN B
    DIRECTION INPUT ;
  END B
  PIN B_N
    DIRECTION INPUT ;
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
  END VDD
END sdmlp_and2_1

END LIBRARY
