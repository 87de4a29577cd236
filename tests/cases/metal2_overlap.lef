# two Metal2 rectangles that overlap in x and in y
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_case_1
  CLASS CORE ;
  FOREIGN hapra_case_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.260 1.900 1.420 ;
      LAYER Metal2 ;
        RECT 1.000 1.000 2.000 1.200 ;
        RECT 1.500 1.100 2.500 1.300 ;
  END
END hapra_case_1
END LIBRARY
