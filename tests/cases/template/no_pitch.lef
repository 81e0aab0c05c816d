VERSION 5.8 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
END Metal2

END LIBRARY
