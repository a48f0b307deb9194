VERSION 5.7 ;
MACRO pieces
  CLASS CORE ;
  SIZE 2.400 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.420 0.825 2.440 ;
        RECT 2.535 2.180 2.745 3.200 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 1.000 1.210 2.000 ;
        RECT 1.210 1.800 1.600 2.000 ;
      LAYER Metal2 ;
        RECT 3.000 1.000 3.210 2.000 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.000 5.260 ;
        RECT 1.500 4.820 2.400 5.260 ;
    END
  END VDD
END pieces
END LIBRARY
