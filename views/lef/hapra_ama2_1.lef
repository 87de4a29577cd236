# written by gen/lef.tcl from build/mag/hapra_ama2_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_ama2_1
  CLASS CORE ;
  FOREIGN hapra_ama2_1 ;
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
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 2.000 2.170 2.160 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 1.480 2.545 1.530 ;
        RECT 0.890 1.290 2.545 1.480 ;
        RECT 2.385 1.270 2.545 1.290 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.095 1.450 3.255 2.030 ;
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
        RECT 0.685 0.710 0.845 0.950 ;
        RECT 0.635 0.550 0.895 0.710 ;
        RECT 1.655 0.550 1.915 0.710 ;
        RECT 4.205 0.550 4.465 0.710 ;
        RECT 0.685 0.220 0.845 0.550 ;
        RECT 1.705 0.220 1.865 0.550 ;
        RECT 4.255 0.220 4.415 0.550 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.115 3.020 1.435 3.320 ;
        RECT 2.725 2.850 2.885 3.280 ;
        RECT 3.155 3.020 3.475 3.320 ;
        RECT 2.700 2.550 2.910 2.850 ;
        RECT 0.520 1.865 0.730 2.295 ;
        RECT 1.115 0.470 1.435 0.770 ;
        RECT 2.725 0.500 2.885 2.550 ;
        RECT 3.745 1.480 3.905 3.280 ;
        RECT 4.090 1.865 4.300 2.295 ;
        RECT 4.395 1.480 4.555 1.530 ;
        RECT 3.745 1.290 4.555 1.480 ;
        RECT 3.155 0.470 3.475 0.770 ;
        RECT 3.745 0.500 3.905 1.290 ;
        RECT 4.395 1.270 4.555 1.290 ;
      LAYER Metal2 ;
        RECT 1.175 3.270 1.375 3.315 ;
        RECT 3.215 3.270 3.415 3.315 ;
        RECT 1.175 3.070 3.415 3.270 ;
        RECT 1.175 3.025 1.375 3.070 ;
        RECT 3.215 3.025 3.415 3.070 ;
        RECT 2.705 2.800 2.905 2.845 ;
        RECT 0.525 2.600 4.295 2.800 ;
        RECT 0.525 1.935 0.725 2.600 ;
        RECT 2.705 2.555 2.905 2.600 ;
        RECT 4.095 1.935 4.295 2.600 ;
        RECT 1.175 0.720 1.375 0.765 ;
        RECT 3.215 0.720 3.415 0.765 ;
        RECT 1.175 0.520 3.415 0.720 ;
        RECT 1.175 0.475 1.375 0.520 ;
        RECT 3.215 0.475 3.415 0.520 ;
  END
END hapra_ama2_1
END LIBRARY

