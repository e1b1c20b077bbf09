# The good block with an unterminated quote in its divider character
VERSION 5.8 ;
DIVIDERCHAR "/ ;
BUSBITCHARS "[]" ;
DESIGN good ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 20160 ) ;
ROW ROW_0 ugant_site 480 5040 N DO 15 BY 1 STEP 480 0 ;
ROW ROW_1 ugant_site 480 10080 FS DO 15 BY 1 STEP 480 0 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 47 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 47 STEP 420 LAYER Metal2 ;
TRACKS X 0 DO 20 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 47 STEP 420 LAYER Metal3 ;
COMPONENTS 3 ;
    - fill0 FILL + SOURCE DIST + PLACED ( 480 5040 ) N ;
    - u1 STRIP + PLACED ( 960 5040 ) N ;
    - fill1 FILL + FIXED ( 2400 5040 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 1200 19800 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1200 19800 ) ( 1200 5880 ) ;
END NETS
END DESIGN
