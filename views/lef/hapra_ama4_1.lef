# written by gen/lef.tcl from build/mag/hapra_ama4_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_ama4_1
  CLASS CORE ;
  FOREIGN hapra_ama4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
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
        RECT 4.765 0.500 4.925 3.280 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.480 2.170 1.820 ;
        RECT 1.535 1.270 2.850 1.480 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.030 1.270 4.585 1.480 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.780 1.820 4.215 2.160 ;
        RECT 2.420 1.660 4.215 1.820 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.685 2.600 0.845 3.560 ;
        RECT 1.705 3.020 1.865 3.560 ;
        RECT 2.725 3.020 2.885 3.560 ;
        RECT 4.255 3.020 4.415 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.950 0.895 1.110 ;
        RECT 0.685 0.220 0.845 0.950 ;
        RECT 1.655 0.550 1.915 0.710 ;
        RECT 4.205 0.550 4.465 0.710 ;
        RECT 1.705 0.220 1.865 0.550 ;
        RECT 4.255 0.220 4.415 0.550 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.545 2.160 0.705 2.210 ;
        RECT 1.195 2.160 1.355 3.280 ;
        RECT 3.665 2.530 3.985 2.630 ;
        RECT 2.165 2.370 3.445 2.530 ;
        RECT 3.665 2.370 4.555 2.530 ;
        RECT 3.665 2.340 3.985 2.370 ;
        RECT 0.545 2.000 3.600 2.160 ;
        RECT 0.545 1.950 0.705 2.000 ;
        RECT 1.195 0.500 1.355 2.000 ;
        RECT 4.395 1.950 4.555 2.370 ;
        RECT 3.155 0.470 3.475 0.770 ;
      LAYER Metal2 ;
        RECT 3.725 2.585 3.925 2.630 ;
        RECT 3.215 2.385 3.925 2.585 ;
        RECT 3.215 0.475 3.415 2.385 ;
        RECT 3.725 2.340 3.925 2.385 ;
  END
END hapra_ama4_1
END LIBRARY

