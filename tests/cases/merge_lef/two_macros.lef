# Two macros in one cell LEF
VERSION 5.7 ;
MACRO ONE
  CLASS CORE ;
  SIZE 0.480 BY 5.040 ;
END ONE
MACRO TWO
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
END TWO
END LIBRARY
