# written by gen/lef.tcl from build/mag/hapra_maji_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_maji_1
  CLASS CORE ;
  FOREIGN hapra_maji_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.646000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 0.500 2.375 3.280 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 2.000 1.660 2.160 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.875 1.480 2.035 1.530 ;
        RECT 0.380 1.290 2.035 1.480 ;
        RECT 1.875 1.270 2.035 1.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.585 1.450 2.745 2.030 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 0.175 3.020 0.335 3.560 ;
        RECT 1.195 3.020 1.355 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.550 0.385 0.710 ;
        RECT 1.145 0.550 1.405 0.710 ;
        RECT 0.175 0.220 0.335 0.550 ;
        RECT 1.195 0.220 1.355 0.550 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.605 3.020 0.925 3.320 ;
        RECT 2.645 3.020 2.965 3.320 ;
        RECT 0.605 0.470 0.925 0.770 ;
        RECT 2.645 0.470 2.965 0.770 ;
      LAYER Metal2 ;
        RECT 0.665 3.270 0.865 3.315 ;
        RECT 2.705 3.270 2.905 3.315 ;
        RECT 0.665 3.070 2.905 3.270 ;
        RECT 0.665 3.025 0.865 3.070 ;
        RECT 2.705 3.025 2.905 3.070 ;
        RECT 0.665 0.720 0.865 0.765 ;
        RECT 2.705 0.720 2.905 0.765 ;
        RECT 0.665 0.520 2.905 0.720 ;
        RECT 0.665 0.475 0.865 0.520 ;
        RECT 2.705 0.475 2.905 0.520 ;
  END
END hapra_maji_1
END LIBRARY

