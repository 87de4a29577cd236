# written by gen/lef.tcl from build/mag/hapra_ama3_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_ama3_1
  CLASS CORE ;
  FOREIGN hapra_ama3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.578000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.500 0.335 3.280 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.578000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.255 0.500 4.415 3.280 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.200 1.680 3.005 2.160 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.351000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.940 1.480 2.905 1.500 ;
        RECT 0.890 1.290 2.905 1.480 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.885 1.660 1.760 2.160 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.685 3.020 0.845 3.560 ;
        RECT 2.725 3.020 2.885 3.560 ;
        RECT 3.745 3.020 3.905 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.550 0.895 0.710 ;
        RECT 2.165 0.550 2.425 0.710 ;
        RECT 3.695 0.550 3.955 0.710 ;
        RECT 0.685 0.220 0.845 0.550 ;
        RECT 2.215 0.220 2.375 0.550 ;
        RECT 3.745 0.220 3.905 0.550 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.155 3.020 3.475 3.320 ;
        RECT 1.625 2.530 1.945 2.630 ;
        RECT 0.545 2.370 3.650 2.530 ;
        RECT 0.545 1.950 0.705 2.370 ;
        RECT 1.625 2.340 1.945 2.370 ;
        RECT 3.490 1.950 3.650 2.370 ;
        RECT 3.900 1.110 4.060 1.530 ;
        RECT 1.145 0.950 2.935 1.110 ;
        RECT 3.235 0.950 4.060 1.110 ;
        RECT 3.235 0.770 3.395 0.950 ;
        RECT 1.625 0.470 1.945 0.770 ;
        RECT 3.155 0.470 3.475 0.770 ;
      LAYER Metal2 ;
        RECT 1.685 0.475 1.885 2.630 ;
        RECT 3.215 0.475 3.415 3.315 ;
  END
END hapra_ama3_1
END LIBRARY

