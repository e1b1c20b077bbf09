# Merged library with header blocks, comments, an inverter, a pin with two ports and a tap cell
VERSION 5.7 ;
NAMESCASESENSITIVE ON ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
  PIN pinComment STRING "# not a comment" ;
END PROPERTYDEFINITIONS

# Row site
SITE ugant_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ugant_site

MACRO INVA
  CLASS CORE ;
  FOREIGN INVA ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ugant_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.501800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.400 0.350 2.700 ;   # input strip
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.733400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 1.570 1.310 3.930 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
        RECT 0.530 2.990 0.690 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.530 0.220 0.690 2.170 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.800 0.400 0.900 1.000 ;
  END
END INVA

MACRO SPLIT
  CLASS CORE ;
  FOREIGN SPLIT ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ugant_site ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.735 0.385 0.945 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END SPLIT

MACRO TAPA
  CLASS CORE WELLTAP ;
  FOREIGN TAPA ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ugant_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.480 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END TAPA

END LIBRARY
