# A small LEF of dac8 for the datasheet tests: the outline and layers of the built cell, with one
# made-up rectangle per pin and one obstruction
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dac8
  CLASS BLOCK ;
  FOREIGN dac8 ;
  ORIGIN 1.775 47.750 ;
  SIZE 74.795 BY 169.150 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 -37.800 72.000 -37.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -1.775 -47.750 73.020 -47.090 ;
    END
  END VSS
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.930 -12.500 25.210 -11.200 ;
    END
  END IREF
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.070 -46.600 29.350 -45.880 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.290 -46.600 32.570 -45.880 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.510 -46.600 35.790 -45.880 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.730 -46.600 39.010 -45.880 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.950 -46.600 42.230 -45.880 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.170 -46.600 45.450 -45.880 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.390 -46.600 48.670 -45.880 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 51.610 -46.600 51.890 -45.880 ;
    END
  END D7
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.000 -21.730 72.000 -21.450 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.000 -22.410 72.000 -22.130 ;
      LAYER met2 ;
        RECT 60.000 -22.410 60.280 -20.000 ;
    END
  END OUTN
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 70.000 120.000 ;
  END
END dac8

END LIBRARY
