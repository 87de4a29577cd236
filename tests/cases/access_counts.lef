# pins boxed in by obstructions at 0.18 um: case 1 is exactly one Via1 pad (one access point),
# case 2 is 5 nm taller (two), cases 3 and 4 hold a one-point pin and a wide one in both orders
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
        RECT 1.200 1.600 1.490 1.810 ;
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
MACRO hapra_case_2
  CLASS CORE ;
  FOREIGN hapra_case_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 1.600 1.490 1.815 ;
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
        RECT 0.300 1.600 1.020 1.815 ;
        RECT 1.670 1.600 2.600 1.815 ;
        RECT 0.300 1.260 2.600 1.420 ;
        RECT 0.300 1.995 2.600 2.155 ;
  END
END hapra_case_2
MACRO hapra_case_3
  CLASS CORE ;
  FOREIGN hapra_case_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.600 0.890 1.810 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 1.600 2.400 1.810 ;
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
        RECT 0.200 1.600 0.420 1.810 ;
        RECT 1.070 1.600 1.420 1.810 ;
        RECT 0.200 1.260 2.600 1.420 ;
        RECT 0.200 1.990 2.600 2.150 ;
  END
END hapra_case_3
MACRO hapra_case_4
  CLASS CORE ;
  FOREIGN hapra_case_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 1.600 2.400 1.810 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.600 0.890 1.810 ;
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
        RECT 0.200 1.600 0.420 1.810 ;
        RECT 1.070 1.600 1.420 1.810 ;
        RECT 0.200 1.260 2.600 1.420 ;
        RECT 0.200 1.990 2.600 2.150 ;
  END
END hapra_case_4
END LIBRARY
