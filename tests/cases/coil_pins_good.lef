# Case of tests/test_coil_pins.py: IP abstract with rf, rfb, gate and src on its left edge
VERSION 5.7 ;
MACRO ip
  CLASS BLOCK ;
  ORIGIN 14.500 65.100 ;
  SIZE 339.090 BY 251.870 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal2 ;
        RECT -14.500 -65.100 -10.500 186.770 ;
    END
  END vss
  PIN rf
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -14.500 36.905 -12.500 39.905 ;
    END
  END rf
  PIN rfb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -14.500 31.905 -12.500 34.905 ;
    END
  END rfb
  PIN gate
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -14.500 7.000 -12.500 9.000 ;
    END
  END gate
  PIN src
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -14.500 2.000 -12.500 4.000 ;
    END
  END src
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 10.000 10.000 ;
  END
END ip
END LIBRARY
