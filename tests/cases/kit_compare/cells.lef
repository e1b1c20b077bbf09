VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 5.040 ;
END TAP

MACRO CKINV2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
END CKINV2

MACRO WIDE
  CLASS CORE ;
  SIZE 3.840 BY 5.040 ;
END WIDE

END LIBRARY
