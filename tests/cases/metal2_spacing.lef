# two straps 0.615, 0.620 and 0.625 um apart, about twice the spacing plus the wire width
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_case_under
  CLASS CORE ;
  FOREIGN hapra_case_under ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.500 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.500 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.260 1.900 1.420 ;
      LAYER Metal2 ;
        RECT 1.000 1.000 1.200 3.000 ;
        RECT 1.815 1.000 2.015 3.000 ;
  END
END hapra_case_under
MACRO hapra_case_exact
  CLASS CORE ;
  FOREIGN hapra_case_exact ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.500 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.500 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.260 1.900 1.420 ;
      LAYER Metal2 ;
        RECT 1.000 1.000 1.200 3.000 ;
        RECT 1.820 1.000 2.020 3.000 ;
  END
END hapra_case_exact
MACRO hapra_case_over
  CLASS CORE ;
  FOREIGN hapra_case_over ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.500 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.500 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.260 1.900 1.420 ;
      LAYER Metal2 ;
        RECT 1.000 1.000 1.200 3.000 ;
        RECT 1.825 1.000 2.025 3.000 ;
  END
END hapra_case_over
END LIBRARY
