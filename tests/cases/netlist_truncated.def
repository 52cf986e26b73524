VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN nonslew_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
COMPONENTS 6 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 480 3780 ) N ;
    - input1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 1440 3780 ) N ;
    - mode\[0\]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 2400 3780 ) N ;
