# the block cut off before END DESIGN
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 20160 ) ;
ROW ROW_0 ugant_site 480 5040 N DO 15 BY 1 STEP 480 0 ;
ROW ROW_1 ugant_site 480 10080 FS DO 15 BY 1 STEP 480 0 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal2 ;
TRACKS Y 0 DO 48 STEP 420 LAYER Metal1 Metal2 ;
GCELLGRID X 0 DO 3 STEP 4800 ;
COMPONENTS 5 ;
    - u_n FIRST + SOURCE DIST + PLACED ( 480 5040 ) N ;
    - u_fs FIRST + PLACED ( 480 10080 ) FS ;
    - u_fn LAST + FIXED ( 1920 5040 ) FN ;
    - u_s MIDDLE
      + PLACED ( 5760 10080 ) S ;
    - u_free MIDDLE + UNPLACED ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1200 19800 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u_n A ) + USE SIGNAL
      + ROUTED Metal2 ( 1200 19800 ) ( 1200 5880 ) ;
END NETS
