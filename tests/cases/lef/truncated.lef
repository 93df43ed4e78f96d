VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO probe
  CLASS BLOCK ;
  FOREIGN probe ;
  ORIGIN 0 0 ;
  SIZE 4.000 BY 3.000 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
