# an unknown statement in UNITS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
  LENGTH MICRONS 1 ;
END UNITS

SITE ugant_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ugant_site

MACRO FIRST
  CLASS CORE ;
  FOREIGN FIRST ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ugant_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.494000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 1.410 0.135 0.400 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.095 2.370 1.305 2.370 1.305 3.800 1.095 3.800 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      CLASS CORE ;
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.600 0.400 0.800 1.000 ;
  END
END FIRST

MACRO MIDDLE
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
END MIDDLE

MACRO LAST
  CLASS CORE ;
  ORIGIN 0.100 -0.200 ;
  SIZE 3.840 BY 5.040 ;
END LAST

END LIBRARY
