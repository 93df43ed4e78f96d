VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 100 ;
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
      LAYER met1 ;
        RECT 0.500 0.500 0.700 0.700 ;
    END
  END a
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 3.000 0.500 3.200 0.700 ;
    END
  END vss
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 4.000 3.000 ;
  END
END probe

END LIBRARY
