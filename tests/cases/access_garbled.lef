# case 1 of access_counts.lef with the letter O in place of a zero in the pin rectangle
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
        RECT 1.200 1.6O0 1.490 1.810 ;
    END
  END A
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
        RECT 0.300 1.600 1.020 1.810 ;
        RECT 1.670 1.600 2.600 1.810 ;
        RECT 0.300 1.260 2.600 1.420 ;
        RECT 0.300 1.990 2.600 2.150 ;
  END
END hapra_case_1
END LIBRARY
