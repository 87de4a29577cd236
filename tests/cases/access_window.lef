# A and B each take a Via1 only with its centre between x = 1.145 and 1.445 um, a window 0.30 um wide
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_case_1
  CLASS CORE ;
  FOREIGN hapra_case_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 1.660 1.590 1.870 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 1.270 1.590 1.480 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.400 1.270 0.820 1.480 ;
        RECT 1.770 1.270 2.400 1.480 ;
        RECT 0.400 1.660 0.820 1.870 ;
        RECT 1.770 1.660 2.400 1.870 ;
  END
END hapra_case_1
END LIBRARY
