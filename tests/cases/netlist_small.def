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
    - _10_ sg13g2_nor2_1 + PLACED ( 6240 3780 ) N ;
    - output2 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 7200 3780 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 8160 3780 ) N ;
END COMPONENTS
PINS 12 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal1 ( -1100 -820 ) ( 1100 820 )
        + FIXED ( 3880 7580 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal1 ( -1100 -820 ) ( 1100 820 )
        + FIXED ( 6480 7580 ) N ;
    - ck + NET ck + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1600 7640 ) N ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1600 360 ) N ;
    - rst_n + NET rst_n + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 2560 360 ) N ;
    - smon + NET smon + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 2560 7640 ) N ;
    - sout + NET sout + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 3520 7640 ) N ;
    - thru + NET thru + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 4480 7640 ) N ;
    - tm[0] + NET tm[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 3520 360 ) N ;
    - tm[1] + NET tm[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 4480 360 ) N ;
    - track + NET track + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 5440 360 ) N ;
    - wen + NET wen + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 5440 7640 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 480 7560 ) ( 9520 7560 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 3880 0 ) ( 3880 8000 ) ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 480 3780 ) ( 9520 3780 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 6480 0 ) ( 6480 8000 ) ;
END SPECIALNETS
NETS 12 ;
    - ck ( PIN ck ) ( output2 X ) + USE SIGNAL
      + ROUTED Metal2 ( 1600 7640 ) ( * 5000 ) ;
    - clk ( PIN clk ) ( mode\[0\]$_DFF_PN0_ CLK ) ( clkload0 A ) + USE CLOCK ;
    - mode\[0\] ( mode\[0\]$_DFF_PN0_ Q ) ( _10_ A )
      ( output2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 2400 4000 ) ( 6240 * ) ;
    - net1 ( input1 X ) ( mode\[0\]$_DFF_PN0_ D ) + USE SIGNAL ;
    - rst_n ( PIN rst_n ) ( mode\[0\]$_DFF_PN0_ RESET_B ) + USE SIGNAL ;
    - smon ( PIN smon ) ( _10_ Y ) + USE SIGNAL ;
    - sout ( PIN sout ) + USE SIGNAL ;
    - thru ( PIN thru ) + USE SIGNAL ;
    - tm[0] ( PIN tm[0] ) ( input1 A ) ( _10_ B ) + USE SIGNAL ;
    - tm[1] ( PIN tm[1] ) + USE SIGNAL ;
    - track ( PIN track ) + USE SIGNAL ;
    - wen ( PIN wen ) + USE SIGNAL ;
END NETS
END DESIGN
