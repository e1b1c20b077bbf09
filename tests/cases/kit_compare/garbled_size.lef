VERSION 5.8 ;

MACRO CKINV2
  CLASS CORE ;
  SIZE 1.920 5.040 ;
END CKINV2

END LIBRARY
