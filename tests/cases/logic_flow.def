VERSION 5.8 ;
DESIGN aw_modectl ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 9 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 3360 3780 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 4320 3780 ) N ;
    - FILLER_1_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 3360 7560 ) FS ;
    - _0_ sg13g2_inv_2 + PLACED ( 11520 3780 ) N ;
    - input1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 9600 3780 ) N ;
    - out_wb sg13g2_buf_2 + SOURCE TIMING + PLACED ( 14400 7560 ) FS ;
    - out_n sg13g2_buf_4 + SOURCE TIMING + PLACED ( 10560 7560 ) FS ;
    - out_w sg13g2_buf_2 + SOURCE TIMING + PLACED ( 14400 3780 ) N ;
    - out_nb sg13g2_buf_4 + SOURCE TIMING + PLACED ( 16800 3780 ) N ;
END COMPONENTS
END DESIGN
