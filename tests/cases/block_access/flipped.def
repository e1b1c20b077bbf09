# STRIP in each flip on two rows, the second row flipped, with the Metal2 tracks given as two patterns and a line of two layers
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flipped ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 20160 ) ;
ROW ROW_0 ugant_site 480 5040 N DO 15 BY 1 STEP 480 0 ;
ROW ROW_1 ugant_site 480 10080 FS DO 15 BY 1 STEP 480 0 ;
TRACKS X 240 DO 6 STEP 480 LAYER Metal2 Metal3 ;
TRACKS X 3120 DO 14 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 47 STEP 420 LAYER Metal1 ;
COMPONENTS 4 ;
    - u_n STRIP + PLACED ( 960 5040 ) N ;
    - u_fn STRIP + PLACED ( 2880 5040 ) FN ;
    - u_fs STRIP + PLACED ( 960 10080 ) FS ;
    - u_s STRIP + PLACED ( 4800 10080 ) S ;
END COMPONENTS
END DESIGN
