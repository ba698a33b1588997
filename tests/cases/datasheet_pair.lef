VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair 0 0 ;
  SIZE 100.000 BY 50.000 ;
  SYMMETRY X Y ;
  PIN ip
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 40.000 1.000 40.500 ;
    END
  END ip
  PIN oip
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 99.000 10.000 100.000 10.500 ;
      LAYER Metal4 ;
        RECT 99.000 20.000 100.000 20.500 ;
    END
  END oip
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 2.000 5.000 6.000 50.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 40.000 2.500 60.000 6.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 100.000 50.000 ;
  END
END pair

END LIBRARY
