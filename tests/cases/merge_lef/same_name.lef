# A second cell LEF that holds a macro named WIDE
VERSION 5.7 ;
MACRO WIDE
  CLASS CORE ;
  SIZE 3.840 BY 5.040 ;
END WIDE
END LIBRARY
