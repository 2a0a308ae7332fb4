VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50000 20000 ) ;
COMPONENTS 6 ;
    - convert0_true sg13g2_nor2b_1 + PLACED ( 0 0 ) N ;
    - convert0_false sg13g2_nor2_1 + PLACED ( 0 3780 ) FS ;
    - chain0_stage0 sdmlp_and2_1 + PLACED ( 20000 0 ) N ;
    - capture0 sg13g2_buf_1 + PLACED ( 40000 0 ) N ;
    - capture1 sg13g2_buf_1 + PLACED ( 40000 3780 ) FS ;
    - split1 sg13g2_buf_1 + PLACED ( 34000 3780 ) FS ;
END COMPONENTS
PINS 4 ;
    - pre + NET pre + DIRECTION INPUT + USE SIGNAL ;
    - in0 + NET in0 + DIRECTION INPUT + USE SIGNAL ;
    - out0 + NET out0 + DIRECTION OUTPUT + USE SIGNAL ;
    - out1 + NET out1 + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 9 ;
    - c0s0 ( chain0_stage0 Y ) ( capture0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 30000 1000 ) ( * 6000 )
      NEW Metal1 ( 30000 6000 ) Via1_YY ;
    - c0s0_n ( chain0_stage0 Y_N ) ( split1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 31000 1000 ) ( * 6000 ) ;
    - net9 ( convert0_true Y ) ( chain0_stage0 A ) ( chain0_stage0 B ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 1000 0 ) ( * 11000 )
      NEW Metal3 ( 2000 11000 ) ( 12000 * )
      NEW Metal2 ( 2000 11000 ) Via2_YX
      NEW Metal2 ( 2000 1000 ) RECT ( -100 0 100 200 ) ;
    - d0_n ( convert0_false Y ) ( chain0_stage0 A_N ) ( chain0_stage0 B_N ) + USE SIGNAL
      + ROUTED Metal2 ( 3000 1000 0 ) ( * 11000 )
      NEW Metal3 TAPER ( 3000 11000 ) ( 15000 * )
      NEW Metal2 ( 3000 11000 ) Via2_YX ;
    - in0 ( PIN in0 ) ( convert0_true B_N ) ( convert0_false B ) + USE SIGNAL ;
    - net7 ( split1 X ) ( capture1 A ) + USE SIGNAL
      + ROUTED Metal3 ( 33000 6000 ) ( 35000 * )
      NEW Metal2 ( 35000 6000 ) Via2_YX ;
    - out0 ( PIN out0 ) ( capture0 X ) + USE SIGNAL ;
    - out1 ( PIN out1 ) ( capture1 X ) + USE SIGNAL ;
    - pre ( PIN pre ) ( convert0_true A ) ( convert0_false A ) + USE SIGNAL ;
END NETS
END DESIGN
