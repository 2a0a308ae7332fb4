VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN arrangements ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 16000 ) ;
ROW ROW_0 CoreSite 4800 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 4800 3780 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 4800 7560 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 4800 11340 FS DO 100 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - left_buffer sg13g2_buf_1 + PLACED ( 12480 0 ) N ;
    - chain0_stage0 sdmlp_and2_1 + PLACED ( 14400 0 ) N ;
    - right_buffer sg13g2_buf_1 + PLACED ( 27840 0 ) N ;
    - left_inverter sg13g2_inv_1 + PLACED ( 25920 3780 ) FS ;
    - chain0_stage1 sdmlp_xor2_1 + PLACED ( 27360 3780 ) FS ;
    - capture0 sg13g2_dfrbp_1 + PLACED ( 19200 7560 ) N ;
    - capture1 sg13g2_dfrbp_1 + PLACED ( 4800 11340 ) FS ;
    - spare_nand sg13g2_nand2_1 + PLACED ( 48000 11340 ) FS ;
END COMPONENTS
END DESIGN
