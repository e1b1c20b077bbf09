# A cell LEF with a letter O in its SIZE
VERSION 5.7 ;
MACRO GARBLED
  CLASS CORE ;
  SIZE 0.48O BY 5.040 ;
END GARBLED
END LIBRARY
