VERSION 5.8 ;
DESIGN segment ;
UNITS DISTANCE MICRONS 2000 ;
COMPONENTS 2 ;
    - source0 sg13g2_buf_1 + PLACED ( 0 0 ) N ;
    - sink0 sg13g2_buf_1 + PLACED ( 0 30000 ) N ;
END COMPONENTS
NETS 1 ;
    - wire0 ( source0 X ) ( sink0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 4000 ) ( * 29000 ) ;
END NETS
END DESIGN
