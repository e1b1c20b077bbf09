# The good block at 2000 units a micron
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN units2000 ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 19200 40320 ) ;
ROW ROW_0 ugant_site 960 10080 N DO 15 BY 1 STEP 960 0 ;
ROW ROW_1 ugant_site 960 20160 FS DO 15 BY 1 STEP 960 0 ;
TRACKS X 480 DO 20 STEP 960 LAYER Metal1 ;
TRACKS Y 840 DO 47 STEP 840 LAYER Metal1 ;
TRACKS X 480 DO 20 STEP 960 LAYER Metal2 ;
TRACKS Y 840 DO 47 STEP 840 LAYER Metal2 ;
TRACKS X 0 DO 20 STEP 960 LAYER Metal3 ;
TRACKS Y 840 DO 47 STEP 840 LAYER Metal3 ;
COMPONENTS 3 ;
    - fill0 FILL + SOURCE DIST + PLACED ( 960 10080 ) N ;
    - u1 STRIP + PLACED ( 1920 10080 ) N ;
    - fill1 FILL + FIXED ( 4800 10080 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -200 -720 ) ( 200 720 )
        + PLACED ( 2400 39600 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 2400 39600 ) ( 2400 11760 ) ;
END NETS
END DESIGN
